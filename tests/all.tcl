#!/usr/bin/env tclsh
# Runs the CI groups of cells in order (the central crosstalk cells and
# the routed block, then the sequential cells, then the others; a group
# runs only after the groups before it passed), and within a group the
# test levels in order, as OpenRAM's regression does: format, drc, lvs,
# extract, cells, lab, block. The first group runs every test file; a later
# group runs the files that check each cell of the group. A group not run
# is printed as not run, and written to build/reports/groups.txt.
# Usage: tclsh tests/all.tcl ?level ...?   (default: every level)
# Every test runs. A failing test counts as a failure unless docs/unmet.md
# lists it as a listed miss (kind 'listed miss', one test named exactly);
# a listed test that passes is reported so that its row is removed, and a
# listed name that no test has, or a list that cannot be read, is a
# failure. The judgement goes to build/reports/misses.txt, which
# scripts/report.tcl prints with the unmet list.
# Ends with the line 'N passed, N failed'; exits 1 on any failure.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require gravik
set levels {format drc lvs extract cells lab block}
# a run checks every cell: the hand-run filter of tests/testutil.tcl is cleared
unset -nocomplain ::env(GRAVIK_CELLS)
if {[llength $argv]} { set levels $argv }
set total 0; set passed 0; set failed 0; set skipped 0
set failed_files {}
set outcomes [dict create]
set ran [dict create]

# the listed misses: read first, so that a garbled list is said at once
if {[catch {::gravik::unmet::misses} misses]} {
    puts "the listed misses of docs/unmet.md cannot be read: $misses"
    set list_error $misses
    set misses [dict create]
    incr failed
}

