# Each Liberty entry type of gravik__thinv_1 (cell_rise, rise_transition,
# cell_fall, fall_transition, rise and fall capacitance and the larger,
# rise_power and fall_power, leakage_power of both states and their mean)
# against tests/cases/liberty/indep_thinv.sp, a deck written separately
# from gravik/liberty.tcl, on a fresh build and extraction of the cell, at
# both corners, within the re-simulation limits; and each comparison
# shown to tell apart a factor of 2, the other edge and min for max.
source [file join [file dirname [info script]] .. testutil.tcl]
set cell gravik__thinv_1
set rdir [::gravik::build_dir liberty test_indep_thinv]
set nets_err [catch {::gravik::liberty::fresh_netlists [file join $rdir netlists] $cell} nets]
proc ok {lib sim {time 1}} { return [::gravik::liberty::resim_ok $lib $sim $time] }
proc judge {what lib sim alts {time 1}} {
    set out {}
    if {![ok $lib $sim $time]} { lappend out "$what: Liberty $lib, simulation $sim" }
    foreach {name alt} $alts {
        if {[ok $alt $sim $time]} { lappend out "$what: the simulation ($sim) cannot tell the Liberty value from $name ($alt)" }
    }
    return $out
}
proc libget {flat suffix} {
    set n [string length $suffix]
    set hits [lmap k [dict keys $flat] { if {[string range $k end-[expr {$n - 1}] end] eq $suffix} { set k } else continue }]
    if {[llength $hits] != 1} { error "Liberty key *$suffix: [llength $hits] matches" }
    return [dict get $flat [lindex $hits 0]]
}
proc tab {flat table s l} {
    return [::gravik::liberty::lookup $flat $::cell [::gravik::liberty::timing_group $::cell A] $table $s $l]
}
proc ptab {flat table s l} {
    return [::gravik::liberty::lookup $flat $::cell [::gravik::liberty::power_group $::cell A] $table $s $l]
}

