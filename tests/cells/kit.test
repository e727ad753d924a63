# Gate 6 (h): kit comparison. Reruns scripts/kit_compare.tcl's figures (kit
# cells extracted from the hs GDS by Magic into build/, both circuits in one
# ngspice deck) and checks the committed docs/reports/kit_comparison.md
# against them within the regeneration tolerance of gravik/config.tcl; the
# report must name its run. A kit cell that is not in the GDS, a report
# without a table or without its run, and a figure moved past the
# tolerance must fail.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo scripts kit_compare.tcl]

set report [file join $::repo docs reports kit_comparison.md]
set kdir [::gravik::build_dir liberty test_kit]
set rel [::gravik::cfg liberty regen_rel_pct]
set abs_ps [::gravik::cfg liberty regen_abs_ps]

set t0 [clock milliseconds]
set run_err [catch {
    set nets [::gravik::liberty::fresh_netlists [file join $kdir ours] gravik__and3or3_1]
    set fresh [::gravik::kit::run $kdir [dict get $nets $::gravik::kit::corner]]
    set ffile [file join $kdir fresh.md]
    ::gravik::util::writefile $ffile [::gravik::kit::report $fresh "2000-01-01 00:00 UTC" "fresh"]\n
} run_msg]
puts "kit.test: comparison run took [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
proc need {} { global run_err run_msg; if {$run_err} { error "kit comparison failed: $run_msg" } }

# figures of two reports compared: within rel % (or abs_ps for ps columns)
proc compare_reports {a b} {
    global rel abs_ps
    set ra [::gravik::kit::read_report $a]
    set rb [::gravik::kit::read_report $b]
    set out {}
    dict for {k v} $ra {
        if {![dict exists $rb $k]} { lappend out "missing in the fresh run: $k"; continue }
        set w [dict get $rb $k]
        set tol [expr {abs($w) * $rel / 100.0}]
        if {[string match "*(ps)*" $k]} { set tol [expr {max($tol, $abs_ps)}] }
        # the report rounds each figure: allow half its last digit
        if {[regexp {\.(\d+)$} $v -> dec]} { set tol [expr {$tol + 0.5 * 10 ** -[string length $dec]}] }
        if {abs($v - $w) > $tol} { lappend out "$k: report $v, fresh $w" }
    }
    dict for {k v} $rb { if {![dict exists $ra $k]} { lappend out "missing in the report: $k" } }
    return $out
}

test kit-size "the kit equivalent has 28 transistors and 33.57 um2 (and3_1 + or3_1 + mux2_1)" -body {
    need
    lassign [dict get $fresh size kit] nt a
    list $nt [format %.2f $a]
} -result {28 33.57}
test kit-report-figures "every figure of the committed report matches a fresh run" -body {
    need
    compare_reports $report $ffile
} -result {}
test kit-report-run "the report names the run (date, command) that made its figures" -body {
    set t [::gravik::util::readfile $report]
    regexp {Run: \d{4}-\d\d-\d\d \d\d:\d\d UTC, command `tclsh scripts/kit_compare.tcl`} $t
} -result 1
test kit-no-mix "no kit Liberty figure in the report (ngspice and LEF/netlist figures only)" -body {
    set t [::gravik::util::readfile $report]
    list [regexp -nocase {sky130_fd_sc_hs__[a-z0-9_]+\.lib} $t] [string match "*The kit's Liberty is not used.*" $t]
} -result {0 1}
test kit-moved-figure "a report figure moved 2 % (past the 1 % tolerance) fails" -body {
    need
    set t [::gravik::util::readfile $report]
    # the kit's rise delay of case A_or (5th column)
    set lines [split $t \n]
    set i [lsearch -glob $lines "| A_or | A |*"]
    set cells [split [lindex $lines $i] |]
    set v [string trim [lindex $cells 5]]
    lset cells 5 " [format %.1f [expr {$v * 1.02}]] "
    lset lines $i [join $cells |]
    set f [file join $kdir moved.md]
    ::gravik::util::writefile $f [join $lines \n]
    set r [compare_reports $f $ffile]
    list [llength $r] [string match "Delay|A_or|kit rise (ps):*" [lindex $r 0]]
} -result {1 1}
test kit-report-no-table "a report without its Energy table is an error" -body {
    set t [::gravik::util::readfile $report]
    set f [file join $kdir notable.md]
    ::gravik::util::writefile $f [string range $t 0 [string first "## Energy" $t]-1]
    ::gravik::kit::read_report $f
} -returnCodes error -match glob -result {gravik: report * has no Energy table}
test kit-report-no-run "a report that does not name its run is an error" -body {
    set t [::gravik::util::readfile $report]
    set f [file join $kdir norun.md]
    regsub {Run: [^\n]*} $t {Run: unknown} t
    ::gravik::util::writefile $f $t
    ::gravik::kit::read_report $f
} -returnCodes error -match glob -result {gravik: report * does not name its run*}
test kit-nokit "a kit cell that is not in the GDS is an error" -body {
    ::gravik::kit::extract [file join $kdir nokit] {nokit__and3_1}
} -returnCodes error -match glob -result {gravik: cell nokit__and3_1 is not in*}

gate_record gravik__and3or3_1 "6 kit comparison" [expr {$::tcltest::numTests(Failed) == 0 && $::tcltest::numTests(Passed) > 0}] "report figures = fresh ngspice run (hs and3_1+or3_1+mux2_1 extracted)"
gravik_test_done
cleanupTests
