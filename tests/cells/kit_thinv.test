# Kit comparison of gravik__thinv_1 beside sky130_fd_sc_hs__inv_1. Reruns
# scripts/kit_compare_thinv.tcl's figures (our cell built from
# labs/thinv/reference.tcl, both cells extracted by Magic at RC style nom,
# the same ngspice benches) in a run folder of its own, and compares the
# committed docs/reports/thinv_kit_comparison.md with them figure by figure
# (2 %, or 0.5 ps / 0.5 mV when larger, plus half the last
# printed digit). Judges the specification's two targets of the lab: the
# trip spread over the six margin corners no larger than inv_1's, and
# fewer sites than inv_1's. Also: the spread reduction on unequal inputs
# in both orders, a figure moved by a factor of 2, rise and fall swapped,
# least written for greatest, and missing or garbled inputs, each of
# which must be an error or a difference, never a pass.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo scripts kit_compare_thinv.tcl]

set report [file join $::repo docs reports thinv_kit_comparison.md]
set kdir [::gravik::kitinv::work test_[pid]]
file delete -force $kdir
file mkdir $kdir

set t0 [clock milliseconds]
set run_err [catch {
    set ours [::gravik::kitinv::ours [file join $kdir ours]]
    set knl [::gravik::kitinv::kit_netlist [file join $kdir kit]]
    set fresh [::gravik::kitinv::run $kdir $ours $knl]
    set ffile [file join $kdir fresh.md]
    ::gravik::util::writefile $ffile [::gravik::kitinv::report $fresh "2000-01-01 00:00 UTC" "fresh"]\n
} run_msg]
puts "kit_thinv.test: comparison run took [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
proc need {} { global run_err run_msg; if {$run_err} { error "thinv kit comparison failed: $run_msg" } }

# A copy of report $src with one table cell replaced by [apply {v script}]:
# the row whose first cell is $row (in the section starting with $sec),
# column index $col (1 = first figure column). Returns the copy's path.
proc edited {name src sec row col script} {
    global kdir
    set lines [split [::gravik::util::readfile $src] \n]
    set s [lsearch -glob $lines "## $sec*"]
    if {$s < 0} { error "no section $sec" }
    set i -1
    for {set j $s} {$j < [llength $lines]} {incr j} {
        if {[string match "| $row |*" [lindex $lines $j]]} { set i $j; break }
    }
    if {$i < 0} { error "no row $row in $sec" }
    set cells [split [lindex $lines $i] |]
    set v [string trim [lindex $cells [expr {$col + 1}]]]
    lset cells [expr {$col + 1}] " [apply [list v $script] $v] "
    lset lines $i [join $cells |]
    set f [file join $kdir $name.md]
    ::gravik::util::writefile $f [join $lines \n]
    return $f
}
# The cell of a committed report's row ($sec, $row), column index $col.
proc cell_of {sec row col} {
    global report
    set lines [split [::gravik::util::readfile $report] \n]
    set s [lsearch -glob $lines "## $sec*"]
    for {set j $s} {$j < [llength $lines]} {incr j} {
        if {[string match "| $row |*" [lindex $lines $j]]} {
            return [string trim [lindex [split [lindex $lines $j] |] [expr {$col + 1}]]]
        }
    }
    error "no row $row in $sec"
}

# --- the committed report against the fresh run

test kit_thinv-gravik__thinv_1-report-figures "every figure of the committed gravik__thinv_1 report matches a fresh run" -body {
    need
    ::gravik::kitinv::compare_reports $report $ffile
} -result {}
test kit_thinv-gravik__thinv_1-report-run "the gravik__thinv_1 report names the run (date, command) that made its figures" -body {
    set t [::gravik::util::readfile $report]
    list [regexp {Run: \d{4}-\d\d-\d\d \d\d:\d\d UTC, command `tclsh scripts/kit_compare_thinv.tcl`} $t] \
        [string match "*built from\nlabs/thinv/reference.tcl*" $t] [string match "*The kit's Liberty is not used.*" $t]
} -result {1 1 1}
test kit_thinv-gravik__thinv_1-ports "gravik__thinv_1 as extracted has the ports A VGND VNB VPB VPWR Y in that order" -body {
    need
    ::gravik::sim::subckt_ports [dict get $ours netlist] gravik__thinv_1
} -result {A VGND VNB VPB VPWR Y}
test kit_thinv-gravik__thinv_1-kit-size "sky130_fd_sc_hs__inv_1 beside gravik__thinv_1: 2 transistors, 3 sites, 4.7952 um2" -body {
    need
    list [dict get $fresh kit transistors] [dict get $fresh kit sites] [format %.4f [dict get $fresh kit area]]
} -result {2 3 4.7952}

