# The fixed fault list, run on every CI run: each cell's description lists
# its faults (patches on copies, tests/cases/faults), the gates that must
# fail each one (with 'why', a pattern their detail must match: failed for
# the planted reason) and the gates that must still pass it ("LVS alone":
# the other gates pass). Each fault writes its row to build/reports/faults.txt,
# which .ci/run prints. The AND3-OR3's LEF and Liberty faults are in
# tests/cells/lef.test and tests/cells/liberty*.test.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests faults_run $n }

# Run one fault of a cell's list: {gate caught|missed ... gate passes|fails ...}
proc run_fault {cell f} {
    set name [dict get $f name]
    set b [fault_build [dict get $f patch] $cell]
    set files [fault_files $b $cell]
    set out {}
    foreach g [dict get $f gate] {
        set r [::gravik::signoff::gate $g $b $cell [rundir $cell/$name] $files]
        # caught for the planted reason: the detail names it
        set caught [expr {![dict get $r pass] && (![dict exists $f why] || [string match [dict get $f why] [dict get $r detail]])}]
        ::gravik::signoff::record faults "$cell $name\t$g\t[expr {$caught ? "caught" : "MISSED"}]\t[string map {\n " | "} [dict get $r detail]]"
        lappend out $g [expr {$caught ? "caught" : "missed"}]
    }
    foreach g [dict get $f passes] {
        set r [::gravik::signoff::gate $g $b $cell [rundir $cell/$name] $files]
        ::gravik::signoff::record faults "$cell $name\t$g (must still pass)\t[expr {[dict get $r pass] ? "passes" : "FAILED, unexpected"}]\t[string map {\n " | "} [dict get $r detail]]"
        lappend out $g [expr {[dict get $r pass] ? "passes" : "fails"}]
    }
    return $out
}

foreach cell [cells] {
    foreach f [::gravik::cells::get $cell faults] {
        set name [dict get $f name]
        set gates [dict get $f gate]
        set passes [dict get $f passes]
        set what "fails [join $gates { and }]"
        if {[dict exists $f why]} { append what " (detail matching [dict get $f why])" }
        if {[llength $passes]} { append what ", passes [join $passes {, }]" }
        test fault-$cell-$name "$cell, fault $name ([dict get $f patch]): $what" -body {
            run_fault $cell $f
        } -result [concat {*}[lmap g $gates {list $g caught}] {*}[lmap g $passes {list $g passes}]]
    }
}

if {![project_tests]} { gravik_test_done; cleanupTests; return }

test fault-4.1 {a patch that does not say it is a deliberate test bug is refused} -body {
    set p [::gravik::util::writefile [file join [rundir bad] x.patch] "--- a/x\n+++ b/x\n"]
    ::gravik::signoff::patched_copy $p [rundir bad_copy]
} -returnCodes error -match glob -result {*deliberate test bug*}

test fault-4.2 {a patch that does not apply is an error} -body {
    set p [::gravik::util::writefile [file join [rundir bad] y.patch] "deliberate test bug: does not apply\n\n--- a/labs/and3or3/reference.tcl\n+++ b/labs/and3or3/reference.tcl\n@@ -1,1 +1,1 @@\n-no such line here\n+x\n"]
    ::gravik::signoff::patched_copy $p [rundir bad_copy2]
} -returnCodes error -match glob -result {*does not apply*}

test fault-4.3 {every cell's faults name a patch that exists} -body {
    set out {}
    foreach c [::gravik::cells::names] {
        foreach f [::gravik::cells::get $c faults] {
            if {![file exists [file join $::repo tests cases [dict get $f patch]]]} { lappend out "$c [dict get $f name]" }
        }
    }
    set out
} -result {}

test fault-4.4 {a fault failed for another reason than the planted one is missed, not caught (the spacing cut of gravik__thinv_1 asked to fail on diffusion spacing)} -body {
    # the row this writes to the fault table is taken out again: it is a
    # test of the runner, not a fault of the list
    set rep [file join [::gravik::build_dir reports] faults.txt]
    set before [expr {[file exists $rep] ? [::gravik::util::readfile $rep] : ""}]
    set r [run_fault gravik__thinv_1 {name spacing_cut_other_reason patch faults/thinv/spacing_cut.patch why {*tap.3*} gate {drc_magic drc_klayout} passes {}}]
    ::gravik::util::writefile $rep $before
    set r
} -result {drc_magic missed drc_klayout missed}

gravik_test_done
cleanupTests
