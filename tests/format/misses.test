# Listed misses: tests/all.tcl runs every test; a failing test that the
# unmet list names as a listed miss does not fail the run and is reported,
# the same test off the list fails it, a listed test that passes is
# reported, and a list naming no such test, or garbled, fails the run.
# The harness runs on a copy (tests/all.tcl, tests/testutil.tcl, the
# gravik package) with a planted test file and a planted unmet list.
source [file join [file dirname [info script]] .. testutil.tcl]
set cases [file join $::repo tests cases misses]
set header "| item | kind | status and reason |\n|---|---|---|\n"

# Run the harness on a copy whose unmet list is $list; returns {rc lastline report}.
proc harness {name list {planted planted.test}} {
    set d [file join $::repo build tests misses $name]
    file delete -force $d
    file mkdir [file join $d tests plant] [file join $d docs] [file join $d scripts]
    file copy [file join $::repo gravik] [file join $d gravik]
    foreach f {all.tcl testutil.tcl} { file copy [file join $::repo tests $f] [file join $d tests $f] }
    file copy [file join $::cases $planted] [file join $d tests plant planted.test]
    file copy [file join $::cases build.tcl] [file join $d scripts build.tcl]
    ::gravik::util::writefile [file join $d docs unmet.md] "# Unmet list (planted)\n\n$::header$list"
    set rc [catch {exec [info nameofexecutable] [file join $d tests all.tcl] plant 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    set last [lindex [split [string trim $out] \n] end]
    set rf [file join $d build reports misses.txt]
    set rep [expr {[file exists $rf] ? [::gravik::util::readfile $rf] : "NO REPORT"}]
    return [list $rc $last $rep $out]
}
set why "a planted miss"
set fail_row "| tests/plant/planted.test plant-fail | listed miss | $why |\n"
set pass_row "| tests/plant/planted.test plant-pass | listed miss | planted: it passes |\n"

test misses-1.1 {a failing test on the list does not fail the run and is reported with its reason} -body {
    lassign [harness listed $fail_row] rc last rep
    list $rc $last [string match "*failing, as listed\tplant/planted.test plant-fail\t$why\n*" $rep] \
        [string match "listed\t1\n*" $rep]
} -result {0 {1 passed, 0 failed} 1 1}

test misses-1.2 {the same failing test off the list fails the run} -body {
    lassign [harness unlisted "| Lab: nokit | milestone 1 lab | not built |\n"] rc last rep
    list $rc $last [string match "*FAILED, not listed\tplant/planted.test plant-fail\t-*" $rep]
} -result {1 {1 passed, 1 failed} 1}

test misses-1.3 {a listed test that passes is reported, so that its row is removed} -body {
    lassign [harness passes "$fail_row$pass_row"] rc last rep out
    list $rc $last [string match "*PASSES NOW\tplant/planted.test plant-pass\t*" $rep] \
        [string match "*1 passed (remove their rows)*" $out]
} -result {0 {1 passed, 0 failed} 1 1}

test misses-1.4 {a listed name that no test of the file has fails the run} -body {
    lassign [harness nosuchtest "$fail_row| tests/plant/planted.test plant-nokit | listed miss | none |\n"] rc last rep
    list $rc $last [string match "*NO SUCH TEST\tplant/planted.test plant-nokit\t*" $rep]
} -result {1 {1 passed, 1 failed} 1}

test misses-1.5 {a listed test in a file that does not exist fails the run} -body {
    lassign [harness nosuchfile "$fail_row| tests/nokit/nokit.test nokit-1 | listed miss | none |\n"] rc last rep
    list $rc $last [string match "*NO SUCH FILE\tnokit/nokit.test nokit-1\t*" $rep]
} -result {1 {1 passed, 1 failed} 1}

test misses-1.6 {a test that runs past the wrapper (no outcome noted) fails the run, listed or not} -body {
    lassign [harness bypass $fail_row bypass.test] rc last rep out
    # two failures: the counts that do not add up, and the listed name that
    # no noted test has
    list $rc $last [string match "*the noted outcomes (1 passed, 0 failed, 0 skipped) differ from tcltest's (1, 1, 0)*" $out] \
        [string match "*NO SUCH TEST\tplant/planted.test plant-fail\t*" $rep]
} -result {1 {1 passed, 2 failed} 1 1}

foreach {tag row} {
    columns  "| tests/plant/planted.test plant-fail | listed miss |\n"
    pattern  "| tests/plant/planted.test plant-* | listed miss | a pattern |\n"
    nofile   "| plant-fail | listed miss | no file |\n"
    kind     "| tests/plant/planted.test plant-fail | listed-miss | misspelt kind |\n"
    reason   "| tests/plant/planted.test plant-fail | listed miss |  |\n"
    twice    "| tests/plant/planted.test plant-fail | listed miss | a |\n| tests/plant/planted.test plant-fail | listed miss | b |\n"
} {
    test misses-2.$tag "a garbled list ($tag) fails the run" -body {
        lassign [harness garbled_$tag $row] rc last rep out
        list $rc [string match "*the listed misses of docs/unmet.md cannot be read*" $out] \
            [string match "*LIST UNREADABLE*" $rep]
    } -result {1 1 1}
}

test misses-2.nolist "a missing unmet list fails the run" -body {
    set d [file join $::repo build tests misses nolist]
    lassign [harness nolist $fail_row] 
    file delete [file join $d docs unmet.md]
    set rc [catch {exec [info nameofexecutable] [file join $d tests all.tcl] plant 2>@1} out]
    list $rc [string match "*cannot be read: gravik: no unmet list*" $out]
} -result {1 1}

# the judgement itself, on outcomes the tests make
proc judge {misses outcomes {ran {}}} {
    ::gravik::unmet::judge $misses $outcomes $ran {apply {{k} {expr {$k ne "nokit/nokit.test"}}}}
}
test misses-3.1 {judge: a listed test that is skipped fails, as every skip does} -body {
    set j [judge {{lvs/x.test a} why} {{lvs/x.test a} skip {lvs/x.test b} skip}]
    list [dict get $j failed] [dict get $j listed_failing]
} -result {2 0}
test misses-3.2 {judge: a listed name that ran twice fails} -body {
    dict get [judge {{lvs/x.test a} why} {{lvs/x.test a} {fail fail}}] failed
} -result 1
test misses-3.3 {judge: a listed test in a file that crashed is said, and not counted twice} -body {
    set j [judge {{lvs/x.test a} why} {} {lvs/x.test crashed}]
    list [dict get $j failed] [string match "FILE CRASHED*" [lindex [dict get $j rows] 0]]
} -result {0 1}
test misses-3.4 {judge: a listed test whose level did not run is said, not counted} -body {
    set j [judge {{lvs/x.test a} why} {}]
    list [dict get $j failed] [string match "not run*" [lindex [dict get $j rows] 0]]
} -result {0 1}
test misses-3.5 {judge: an unknown outcome is an error} -body {
    judge {} {{lvs/x.test a} none}
} -returnCodes error -match glob -result {*unknown test outcome 'none'*}
test misses-3.6 {the project's own list reads, and every listed miss names a test file that exists} -body {
    set bad {}
    dict for {k r} [::gravik::unmet::misses] {
        if {![file isfile [file join $::repo tests [lindex $k 0]]]} { lappend bad $k }
    }
    set bad
} -result {}

gravik_test_done
cleanupTests