foreach cn [::gravik::cells::get $cell corners] {
    set vdd [dict get [::gravik::liberty::corner $cn] vdd]
    set err [catch {
        if {$nets_err} { error "no fresh netlist: $nets" }
        ::gravik::liberty::resim $cell [file join $::repo tests cases liberty indep_thinv.sp] $cn \
            [dict get $nets $cn] [file join $rdir $cn]
    } m]
    set flat [::gravik::liberty::read_flat [::gravik::liberty::lib_path $cn $cell]]
    proc need {} { upvar 1 err e m m; if {$e} { error "indep_thinv.sp failed: $m" } }

    test liberty_indep-$cell-$cn-levels "gravik__thinv_1 $cn: the bench's Y moves as the function says (rises on A falling, falls on A rising)" -body {
        need
        list [expr {[dict get $m x1_yb] < 0.1*$vdd && [dict get $m x1_ya] > 0.9*$vdd}] \
             [expr {[dict get $m x2_yb] > 0.9*$vdd && [dict get $m x2_ya] < 0.1*$vdd}] \
             [expr {[dict get $m x3_y] > 0.9*$vdd && [dict get $m x4_y] < 0.1*$vdd}] \
             [libget $flat "/timing\[A|combinational\]/timing_sense"]
    } -result {1 1 1 negative_unate}

    test liberty_indep-$cell-$cn-timing "gravik__thinv_1 $cn: cell_rise, rise_transition, cell_fall, fall_transition" -body {
        need
        set out {}
        set l [tab $flat cell_rise 0.4 0.005]
        lappend out {*}[judge "cell_rise (0.4,0.005)" $l [expr {[dict get $m x1_d]*1e9}] [list \
            half [expr {$l/2}] double [expr {$l*2}] cell_fall [tab $flat cell_fall 0.4 0.005] \
            "another transition" [tab $flat cell_rise 0.1 0.005]]]
        set l [tab $flat rise_transition 0.4 0.005]
        lappend out {*}[judge "rise_transition (0.4,0.005)" $l [expr {[dict get $m x1_tr]*1e9}] [list \
            half [expr {$l/2}] double [expr {$l*2}] fall_transition [tab $flat fall_transition 0.4 0.005]]]
        set l [tab $flat cell_fall 0.1 0.02]
        lappend out {*}[judge "cell_fall (0.1,0.02)" $l [expr {[dict get $m x2_d]*1e9}] [list \
            half [expr {$l/2}] double [expr {$l*2}] cell_rise [tab $flat cell_rise 0.1 0.02]]]
        set l [tab $flat fall_transition 0.1 0.02]
        lappend out {*}[judge "fall_transition (0.1,0.02)" $l [expr {[dict get $m x2_tf]*1e9}] [list \
            half [expr {$l/2}] double [expr {$l*2}] rise_transition [tab $flat rise_transition 0.1 0.02]]]
        set out
    } -result {}

    test liberty_indep-$cell-$cn-capacitance "gravik__thinv_1 $cn: rise_capacitance, fall_capacitance, capacitance the larger" -body {
        need
        set out {}
        set ar [expr {-[dict get $m x2_qa] / $vdd * 1e12}]
        set af [expr {[dict get $m x1_qa] / $vdd * 1e12}]
        set lr [libget $flat "/pin(A)/rise_capacitance"]
        set lf [libget $flat "/pin(A)/fall_capacitance"]
        set lc [libget $flat "/pin(A)/capacitance"]
        lappend out {*}[judge "A rise_capacitance" $lr $ar [list half [expr {$lr/2}] double [expr {$lr*2}]] 0]
        lappend out {*}[judge "A fall_capacitance" $lf $af [list half [expr {$lf/2}] double [expr {$lf*2}]] 0]
        lappend out {*}[judge "A capacitance" $lc [expr {max($ar, $af)}] [list half [expr {$lc/2}]] 0]
        if {abs($lc - max($lr, $lf)) > 1e-6} { lappend out "capacitance $lc is not the larger of $lr and $lf" }
        set out
    } -result {}

    test liberty_indep-$cell-$cn-internal_power "gravik__thinv_1 $cn: rise_power and fall_power (supply energy less static power, less C_load VDD^2 for a rise)" -body {
        need
        set out {}
        set span [expr {([::gravik::cfg liberty slew_upper_pct] - [::gravik::cfg liberty slew_lower_pct]) / 100.0}]
        set dp [expr {[::gravik::cfg liberty delay_pct] / 100.0}]
        foreach {x s l oe} {x1 0.4 0.005 rise x2 0.1 0.02 fall} {
            set tm [expr {2.0 + $s / $span * $dp}]
            set e [expr {-$vdd * [dict get $m ${x}_q] * 1e12}]
            set pb [expr {-$vdd * [dict get $m ${x}_pb]}]
            set pa [expr {-$vdd * [dict get $m ${x}_pa]}]
            set e [expr {$e - ($pb * ($tm - 1.9) + $pa * (5.0 - $tm)) * 1e3 - ($oe eq "rise" ? $l * $vdd * $vdd : 0.0)}]
            set lv [ptab $flat ${oe}_power $s $l]
            set other [expr {$oe eq "rise" ? "fall" : "rise"}]
            lappend out {*}[judge "${oe}_power ($s,$l)" $lv $e [list half [expr {$lv/2}] double [expr {$lv*2}] \
                ${other}_power [ptab $flat ${other}_power $s $l]] 0]
        }
        set out
    } -result {}

    test liberty_indep-$cell-$cn-leakage "gravik__thinv_1 $cn: leakage_power of both states, cell_leakage_power their mean" -body {
        need
        set out {}
        set s0 [expr {-$vdd * [dict get $m x3_i] * 1e9}]
        set s1 [expr {-$vdd * [dict get $m x4_i] * 1e9}]
        set l0 [libget $flat {/leakage_power[!A]/value}]
        set l1 [libget $flat {/leakage_power[A]/value}]
        lappend out {*}[judge "leakage !A" $l0 $s0 [list half [expr {$l0/2}] double [expr {$l0*2}]] 0]
        lappend out {*}[judge "leakage A" $l1 $s1 [list half [expr {$l1/2}] double [expr {$l1*2}]] 0]
        set c [libget $flat /cell_leakage_power]
        lappend out {*}[judge cell_leakage_power $c [expr {($s0 + $s1) / 2.0}] {} 0]
        set out
    } -result {}
}

gravik_test_done
cleanupTests
