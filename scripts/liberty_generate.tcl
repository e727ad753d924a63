#!/usr/bin/env tclsh
# Writes the Liberty views of gravik__and3or3_1 (views/lib/*__<corner>.lib)
# and the Verilog model (labs/and3or3/gravik__and3or3_1.v) from a fresh
# build and extraction of the cell (labs/and3or3/reference.tcl), both
# corners of gravik/config.tcl, two ngspice runs at once.
# Usage: tclsh scripts/liberty_generate.tcl ?-area UM2?
#   -area: cell area when views/lef has no LEF of the cell yet.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set area {}
if {[llength $argv] == 2 && [lindex $argv 0] eq "-area"} {
    set area [lindex $argv 1]
} elseif {[llength $argv]} {
    puts stderr "usage: tclsh scripts/liberty_generate.tcl ?-area UM2?"; exit 2
}
set t0 [clock milliseconds]
set dir [::gravik::build_dir liberty gen]
set nets [::gravik::liberty::fresh_netlists [file join $dir netlists]]
set outs [dict create]
foreach cn [::gravik::liberty::corners] { dict set outs $cn [::gravik::liberty::lib_path $cn] }
::gravik::liberty::generate_all $nets $outs $area gen
lassign $::gravik::liberty::verilog_point s l
set v [file join $::gravik::root labs and3or3 gravik__and3or3_1.v]
::gravik::util::writefile $v [::gravik::liberty::verilog_model [dict get $outs tt_027C_1v80] $s $l]
foreach f [concat [dict values $outs] [list $v]] { puts "wrote $f" }
puts "liberty_generate: [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