# every cell is built from source first (tests/drc reads build/cells)
puts "==== build: scripts/build.tcl"
if {[catch {exec [info nameofexecutable] [file join $root scripts build.tcl] >@ stdout 2>@ stderr} msg]} {
    puts "scripts/build.tcl failed: $msg"
    incr failed
    lappend failed_files scripts/build.tcl
}
# the CI groups, in order (gravik/cells.tcl): a group runs only after the
# groups before it passed; a group not run is printed as not run
set groups $::gravik::cells::groups
set group_status {}
set stop ""
set gi -1
foreach group $groups {
    incr gi
    set gcells [::gravik::cells::group $group]
    if {$stop ne ""} {
        puts "==== group $group ([join $gcells { }]): NOT RUN: $stop"
        lappend group_status [list $group "not run" $stop]
        continue
    }
    # the first group always runs: it holds the project's own tests too
    if {![llength $gcells] && $gi > 0} {
        puts "==== group $group: NOT RUN: no cell of this group is built (see the unmet list)"
        lappend group_status [list $group "not run" "no cell of this group is built (see the unmet list)"]
        continue
    }
    puts "==== group $group: cells [join $gcells { }]"
    set ::env(GRAVIK_GROUP) $group
    set failed_before $failed
    set group_fail 0
    foreach level $levels {
        set dir [file join $here $level]
        if {![file isdirectory $dir]} {
            puts "no test level '$level' (no folder $dir)"
            incr failed
            lappend failed_files $level
            continue
        }
        foreach f [lsort [glob -nocomplain -directory $dir *.test]] {
            # after the first group, only the files that check each cell
            # of the group (they loop over [cells], tests/testutil.tcl)
            if {$gi > 0 && [string first {[cells]} [::gravik::util::readfile $f]] < 0} continue
            set fkey $level/[file tail $f]
            puts "==== group $group, level $level: [file tail $f]"
            flush stdout
            # each test file runs in its own tclsh so that one crash is one failure
            set cf [file join $root build tests [file rootname [file tail $f]].counts]
            file mkdir [file dirname $cf]
            file delete $cf
            set t0 [clock milliseconds]
            set rc [catch {exec [info nameofexecutable] $f -verbose e >@ stdout 2>@ stderr} msg opts]
            # the file's wall time, printed for the CI-time figures of README.md
            puts [format "==== %s: %.0f s" [file tail $f] [expr {([clock milliseconds] - $t0) / 1000.0}]]
            # tcltest prints "<file>: Total N Passed N Skipped N Failed N"; the file
            # itself writes the same counts, and each test's outcome, to
            # build/tests/<name>.counts (tests/testutil.tcl)
            set counts ""; set fouts {}
            if {[file exists $cf]} {
                set fh [open $cf]; set lines [split [read $fh] \n]; close $fh
                file delete $cf
                foreach line $lines {
                    if {[string trim $line] eq ""} continue
                    if {[catch {lindex $line 0} w] || $w ni {counts test}} { set counts bad; break }
                    if {$w eq "counts" && [llength $line] == 5} { set counts [lrange $line 1 end]
                    } elseif {$w eq "test" && [llength $line] == 3} { lappend fouts [lrange $line 1 end]
                    } else { set counts bad; break }
                }
            }
            if {$counts eq "" || $counts eq "bad"} {
                incr failed
                lappend failed_files [file tail $f]
                dict set ran $fkey crashed
                puts "$f wrote no readable counts (crashed?): $msg"
                continue
            }
            dict set ran $fkey done
            lassign $counts t p s fl
            incr total $t; incr passed $p; incr skipped $s
            # the outcomes the wrapper noted must add up to tcltest's own counts
            set np 0; set nf 0; set ns 0
            foreach o $fouts {
                lassign $o name out
                switch -- $out {
                    pass { incr np } fail { incr nf } skip { incr ns }
                    default {
                        # counted here, and kept out of the judgement below
                        puts "$f: test $name has outcome '$out', not one of pass, fail, skip"
                        incr failed
                        continue
                    }
                }
                dict lappend outcomes "$fkey $name" $out
            }
            if {$np != $p || $nf != $fl || $ns != $s} {
                puts "$f: the noted outcomes ($np passed, $nf failed, $ns skipped) differ from tcltest's ($p, $fl, $s)"
                incr failed
            }
            # failures are counted below, against the listed misses
            set listed_here 0
            foreach o $fouts {
                lassign $o name out
                if {$out eq "fail" && [dict exists $misses "$fkey $name"]} { incr listed_here }
                if {$out eq "fail" && ![dict exists $misses "$fkey $name"]} { incr group_fail }
            }
            if {$fl > $listed_here || $rc} { lappend failed_files [file tail $f] }
            if {$rc} { incr failed; puts "$f exited abnormally: $msg" }
        }
    }
    set group_fail [expr {$group_fail + $failed - $failed_before}]
    if {$group_fail} {
        lappend group_status [list $group failed "$group_fail failures: [join $gcells { }]"]
        set stop "group $group failed"
    } else {
        lappend group_status [list $group passed [join $gcells { }]]
    }
}
unset -nocomplain ::env(GRAVIK_GROUP)
set fh [open [file join [::gravik::build_dir reports] groups.txt] w]
foreach g $group_status { puts $fh [join $g \t] }
close $fh
foreach g $group_status { puts "group [lindex $g 0]: [lindex $g 1] ([lindex $g 2])" }
# the failures against the listed misses
set j [::gravik::unmet::judge $misses $outcomes $ran [list apply {{root k} {
    file isfile [file join $root tests $k]
}} $root]]
incr failed [dict get $j failed]
if {$skipped > 0} {
    # nothing may be skipped silently: a skip is a failure (counted above)
    puts "skipped tests count as failures: $skipped"
}
set rep [file join [::gravik::build_dir reports] misses.txt]
set fh [open $rep w]
puts $fh "listed\t[dict size $misses]"
if {[info exists list_error]} { puts $fh "LIST UNREADABLE\t-\t$list_error" }
foreach r [dict get $j rows] { puts $fh $r }
close $fh
puts "listed misses: [dict size $misses] listed; [dict get $j listed_failing] failed as listed (not counted as failures); [dict get $j listed_passing] passed (remove their rows)"
foreach r [dict get $j rows] { puts "  [string map {\t { | }} $r]" }
if {[llength $failed_files]} { puts "failing files: $failed_files" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
