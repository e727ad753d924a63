#!/usr/bin/env tclsh
# Writes tests/cases/liberty/halve_delay.patch: a deliberate test bug that
# halves one delay of the committed tt Liberty (cell_rise of A -> F, when
# Ct&!B&!C, at input transition 0.1 ns, load 0.005 pF: the point of the
# separately written bench tests/cases/liberty/resim_A_rise.sp). Rerun after the
# Liberty files are regenerated. Usage: tclsh scripts/liberty_halve_patch.tcl
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik
set lib [::gravik::liberty::lib_path tt_027C_1v80 gravik__and3or3_1]
set text [::gravik::util::readfile $lib]
# find the timing group of A, when Ct&!B&!C, and its cell_rise row 2 (0.1 ns)
set start [string first {when : "Ct&!B&!C";} $text]
if {$start < 0} { error "no A arc when Ct&!B&!C in $lib" }
set cr [string first {cell_rise (} $text $start]
set lines [split $text \n]
set ln [llength [split [string range $text 0 $cr] \n]]
# lines after 'cell_rise (': index_1, index_2, values row 1, row 2
set row_i [expr {$ln - 1 + 4}]
set row [lindex $lines $row_i]
if {![regexp {^(\s*")([0-9.]+), ([0-9.]+), ([0-9.]+)(".*)$} $row -> pre a b c post]} {
    error "unexpected row '$row'"
}
set new "$pre$a, [format %.6f [expr {$b / 2.0}]], $c$post"
set dir [::gravik::build_dir liberty halve]
set orig [file join $dir a.lib]; set mod [file join $dir b.lib]
::gravik::util::writefile $orig $text
::gravik::util::writefile $mod [join [lreplace $lines $row_i $row_i $new] \n]
catch {exec diff -U2 --label a/[file tail $lib] --label b/[file tail $lib] $orig $mod} diff
regsub {\nchild process exited abnormally$} $diff "" diff
if {![string match "--- a/*" $diff]} { error "diff failed: $diff" }
set head "deliberate test bug: halves one delay of a COPY of the committed tt Liberty
(cell_rise A -> F, when Ct&!B&!C, input transition 0.1 ns, load 0.005 pF:
$b ns becomes [format %.6f [expr {$b / 2.0}]] ns). Applied by tests/cells/liberty*.test
to a copy; both the regeneration and the re-simulation checks must catch it.
Written by scripts/liberty_halve_patch.tcl.
"
::gravik::util::writefile [file join $::gravik::root tests cases liberty halve_delay.patch] "$head$diff\n"
puts "halved $b -> [format %.6f [expr {$b / 2.0}]]"
