#!/usr/bin/env tclsh
# Runs the test levels in order, as OpenRAM's regression does:
# format, drc, lvs, extract, cells, lab, block.
# Usage: tclsh tests/all.tcl ?level ...?   (default: every level)
# Ends with the line 'N passed, N failed'; exits 1 on any failure.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname $here]
set levels {format drc lvs extract cells lab block}
if {[llength $argv]} { set levels $argv }
set total 0; set passed 0; set failed 0; set skipped 0
set failed_files {}
# every cell is built from source first (tests/drc reads build/cells)
puts "==== build: scripts/build.tcl"
if {[catch {exec [info nameofexecutable] [file join [file dirname $here] scripts build.tcl] >@ stdout 2>@ stderr} msg]} {
    puts "scripts/build.tcl failed: $msg"
    incr failed
    lappend failed_files scripts/build.tcl
}
foreach level $levels {
    set dir [file join $here $level]
    foreach f [lsort [glob -nocomplain -directory $dir *.test]] {
        puts "==== level $level: [file tail $f]"
        flush stdout
        # each test file runs in its own tclsh so that one crash is one failure
        set out [file join [file dirname $here] build tests [file rootname [file tail $f]].out]
        file mkdir [file dirname $out]
        set rc [catch {exec [info nameofexecutable] $f -verbose e >@ stdout 2>@ stderr} msg opts]
        # tcltest prints "<file>: Total N Passed N Skipped N Failed N"; the file
        # itself writes the same counts to build/tests/<name>.counts
        set cf [file join [file dirname $here] build tests [file rootname [file tail $f]].counts]
        if {[file exists $cf]} {
            set fh [open $cf]; lassign [read $fh] t p s fl; close $fh
            file delete $cf
            incr total $t; incr passed $p; incr skipped $s; incr failed $fl
            if {$fl > 0 || $rc} { lappend failed_files [file tail $f] }
            if {$rc && $fl == 0} { incr failed; puts "$f exited abnormally: $msg" }
        } else {
            incr failed
            lappend failed_files [file tail $f]
            puts "$f wrote no counts (crashed?): $msg"
        }
    }
}
if {$skipped > 0} {
    # nothing may be skipped silently: a skip is a failure here
    puts "skipped tests count as failures: $skipped"
    incr failed $skipped
}
if {[llength $failed_files]} { puts "failing files: $failed_files" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
