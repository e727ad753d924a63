# Sourced by every *.test file: loads tcltest and the gravik package and
# writes this file's counts for tests/all.tcl when the file ends.
package require tcltest 2
namespace import ::tcltest::*
set ::testdir [file dirname [file normalize [info script]]]
set ::repo [file dirname $::testdir]
lappend auto_path $::repo
package require gravik
configure {*}$argv
proc ::gravik_test_done {} {
    set t $::tcltest::numTests(Total)
    set p $::tcltest::numTests(Passed)
    set s $::tcltest::numTests(Skipped)
    set f $::tcltest::numTests(Failed)
    set d [file join $::repo build tests]
    file mkdir $d
    set fh [open [file join $d [file rootname [file tail [info script]]].counts] w]
    puts $fh "$t $p $s $f"; close $fh
}
