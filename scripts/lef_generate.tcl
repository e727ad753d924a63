#!/usr/bin/env tclsh
# Writes the committed LEF view of a cell, views/lef/<cell>.lef, from a
# fresh build of its lab's reference script (Magic 'lef write' through
# ::gravik::lef::write). Rerun after the layout changed; tests/cells/lef.test
# compares the committed view with a freshly written one.
# Usage: tclsh scripts/lef_generate.tcl CELL
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
if {[llength $argv] != 1 || [lindex $argv 0] ni [::gravik::cells::names]} {
    puts stderr "usage: tclsh scripts/lef_generate.tcl CELL (cells: [::gravik::cells::names])"; exit 2
}
set cell [lindex $argv 0]
set d [::gravik::build_dir lef generate $cell]
::gravik::template::build [::gravik::cells::path $cell script] $cell [file join $d cell]
set f [::gravik::lef::write [file join $d cell $cell.mag] $cell [file join $d view]]
set out [file join $::gravik::root views lef $cell.lef]
file copy -force $f $out
puts "wrote $out"