# --- the specification's targets (a target not met stays as written: a listed miss)

set ::TARGETS [::gravik::cells::get gravik__thinv_1 targets]
test kit_thinv-gravik__thinv_1-target-trip-spread "gravik__thinv_1 trip spread over tt/ss x -40/27/125 C at most trip_spread_vs_kit ([dict get $::TARGETS trip_spread_vs_kit]) times sky130_fd_sc_hs__inv_1's (specification, targets.gravik__thinv_1)" -body {
    need
    set o [expr {[dict get $fresh ours spread] * 1000}]
    set k [expr {[dict get $fresh kit spread] * 1000}]
    set r [expr {$o <= [dict get $::TARGETS trip_spread_vs_kit] * $k ? "met" : [format "missed: %.1f mV against %.1f mV" $o $k]}]
    gate_record gravik__thinv_1 "6 kit comparison: trip spread" [expr {$r eq "met"}] [format "%.1f mV, sky130_fd_sc_hs__inv_1 %.1f mV" $o $k]
    set r
} -result met
test kit_thinv-gravik__thinv_1-target-sites "gravik__thinv_1 has at most sites_max ([dict get $::TARGETS sites_max]) sites, fewer than sky130_fd_sc_hs__inv_1's 3 (specification, targets.gravik__thinv_1)" -body {
    need
    set o [dict get $fresh ours sites]
    set k [dict get $fresh kit sites]
    set r [expr {$k == 3 && $o <= [dict get $::TARGETS sites_max] && $o < $k ? "met" : "missed: $o sites against $k"}]
    gate_record gravik__thinv_1 "6 kit comparison: sites" [expr {$r eq "met"}] "$o sites, sky130_fd_sc_hs__inv_1 $k"
    set r
} -result met

# --- the reductions and the comparison itself

test kit_thinv-gravik__thinv_1-spread-order "gravik__thinv_1 spread: greatest - least of unequal inputs, in both orders" -body {
    set a [::gravik::kitinv::spread {0.612 0.705 0.650}]
    set b [::gravik::kitinv::spread {0.650 0.705 0.612}]
    set c [::gravik::kitinv::spread {0.705 0.612}]
    lmap x [list $a $b $c] {format %.3f $x}
} -result {0.093 0.093 0.093}
test kit_thinv-gravik__thinv_1-moved-figure "a gravik__thinv_1 report figure doubled is found" -body {
    need
    set f [edited doubled $report Timing "Y fall delay, fanout 1" 1 {format %.1f [expr {$v * 2}]}]
    set r [::gravik::kitinv::compare_reports $f $ffile]
    list [llength $r] [string match "Timing|Y fall delay, fanout 1|gravik__thinv_1 (ps):*" [lindex $r 0]]
} -result {1 1}
test kit_thinv-gravik__thinv_1-swapped-rise-fall "gravik__thinv_1 rise and fall delays swapped in the report are found" -body {
    need
    set rise [cell_of Timing "Y rise delay, fanout 4" 1]
    set fall [cell_of Timing "Y fall delay, fanout 4" 1]
    set f [edited swap1 $report Timing "Y rise delay, fanout 4" 1 [list return $fall]]
    set g [edited swap2 $f Timing "Y fall delay, fanout 4" 1 [list return $rise]]
    lsort [lmap x [::gravik::kitinv::compare_reports $g $ffile] {lindex [split $x |] 1}]
} -result {{Y fall delay, fanout 4} {Y rise delay, fanout 4}}
test kit_thinv-gravik__thinv_1-least-for-greatest "gravik__thinv_1 trip: the least written for the greatest is found" -body {
    need
    set least [cell_of Trip least 1]
    set f [edited minmax $report Trip greatest 1 [list return $least]]
    set r [::gravik::kitinv::compare_reports $f $ffile]
    list [llength $r] [string match "Trip|greatest|gravik__thinv_1 (mV):*" [lindex $r 0]]
} -result {1 1}

