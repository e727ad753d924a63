#!/usr/bin/env tclsh
# Builds every cell of the library from its Magic Tcl source (the lab's
# reference script, as its description names it) and extracts it:
# build/cells/<cell>/<cell>.{mag,gds}, build/extract/<cell>/<cell>.lvs.spice
# and build/extract/<cell>/<rc>/<cell>.spice for each RC style.
# Usage: tclsh scripts/build.tcl ?cell ...?
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set want [expr {[llength $argv] ? $argv : [::gravik::cells::names]}]
foreach cell $want {
    if {$cell ni [::gravik::cells::names]} { puts stderr "unknown cell $cell ([::gravik::cells::names])"; exit 2 }
    set script [::gravik::cells::path $cell script]
    set t0 [clock milliseconds]
    set d [::gravik::template::build $script $cell]
    set gds [file join $d $cell.gds]
    set ed [::gravik::build_dir extract $cell]
    ::gravik::extract::lvs_netlist $gds $cell $ed
    foreach rc [::gravik::cfg margin rc_styles] {
        ::gravik::extract::rc_netlist $gds $cell $rc $ed
    }
    puts "built $cell from [file join labs [::gravik::cells::get $cell lab] [file tail $script]] in [expr {([clock milliseconds] - $t0) / 1000.0}] s: $gds"
}
