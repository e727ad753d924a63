# Gate 6 (Liberty): regeneration check. Each cell's committed
# views/lib/<cell>__<corner>.lib must equal, figure by figure, Liberty
# files regenerated now from a fresh build and extraction of the cell, within gravik/config.tcl's regeneration
# tolerance (regen_rel_pct, or regen_abs_ps for times); a table or figure
# on one side only fails. Also, on gravik__and3or3_1: the check's limits
# on both sides, the deliberate test bug halve_delay.patch, garbled and missing inputs, and
# the ngspice runner's failures.
source [file join [file dirname [info script]] .. testutil.tcl]

set cases [file join $::testdir cases liberty]
set corners [::gravik::liberty::corners]
set rel [::gravik::cfg liberty regen_rel_pct]
set abs_ns [expr {[::gravik::cfg liberty regen_abs_ps] / 1000.0}]

# fresh netlists and every corner of a cell regenerated once for this file
proc regen {cell} {
    if {![info exists ::REGEN($cell)]} {
        set rdir [::gravik::build_dir liberty test_regen $cell]
        set t0 [clock milliseconds]
        set err [catch {
            set nets [::gravik::liberty::fresh_netlists [file join $rdir netlists] $cell]
            set fresh [dict create]
            foreach cn [::gravik::cells::get $cell corners] { dict set fresh $cn [file join $rdir fresh_$cn.lib] }
            foreach f [dict values $fresh] { file delete -force $f }
            ::gravik::liberty::generate_all $cell $nets $fresh {} test_regen
        } msg]
        puts "liberty.test: regeneration of $cell took [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
        set ::REGEN($cell) [expr {$err ? [dict create error $msg] : [dict create nets $nets fresh $fresh]}]
    }
    if {[dict exists $::REGEN($cell) error]} { error "regeneration failed: [dict get $::REGEN($cell) error]" }
    return $::REGEN($cell)
}

foreach cell [cells] {
    foreach cn [::gravik::cells::get $cell corners] {
        test liberty-regen-$cell-$cn "$cell: committed $cn Liberty equals the regenerated one" -body {
            set f [::gravik::liberty::check_regen [::gravik::liberty::lib_path $cn $cell] [dict get [regen $cell] fresh $cn]]
            gate_record $cell "6 Liberty regeneration $cn" [expr {![llength $f]}] "[llength $f] figures past regen_rel_pct/regen_abs_ps [lindex $f 0]"
            set f
        } -result {}
        test liberty-header-$cell-$cn "$cell: $cn Liberty header: units, thresholds, operating conditions from config" -body {
            set flat [::gravik::liberty::read_flat [::gravik::liberty::lib_path $cn $cell]]
            set c [::gravik::liberty::corner $cn]
            set L "/library(${cell}__$cn)"
            set want [dict create \
                $L/time_unit 1ns $L/voltage_unit 1V $L/capacitive_load_unit 1,pf $L/leakage_power_unit 1nW \
                $L/nom_voltage [format %.2f [dict get $c vdd]] $L/nom_temperature [format %.1f [dict get $c temp]] \
                "$L/operating_conditions($cn)/voltage" [format %.2f [dict get $c vdd]] \
                "$L/operating_conditions($cn)/temperature" [format %.1f [dict get $c temp]] \
                $L/slew_lower_threshold_pct_rise [format %.1f [::gravik::cfg liberty slew_lower_pct]] \
                $L/slew_upper_threshold_pct_fall [format %.1f [::gravik::cfg liberty slew_upper_pct]] \
                $L/input_threshold_pct_rise [format %.1f [::gravik::cfg liberty delay_pct]] \
                $L/output_threshold_pct_fall [format %.1f [::gravik::cfg liberty delay_pct]] \
                "$L/lu_table_template(delay_template_3x3)/index_1" [join [lmap x [::gravik::cfg liberty index_1_ns] {format %.4f $x}] {, }] \
                "$L/lu_table_template(delay_template_3x3)/index_2" [join [lmap x [::gravik::cfg liberty index_2_pf] {format %.4f $x}] {, }]]
            set out {}
            dict for {k v} $want {
                if {![dict exists $flat $k]} { lappend out "missing $k"; continue }
                if {[dict get $flat $k] ne $v} { lappend out "$k = [dict get $flat $k], expected $v" }
            }
            set out
        } -result {}
    }
}

if {![project_tests]} { gravik_test_done; cleanupTests; return }
set cell gravik__and3or3_1
proc need {} { regen $::cell }
set regen_err [catch {regen $cell} regen_msg]
if {!$regen_err} { set nets [dict get [regen $cell] nets]; set fresh [dict get [regen $cell] fresh] }