# --- missing or garbled inputs: an error, never a figure

test kit_thinv-gravik__thinv_1-no-netlist "gravik__thinv_1 comparison without its netlist is an error" -body {
    need
    set o [dict replace $ours netlist [file join $kdir none gravik__thinv_1.spice]]
    ::gravik::kitinv::run [file join $kdir nonetlist] $o $knl
} -returnCodes error -match glob -result {gravik: no netlist *gravik__thinv_1.spice}
test kit_thinv-gravik__thinv_1-failing-deck "gravik__thinv_1 netlist with a device model that does not exist: the deck fails, an error" -body {
    need
    set t [::gravik::util::readfile [dict get $ours netlist]]
    set n [regsub -all {sky130_fd_pr__nfet_01v8_lvt} $t {sky130_fd_pr__nfet_nokit} t]
    if {$n == 0} { error "no nfet_01v8_lvt in the netlist to garble" }
    set f [::gravik::util::writefile [file join $kdir garbled gravik__thinv_1.spice] $t]
    ::gravik::kitinv::run [file join $kdir garbled run] [dict replace $ours netlist $f] $knl
} -returnCodes error -match glob -result {gravik: ngspice*}
test kit_thinv-gravik__thinv_1-missing-port "gravik__thinv_1 netlist whose .subckt lacks Y is an error" -body {
    need
    set t [::gravik::util::readfile [dict get $ours netlist]]
    set t [regsub -line {^(\.subckt gravik__thinv_1 .*) Y(\s|$)} $t {\1\2}]
    set f [::gravik::util::writefile [file join $kdir noy gravik__thinv_1.spice] $t]
    ::gravik::kitinv::run [file join $kdir noy run] [dict replace $ours netlist $f] $knl
} -returnCodes error -match glob -result {gravik: * .subckt gravik__thinv_1 has ports *expected the set*}
test kit_thinv-gravik__thinv_1-no-script "gravik__thinv_1 from a script that does not exist is an error" -body {
    ::gravik::kitinv::ours [file join $kdir noscript] [file join $kdir none reference.tcl]
} -returnCodes error -match glob -result {gravik: no script *}
test kit_thinv-gravik__thinv_1-nokit "a kit cell that is not in the GDS (nokit__inv_1, beside gravik__thinv_1) is an error" -body {
    ::gravik::kitinv::kit_netlist [file join $kdir nokit] nokit__inv_1
} -returnCodes error -match glob -result {gravik: cell nokit__inv_1 is not in*}
test kit_thinv-gravik__thinv_1-report-no-table "a gravik__thinv_1 report without its Leakage table is an error" -body {
    set t [::gravik::util::readfile $report]
    set f [file join $kdir notable.md]
    set a [string first "## Leakage" $t]
    set b [string first "## Energy" $t]
    ::gravik::util::writefile $f [string range $t 0 $a-1][string range $t $b end]
    ::gravik::kitinv::read_report $f
} -returnCodes error -match glob -result {gravik: report * has no Leakage table}
test kit_thinv-gravik__thinv_1-report-no-run "a gravik__thinv_1 report that does not name its run is an error" -body {
    set t [::gravik::util::readfile $report]
    set f [file join $kdir norun.md]
    regsub {Run: [^\n]*} $t {Run: unknown} t
    ::gravik::util::writefile $f $t
    ::gravik::kitinv::read_report $f
} -returnCodes error -match glob -result {gravik: report * does not name its run*}

puts "kit_thinv.test: took [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s in all; run folder $kdir"
if {$::tcltest::numTests(Failed) == 0} { file delete -force $kdir }
gravik_test_done
cleanupTests
