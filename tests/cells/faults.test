# The fixed fault list, run on every CI run: each planted fault (a patch on
# a copy, tests/cases/faults) must be caught by its gate. The LVS faults
# are in tests/lvs/lvs.test, the LEF and Liberty faults beside their gates;
# each test writes its row to build/reports/faults.txt, which .ci/run prints.
source [file join [file dirname [info script]] .. testutil.tcl]
set cell gravik__and3or3_1
proc rundir {n} { file join $::repo build tests faults_run $n }
proc rec {name gate caught detail} {
    ::gravik::signoff::record faults "$name\t$gate\t[expr {$caught ? "caught" : "MISSED"}]\t$detail"
}

test fault-1.1 {a coupling finger shortened until the margin closes: the margin gate fails} -body {
    set b [fault_build finger_shortened]
    set ::FS $b
    set m [::gravik::signoff::margin $b $cell [rundir finger_shortened]]
    rec finger_shortened margin [expr {![dict get $m pass]}] [dict get $m detail]
    dict get $m pass
} -result 0

test fault-1.2 {... and LVS still passes it: netgen sees the fingers as wires (the trap)} -body {
    if {![info exists ::FS]} { error "the faulty cell was not built" }
    set r [::gravik::signoff::lvs $::FS $cell [schematic] [rundir finger_shortened]]
    ::gravik::signoff::record faults "finger_shortened\tLVS (must still pass: the trap)\t[expr {[dict get $r pass] ? "passes, as netgen sees the fingers as wires" : "FAILED, unexpected"}]\t[dict get $r detail]"
    dict get $r pass
} -result 1

test fault-2.1 {Ct and A swapped: the weight gate fails} -body {
    set b [fault_build ct_a_swapped]
    set ::CA $b
    set r [::gravik::signoff::weights $cell [dict get $b netlists]]
    rec ct_a_swapped weights [expr {![dict get $r pass]}] [lindex [split [dict get $r detail] \n] 0]
    dict get $r pass
} -result 0

test fault-2.2 {... which LVS does not see} -body {
    if {![info exists ::CA]} { error "the faulty cell was not built" }
    dict get [::gravik::signoff::lvs $::CA $cell [schematic] [rundir ct_a_swapped]] pass
} -result 1

test fault-3.1 {a spacing cut below the rule: Magic DRC fails} -body {
    set b [fault_build spacing_cut]
    set ::SC $b
    set r [::gravik::signoff::drc_magic $b $cell [rundir spacing_cut]]
    rec spacing_cut "DRC Magic" [expr {![dict get $r pass]}] [dict get $r detail]
    dict get $r pass
} -result 0

test fault-3.2 {a spacing cut below the rule: KLayout DRC fails} -body {
    if {![info exists ::SC]} { error "the faulty cell was not built" }
    set r [::gravik::signoff::drc_klayout $::SC $cell [rundir spacing_cut]]
    rec spacing_cut "DRC KLayout" [expr {![dict get $r pass]}] [dict get $r detail]
    dict get $r pass
} -result 0

test fault-4.1 {a patch that does not say it is a deliberate test bug is refused} -body {
    set p [::gravik::util::writefile [file join [rundir bad] x.patch] "--- a/x\n+++ b/x\n"]
    ::gravik::signoff::patched_copy $p [rundir bad_copy]
} -returnCodes error -match glob -result {*deliberate test bug*}

test fault-4.2 {a patch that does not apply is an error} -body {
    set p [::gravik::util::writefile [file join [rundir bad] y.patch] "deliberate test bug: does not apply\n\n--- a/labs/and3or3/reference.tcl\n+++ b/labs/and3or3/reference.tcl\n@@ -1,1 +1,1 @@\n-no such line here\n+x\n"]
    ::gravik::signoff::patched_copy $p [rundir bad_copy2]
} -returnCodes error -match glob -result {*does not apply*}

gravik_test_done
cleanupTests