# ------------------------------------------------------------ (e) halved delay
test liberty-regen-halved "halve_delay.patch on a copy of the tt Liberty: the regeneration check catches it" -body {
    need
    set d [::gravik::build_dir liberty test_regen halve]
    set copy [file join $d copy.lib]
    file copy -force [::gravik::liberty::lib_path tt_027C_1v80 $::cell] $copy
    set first [lindex [split [::gravik::util::readfile [file join $cases halve_delay.patch]] \n] 0]
    if {![string match "deliberate test bug*" $first]} { error "patch does not start with 'deliberate test bug'" }
    exec patch -s -o [file join $d halved.lib] $copy [file join $cases halve_delay.patch]
    set fails [::gravik::liberty::check_regen [file join $d halved.lib] [dict get $fresh tt_027C_1v80]]
    ::gravik::signoff::record faults "halve_delay\tLiberty regeneration\t[expr {[llength $fails] ? "caught" : "MISSED"}]\t[lindex $fails 0]"
    list [llength $fails] [string match {*timing\[A|Ct&!B&!C|combinational_rise\]/cell_rise(*)/\[0.1000,0.0050\]:*} [lindex $fails 0]]
} -result {1 1}

# ------------------------------------------------------------ limits, both sides
# The comparison of one figure moved by a factor: just past the limit on
# either side fails, just inside passes.
proc moved {key factor {add 0.0}} {
    global cell
    set flat [::gravik::liberty::read_flat [::gravik::liberty::lib_path tt_027C_1v80 $::cell]]
    set hits [lsearch -all -inline -glob [dict keys $flat] $key]
    if {[llength $hits] != 1} { error "key $key: [llength $hits] matches" }
    set k [lindex $hits 0]
    set new $flat
    dict set new $k [expr {[dict get $flat $k] * $factor + $add}]
    return [llength [::gravik::liberty::compare $flat $new $::rel $::abs_ns]]
}
set dkey {*timing?A|Ct&!B&!C|combinational_rise?/cell_rise(*)/?0.4000,0.0200?}
set skey {*timing?Dis|combinational_fall?/fall_transition(*)/?0.0200,0.0010?}
set ckey {*/pin(Ct)/capacitance}
test liberty-limit-rel "a delay 1 % (regen_rel_pct) past the limit either way fails, inside passes" -body {
    set r [expr {$rel / 100.0}]
    list [moved $dkey [expr {1 + 1.02*$r}]] [moved $dkey [expr {1 - 1.02*$r}]] \
         [moved $dkey [expr {1 + 0.98*$r}]] [moved $dkey [expr {1 - 0.98*$r}]]
} -result {1 1 0 0}
test liberty-limit-abs "a small transition 0.5 ps (regen_abs_ps) past the limit either way fails, inside passes" -body {
    set flat [::gravik::liberty::read_flat [::gravik::liberty::lib_path tt_027C_1v80 $::cell]]
    set v [dict get $flat [lsearch -inline -glob [dict keys $flat] $skey]]
    # the absolute limit must be the larger one for this figure
    if {$v * $rel / 100.0 >= $abs_ns} { error "figure $v ns is not small enough for the abs limit" }
    list [moved $skey 1 [expr {1.02*$abs_ns}]] [moved $skey 1 [expr {-1.02*$abs_ns}]] \
         [moved $skey 1 [expr {0.98*$abs_ns}]] [moved $skey 1 [expr {-0.98*$abs_ns}]]
} -result {1 1 0 0}
test liberty-limit-cap "a capacitance 1 % past the limit either way fails (no ps allowance)" -body {
    set r [expr {$rel / 100.0}]
    list [moved $ckey [expr {1 + 1.02*$r}]] [moved $ckey [expr {1 - 1.02*$r}]] [moved $ckey [expr {1 + 0.98*$r}]]
} -result {1 1 0}

