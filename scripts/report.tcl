#!/usr/bin/env tclsh
# Prints the reports that the tests wrote to build/reports, and the unmet
# list (docs/unmet.md). A report section that is missing is an error: the
# script exits 1, and .ci/run counts that as a failure.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set dir [file join $::gravik::root build reports]
set bad 0
foreach {kind title} {
    gates  "Gate results for the cells"
    margin "Margin table (6 corners x 3 RC styles x fanout 1 and 4) and the transient check"
    faults "Fault table (fixed list; every row must read 'caught')"
    block  "The routed sky130hs block: DRC and LVS"
    lab    "Lab checker on the reference and the stub"
} {
    puts "==== $title"
    set f [file join $dir $kind.txt]
    if {![file exists $f]} {
        puts "MISSING: no $kind report was written (its tests did not run or crashed)"
        set bad 1
        continue
    }
    set t [::gravik::util::readfile $f]
    puts $t
    if {$kind eq "faults" && [regexp -line {\t(MISSED|FAILED, unexpected)\t} $t]} { set bad 1; puts "a fault row is not as it must be" }
}
puts "==== Unmet list (docs/unmet.md): every figure not yet met and every item of the roadmap not yet built"
set rows [::gravik::unmet::rows]
foreach r $rows { puts "  - [join $r { | }]" }
puts "unmet rows: [llength $rows] (no release is cut while this list holds a row)"
exit $bad
