#!/usr/bin/env tclsh
# Prints the reports that the tests wrote to build/reports, the kit
# comparisons of docs/reports (which the kit tests rerun), the unmet list
# (docs/unmet.md) and the listed misses with this run's result for each
# (build/reports/misses.txt, written by tests/all.tcl). A report section
# that is missing is an error: the script exits 1, and .ci/run counts that
# as a failure.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set dir [file join $::gravik::root build reports]
set bad 0
foreach {kind title} {
    groups "CI groups of cells, in order (a group runs only after the ones before it passed; not run is not passed)"
    gates  "Gate results for the cells"
    coupling "Coupling check: Magic's extraction of the finger fixtures against the field solve (aF per um of facing edge)"
    margin "Margin tables (6 corners x 3 RC styles x fanout 1 and 4): each crosstalk cell's victim margin, its rows at the field-solved coupling (reported, not judged) and transient check, each threshold cell's trip margin"
    faults "Fault table (fixed list; every row must read 'caught')"
    block  "The routed sky130hs block: DRC and LVS"
    known_good "Known-good controls: the kit's own cells through the gates (a FAIL is a defect of the gate: its test fails, or stands as a listed miss)"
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
    if {$kind eq "groups"} {
        set t [join [lmap l [split [string trimright $t \n] \n] { format "%-12s %-8s %s" {*}[split $l \t] }] \n]
    }
    if {$kind eq "known_good"} {
        if {![regexp -line {\t(PASS|FAIL)\t} $t]} { set bad 1; puts "the known-good table has no verdict row" }
        # one block per cell, its gates in the order the levels ran them
        # (lsort is stable); a row of other than four fields is printed as is
        set rows [lsort -index 0 [lmap l [split [string trimright $t \n] \n] {split $l \t}]]
        set t [join [lmap r $rows {
            expr {[llength $r] == 4 ? [format "%-36s %-44s %-4s %s" {*}$r] : [join $r \t]}
        }] \n]
    }
    puts $t
    if {$kind eq "faults" && [regexp -line {\t(MISSED|FAILED, unexpected)\t} $t]} { set bad 1; puts "a fault row is not as it must be" }
}
puts "==== Comparison with the kit (docs/reports/*.md, each figure rerun and compared by tests/cells/kit*.test in this run)"
set reps [lsort [glob -nocomplain -directory [file join $::gravik::root docs reports] *.md]]
if {![llength $reps]} { puts "MISSING: no report in docs/reports"; set bad 1 }
foreach f $reps {
    puts "---- [file tail $f]"
    puts [string trimright [::gravik::util::readfile $f]]
}
puts "==== Unmet list (docs/unmet.md): every figure not yet met and every item of the roadmap not yet built"
set rows [::gravik::unmet::rows]
foreach r $rows { puts "  - [join $r { | }]" }
puts "unmet rows: [llength $rows] (no release is cut while this list holds a row)"
puts "==== Listed misses (rows of kind 'listed miss' above): each listed test, its reason and this run's result"
set f [file join $dir misses.txt]
if {![file exists $f]} {
    puts "MISSING: tests/all.tcl wrote no misses report"
    set bad 1
} else {
    set lines [split [string trimright [::gravik::util::readfile $f] \n] \n]
    if {![regexp {^listed\t([0-9]+)$} [lindex $lines 0] -> n]} {
        puts "the misses report does not start with its count: [lindex $lines 0]"
        set bad 1
    } else {
        puts "listed misses: $n"
        foreach l [lrange $lines 1 end] {
            set c [split $l \t]
            if {[llength $c] != 3} { puts "unread line of the misses report: $l"; set bad 1; continue }
            puts "  - [lindex $c 1]: [lindex $c 0]; reason: [lindex $c 2]"
        }
    }
}
exit $bad