# ------------------------------------------------------------ missing / garbled
test liberty-missing-table "a table removed from a copy fails the check (both directions)" -body {
    need
    set d [::gravik::build_dir liberty test_regen garbled]
    set text [::gravik::util::readfile [::gravik::liberty::lib_path tt_027C_1v80 $::cell]]
    # drop the Dis arc's fall_transition group
    set i [string first {fall_transition (} $text]
    set j [string first "\}" $text $i]
    set cut [string replace $text $i $j ""]
    ::gravik::util::writefile [file join $d cut.lib] $cut
    set a [::gravik::liberty::check_regen [file join $d cut.lib] [dict get $fresh tt_027C_1v80]]
    set b [::gravik::liberty::check_regen [dict get $fresh tt_027C_1v80] [file join $d cut.lib]]
    list [expr {[lsearch -glob $a "missing in the reference file:*fall_transition*"] >= 0}] \
        [expr {[lsearch -glob $b "missing in the new file:*fall_transition*"] >= 0}]
} -result {1 1}
test liberty-garbled-lib "a truncated Liberty file is an error, not a pass" -body {
    set d [::gravik::build_dir liberty test_regen garbled]
    set text [::gravik::util::readfile [::gravik::liberty::lib_path tt_027C_1v80 $::cell]]
    ::gravik::util::writefile [file join $d trunc.lib] [string range $text 0 [expr {[string length $text] / 2}]]
    ::gravik::liberty::read_flat [file join $d trunc.lib]
} -returnCodes error -match glob -result {gravik: Liberty:*}
test liberty-missing-lib "a missing Liberty file is an error" -body {
    ::gravik::liberty::check_regen /nonexistent/x.lib [::gravik::liberty::lib_path tt_027C_1v80 $::cell]
} -returnCodes error -match glob -result {gravik: no Liberty file*}
test liberty-missing-netlist "characterization of a missing netlist is an error" -body {
    ::gravik::liberty::deck $cell tt_027C_1v80 /nonexistent/cell.spice
} -returnCodes error -match glob -result {gravik: no netlist*}
test liberty-garbled-netlist "a netlist without the cell's .subckt is an error" -body {
    set d [::gravik::build_dir liberty test_regen garbled]
    set f [file join $d nosub.spice]
    ::gravik::util::writefile $f "* nothing\n.end\n"
    ::gravik::liberty::deck $cell tt_027C_1v80 $f
} -returnCodes error -match glob -result {gravik: netlist * has no .subckt gravik__and3or3_1}
test liberty-dead-cell "a netlist whose F never rises (coupling removed) fails the characterization" -body {
    need
    set d [::gravik::build_dir liberty test_regen dead]
    set src [dict get $nets tt_027C_1v80]
    set out {}
    foreach line [split [::gravik::util::readfile $src] \n] {
        # drop the capacitors from the aggressor pins to the victim Vi
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $line -> n1 n2] && "Vi" in [list $n1 $n2]
                && ([lsearch {A B C Ct} $n1] >= 0 || [lsearch {A B C Ct} $n2] >= 0)} continue
        lappend out $line
    }
    ::gravik::util::writefile [file join $d dead.spice] [join $out \n]
    ::gravik::liberty::characterize $cell tt_027C_1v80 [file join $d dead.spice] $d
} -returnCodes error -match regexp -result {gravik: (arc .* F not 0 before / 1 after|ngspice reported errors|measures missing)}
test liberty-area-no-lef "the cell area comes from the LEF only: no LEF is an error" -body {
    ::gravik::liberty::lef_area /nonexistent/cell.lef $cell
} -returnCodes error -match glob -result {gravik: no LEF*}

# ------------------------------------------------------------ the ngspice runner
test sim-failed-measure "a measure ngspice cannot make is an error" -body {
    set d [::gravik::build_dir liberty test_regen sim]
    ::gravik::sim::run $d failmeas "* t\nV1 a 0 pwl(0 0 1n 1)\nR1 a 0 1k\n.tran 1p 2n\n.meas tran x trig v(a) val=0.5 rise=1 targ v(a) val=2 rise=1\n.end\n"
} -returnCodes error -match glob -result {gravik: ngspice reported errors*}
test sim-missing-measure "a declared measure missing from the output is an error" -body {
    ::gravik::sim::parse_log "x = 1\n" {x y}
} -returnCodes error -match glob -result {gravik: measures missing*y*}
test sim-bad-deck "a deck ngspice cannot read is an error" -body {
    set d [::gravik::build_dir liberty test_regen sim]
    ::gravik::sim::run $d baddeck "* t\nX1 a b nosuchsubckt\n.tran 1p 2n\n.meas tran x find v(a) at=1n\n.end\n"
} -returnCodes error -match glob -result {gravik: *}
test sim-one-thread "the runner sets num_threads=1 in the deck" -body {
    set d [::gravik::build_dir liberty test_regen sim]
    ::gravik::sim::run $d thr "* t\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.meas tran x find v(a) at=0.5n\n.end\n"
    regexp {\n\.control\nset num_threads=1\n\.endc\n} [::gravik::util::readfile [file join $d thr.sp]]
} -result 1
test sim-no-ngspice "no ngspice on PATH is an error" -body {
    set old $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs
    try {
        ::gravik::sim::run [::gravik::build_dir liberty test_regen sim] nopath "* t\n.meas tran x find v(a) at=0\n.end\n"
    } finally { set ::env(PATH) $old; array unset ::auto_execs }
} -returnCodes error -match glob -result {gravik: tool 'ngspice' is not on PATH}

gravik_test_done
cleanupTests
