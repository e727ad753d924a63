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

# The cells this run checks: those of the CI group in the environment
# variable GRAVIK_GROUP (set by tests/all.tcl), or every cell when it is
# not set. Tests of the project itself (edge cases on planted inputs that
# name no cell of a group) run with the first group only.
# GRAVIK_CELLS (a list of cells) narrows a test file run by hand to those
# cells; tests/all.tcl clears it, so a CI run checks every cell.
proc ::cells {} {
    if {[info exists ::env(GRAVIK_GROUP)] && $::env(GRAVIK_GROUP) ne ""} {
        set out [::gravik::cells::group $::env(GRAVIK_GROUP)]
    } else {
        set out [::gravik::cells::names]
    }
    if {[info exists ::env(GRAVIK_CELLS)] && $::env(GRAVIK_CELLS) ne ""} {
        set out [lmap c $out { if {$c in $::env(GRAVIK_CELLS)} { set c } else continue }]
    }
    return $out
}
proc ::project_tests {} {
    return [expr {![info exists ::env(GRAVIK_GROUP)] || $::env(GRAVIK_GROUP) in {"" central}}]
}
# A cell's lab folder.
proc ::lab_dir {cell} { return [file join $::repo labs [::gravik::cells::get $cell lab]] }

# The reference cell of a lab (default the AND3-OR3's), built and extracted
# once per test file into build/tests/<file>/ref/<cell>.
proc ::ref_build {{cell gravik__and3or3_1}} {
    if {![info exists ::REF($cell)]} {
        set d [file join $::repo build tests [file rootname [file tail [info script]]] ref $cell]
        set ::REF($cell) [::gravik::signoff::build [::gravik::cells::path $cell script] $cell $d]
    }
    return $::REF($cell)
}
# The reference with a fault patch applied to a copy, built and extracted.
# name: a patch tests/cases/faults/<name>.patch, or a path under tests/cases.
proc ::fault_build {name {cell gravik__and3or3_1}} {
    set patch [file join $::repo tests cases [expr {[string match *.patch $name] ? $name : "faults/$name.patch"}]]
    set tag [file rootname [file tail $name]]
    set d [file join $::repo build tests faults $cell $tag]
    ::gravik::signoff::patched_copy $patch [file join $d src]
    set rel [file join labs [::gravik::cells::get $cell lab] [file tail [::gravik::cells::path $cell script]]]
    set script [file join $d src $rel]
    if {![file exists $script]} { set script [::gravik::cells::path $cell script] }
    set b [::gravik::signoff::build $script $cell [file join $d run]]
    dict set b src [file join $d src]
    return $b
}
# The files of a patched copy that replace the lab's own: schematic,
# verilog, lef, lib:<corner> (for ::gravik::signoff::gate).
proc ::fault_files {b cell} {
    set out [dict create]
    if {![dict exists $b src]} { return $out }
    set src [dict get $b src]
    set lab [file join labs [::gravik::cells::get $cell lab]]
    foreach {k f} [list schematic [file join $lab [file tail [::gravik::cells::path $cell schematic]]] \
                       verilog [file join $lab [file tail [::gravik::cells::path $cell verilog]]] \
                       lef [file join views lef $cell.lef]] {
        if {[file exists [file join $src $f]]} { dict set out $k [file join $src $f] }
    }
    foreach cn [::gravik::cells::get $cell corners] {
        set f [file join $src views lib ${cell}__$cn.lib]
        if {[file exists $f]} { dict set out lib:$cn $f }
    }
    return $out
}
proc ::schematic {{b ""} {cell gravik__and3or3_1}} {
    set files [expr {$b eq "" ? {} : [fault_files $b $cell]}]
    if {[dict exists $files schematic]} { return [dict get $files schematic] }
    return [::gravik::cells::path $cell schematic]
}
# One row of the gate report printed by .ci/run.
proc ::gate_record {cell gate pass {detail ""}} {
    ::gravik::signoff::record gates [format "%-18s %-30s %-4s %s" $cell $gate [expr {$pass ? "PASS" : "FAIL"}] $detail]
    return $pass
}
