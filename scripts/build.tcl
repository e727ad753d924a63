#!/usr/bin/env tclsh
# Builds every cell of the library from its Magic Tcl source and extracts
# it: build/cells/<cell>/<cell>.{mag,gds}, build/extract/<cell>/<cell>.lvs.spice
# and build/extract/<cell>/<rc>/<cell>.spice for each RC style.
# Usage: tclsh scripts/build.tcl ?cell ...?
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set cells [dict create gravik__and3or3_1 labs/and3or3/reference.tcl]
set want [expr {[llength $argv] ? $argv : [dict keys $cells]}]
foreach cell $want {
    if {![dict exists $cells $cell]} { puts stderr "unknown cell $cell"; exit 2 }
    set script [file join $::gravik::root [dict get $cells $cell]]
    set t0 [clock milliseconds]
    set d [::gravik::template::build $script $cell]
    set gds [file join $d $cell.gds]
    set ed [::gravik::build_dir extract $cell]
    ::gravik::extract::lvs_netlist $gds $cell $ed
    foreach rc [::gravik::cfg margin rc_styles] {
        ::gravik::extract::rc_netlist $gds $cell $rc $ed
    }
    puts "built $cell from [dict get $cells $cell] in [expr {([clock milliseconds] - $t0) / 1000.0}] s: $gds"
}
