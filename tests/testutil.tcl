# Sourced by every *.test file: loads tcltest and the gravik package and
# writes this file's counts, and each test's outcome, for tests/all.tcl
# when the file ends. tests/all.tcl judges the outcomes against the listed
# misses of docs/unmet.md.
package require tcltest 2
namespace import ::tcltest::*
set ::testdir [file dirname [file normalize [info script]]]
set ::repo [file dirname $::testdir]
lappend auto_path $::repo
package require gravik
configure {*}$argv

# Every test goes through this wrapper, which notes its outcome (pass,
# fail, skip) from tcltest's own counts before and after it ran.
rename ::test {}
set ::gravik_outcomes {}
proc ::test {name args} {
    set before [lmap k {Passed Failed Skipped} {set ::tcltest::numTests($k)}]
    catch {uplevel 1 [list ::tcltest::test $name {*}$args]} res opts
    set after [lmap k {Passed Failed Skipped} {set ::tcltest::numTests($k)}]
    set outcome ""
    foreach k {pass fail skip} b $before a $after {
        if {$a == $b + 1} { lappend outcome $k } elseif {$a != $b} { lappend outcome "count $k $b->$a" }
    }
    # a call that counted nothing, or more than one thing, is written as it
    # is: tests/all.tcl refuses any outcome but pass, fail and skip
    if {$outcome eq ""} { set outcome none }
    lappend ::gravik_outcomes [list $name [join $outcome +]]
    return -options $opts $res
}
proc ::gravik_test_done {} {
    set t $::tcltest::numTests(Total)
    set p $::tcltest::numTests(Passed)
    set s $::tcltest::numTests(Skipped)
    set f $::tcltest::numTests(Failed)
    set d [file join $::repo build tests]
    file mkdir $d
    set fh [open [file join $d [file rootname [file tail [info script]]].counts] w]
    puts $fh [list counts $t $p $s $f]
    foreach o $::gravik_outcomes { puts $fh [list test {*}$o] }
    close $fh
}

# The reference cell of the AND3-OR3 lab, built and extracted once per test
# file into build/tests/<file>/ref.
proc ::ref_build {} {
    if {![info exists ::REF]} {
        set d [file join $::repo build tests [file rootname [file tail [info script]]] ref]
        set ::REF [::gravik::signoff::build [file join $::repo labs and3or3 reference.tcl] gravik__and3or3_1 $d]
    }
    return $::REF
}
# The reference with a fault patch applied to a copy, built and extracted.
proc ::fault_build {name} {
    set d [file join $::repo build tests faults $name]
    ::gravik::signoff::patched_copy [file join $::repo tests cases faults $name.patch] [file join $d src]
    set script [file join $d src labs and3or3 reference.tcl]
    if {![file exists $script]} { set script [file join $::repo labs and3or3 reference.tcl] }
    set b [::gravik::signoff::build $script gravik__and3or3_1 [file join $d run]]
    dict set b src [file join $d src]
    return $b
}
proc ::schematic {{b ""}} {
    if {$b ne "" && [dict exists $b src] && [file exists [file join [dict get $b src] labs and3or3 gravik__and3or3_1.spice]]} {
        return [file join [dict get $b src] labs and3or3 gravik__and3or3_1.spice]
    }
    return [file join $::repo labs and3or3 gravik__and3or3_1.spice]
}
# One row of the gate report printed by .ci/run.
proc ::gate_record {gate pass {detail ""}} {
    ::gravik::signoff::record gates [format "%-28s %-4s %s" $gate [expr {$pass ? "PASS" : "FAIL"}] $detail]
    return $pass
}
