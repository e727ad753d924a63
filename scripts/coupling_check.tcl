#!/usr/bin/env tclsh
# The coupling check that scripts/setup.sh runs (docs/specification.md,
# "Coupling against the field solve"): the finger-array fixtures extracted
# by this machine's Magic at every RC style against the field solve of
# their cross-sections. Prints the table; exits 1, naming the Magic version
# it found, when any fixture at any RC style is outside the tolerance or
# the check cannot run. The rows are kept in build/coupling/ for the
# margin table's row at the field-solved coupling (gravik/coupling.tcl,
# ::results: recomputed when Magic's version, the stack, the fixtures or
# the code changes).
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
if {[catch {::gravik::coupling::magic_version} ver]} {
    puts "coupling check: cannot tell Magic's version: $ver"
    exit 1
}
if {[catch {::gravik::coupling::results} r]} {
    puts "coupling check: could not run with Magic $ver: $r"
    exit 1
}
puts "coupling check: Magic $ver against the field solve"
puts -nonewline [::gravik::coupling::format_rows [dict get $r rows]]
if {![dict get $r pass]} {
    puts "coupling check: Magic $ver's extraction fails the coupling fixtures:"
    foreach f [dict get $r fails] { puts "  $f" }
    exit 1
}
puts "coupling check: Magic $ver passes (every fixture at every RC style within [::gravik::cfg coupling tolerance_pct] % of the field solve)"
exit 0
