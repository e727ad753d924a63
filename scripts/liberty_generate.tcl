#!/usr/bin/env tclsh
# Writes the Liberty views of a cell (views/lib/<cell>__<corner>.lib, the
# corners of its description) and its Verilog model (the lab's .v) from a
# fresh build and extraction of the lab's reference script, two ngspice
# runs at once.
# Usage: tclsh scripts/liberty_generate.tcl CELL ?-area UM2?
#   -area: cell area when views/lef has no LEF of the cell yet.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set usage "usage: tclsh scripts/liberty_generate.tcl CELL ?-area UM2? (cells: [::gravik::cells::names])"
if {![llength $argv] || [lindex $argv 0] ni [::gravik::cells::names]} { puts stderr $usage; exit 2 }
set cell [lindex $argv 0]
set area {}
if {[llength $argv] == 3 && [lindex $argv 1] eq "-area"} {
    set area [lindex $argv 2]
} elseif {[llength $argv] != 1} {
    puts stderr $usage; exit 2
}
set t0 [clock milliseconds]
set dir [::gravik::build_dir liberty $cell gen]
set nets [::gravik::liberty::fresh_netlists [file join $dir netlists] $cell]
set outs [dict create]
foreach cn [::gravik::cells::get $cell corners] { dict set outs $cn [::gravik::liberty::lib_path $cn $cell] }
::gravik::liberty::generate_all $cell $nets $outs $area gen
lassign $::gravik::liberty::verilog_point s l
set v [::gravik::cells::path $cell verilog]
::gravik::util::writefile $v [::gravik::liberty::verilog_model $cell [dict get $outs tt_027C_1v80] $s $l]
foreach f [concat [dict values $outs] [list $v]] { puts "wrote $f" }
puts "liberty_generate: [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
