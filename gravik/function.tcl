# Function gate (gate 5) and the transient victim check.
#
# ::gravik::function::run netlist corner rundir
#   one ngspice transient on an extracted netlist (with parasitics) that
#   takes the cell through 16 Dis cycles, one per (Ct,A,B,C) case, and
#   returns F per case as 0 / 1 / undecided with its voltage, plus the
#   victim levels Vi (before the inputs rise, peak, settled) of every case.
# ::gravik::function::verilog vmodel rundir
#   the same vectors through the Verilog model with iverilog (-gspecify);
#   F sampled at the same times.
# ::gravik::function::gate netlists vmodel rundir
#   both liberty corners (two ngspice runs, one thread each, at most two at
#   once) and the Verilog model; passes only when ngspice at both corners,
#   the Verilog model and F = !Dis & (Ct ? A|B|C : A&B&C) agree on all 16
#   cases, at the evaluation sample and at the Dis-high sample.
# ::gravik::function::victim_check victim formula vtrip vdd
#   the comparisons of the margin step: transient peak vs the formula's
#   V(k) / V(k-1) within margin formula_vs_transient_mv, settled level at
#   least margin settled_beyond_trip_mv beyond the trip.
#
# Bench (written into every deck's header):
#  * DUT: the extracted subcircuit with Vi and FI appended as ports
#    (::gravik::margin::probe_netlist), VPWR=VPB=vdd, VGND=VNB=0;
#  * every input (A B C Ct Dis) is driven by its own inverter
#    (nfet_01v8 W=0.74 / pfet_01v8 W=1.12, L=0.15, the sizes of the cell's
#    output inverter) from an ideal PWL with 0-100 % edges of edge_ns;
#    the inputs of a case rise all together (not staggered);
#  * F is loaded with load_ff to ground;
#  * cycle i (0..15) starts at i*period_ns; times below are from its start:
#      0            Dis high (from the cycle before; at t=0 from the start)
#      t_dis_fall   Dis falls
#      t_in         the case's inputs rise (PWL edge start)
#      t_sample     F sampled (evaluation), Vi settled level
#      t_dis_rise   Dis rises (reset)
#      t_in_fall    the inputs fall, Dis rising / high
#      t_dis_sample F sampled again with Dis high (must be 0)
#  * Vi before the inputs rise: v(vi) at t_in; Vi peak: the maximum of
#    v(vi) from t_in to t_in + peak_win_ns, with its time; for cases where
#    F rises the time FI falls through VDD/2 is measured too; victim_check
#    requires the peak of every weight-k set to come before it ('before the
#    threshold inverter switches'); in sets of higher weight FI switches
#    while the inputs still rise and Vi goes on rising, which is expected;
#  * F is 0 below low_frac*VDD, 1 above high_frac*VDD, anything between is
#    'undecided', which never passes.
namespace eval ::gravik::function {
    namespace export run verilog gate victim_check format_table format_victims
    variable cell gravik__and3or3_1
    # Decision thresholds on F as fractions of VDD (the specification's
    # function.low_pct and function.high_pct).
    variable low_frac [expr {[::gravik::cfg function low_pct] / 100.0}]
    variable high_frac [expr {[::gravik::cfg function high_pct] / 100.0}]
    # Stimulus choices (ns, fF), not limits.
    variable load_ff [::gravik::cfg function load_ff]
    variable edge_ns 0.1
    variable period_ns 5.0
    variable t_dis_fall 0.2
    variable t_in 0.6
    variable t_sample 3.6
    variable t_dis_rise 3.7
    variable t_in_fall 3.8
    variable t_dis_sample 4.9
    variable peak_win_ns 0.5
    variable max_step_ps 5
    # driver inverter
    variable drv_wn 0.74
    variable drv_wp 1.12
    variable drv_l 0.15
}

proc ::gravik::function::fmt {x} { return [format %.6g $x] }

# The 16 cases in order: index = 8*Ct + 4*A + 2*B + C; each {Ct A B C}.
proc ::gravik::function::cases {} {
    set out {}
    for {set i 0} {$i < 16} {incr i} {
        lappend out [list [expr {($i >> 3) & 1}] [expr {($i >> 2) & 1}] \
                          [expr {($i >> 1) & 1}] [expr {$i & 1}]]
    }
    return $out
}
# Pins high in a case.
proc ::gravik::function::high_pins {case} {
    set out {}
    foreach p {Ct A B C} v $case { if {$v} { lappend out $p } }
    return $out
}
# Expected F of a case during evaluation (Dis low).
proc ::gravik::function::expected {case} {
    lassign $case ct a b c
    return [expr {$ct ? ($a | $b | $c) : ($a & $b & $c)}]
}
# F voltage -> 0, 1 or "undecided".
proc ::gravik::function::classify {v vdd} {
    variable low_frac; variable high_frac
    if {![string is double -strict $v]} { error "gravik: F value '$v' is not a number" }
    if {$v < $low_frac * $vdd} { return 0 }
    if {$v > $high_frac * $vdd} { return 1 }
    return undecided
}

proc ::gravik::function::corner {name} {
    set c [::gravik::cfg liberty corners $name]
    foreach k {process temp vdd rc} {
        if {![dict exists $c $k]} { error "gravik: corner $name has no $k" }
    }
    return $c
}

# Absolute time (ns) of event $ev in cycle $i.
proc ::gravik::function::at {i ev} {
    variable period_ns
    variable $ev
    return [expr {$i * $period_ns + [set $ev]}]
}

# PWL text for the input source of pin $p (level at the pin; the driver
# inverter inverts, so the source is the complement). $rise: list of cycle
# indexes in which the pin rises.
proc ::gravik::function::pin_pwl {p vdd} {
    variable edge_ns
    set pts {}
    set lvl [expr {$p eq "Dis" ? 1 : 0}]
    lappend pts 0 $lvl
    set i 0
    foreach case [cases] {
        if {$p eq "Dis"} {
            set ev [list [at $i t_dis_fall] 0 [at $i t_dis_rise] 1]
        } elseif {$p in [high_pins $case]} {
            set ev [list [at $i t_in] 1 [at $i t_in_fall] 0]
        } else {
            set ev {}
        }
        foreach {t to} $ev {
            lappend pts $t $lvl [expr {$t + $edge_ns}] $to
            set lvl $to
        }
        incr i
    }
    # the source drives an inverter: write the complement in volts
    set out {}
    foreach {t l} $pts {
        lappend out [fmt ${t}e-9] [fmt [expr {(1 - $l) * $vdd}]]
    }
    return "pwl([join $out { }])"
}

# The deck of one corner. Returns {deck info}; info is a dict of what the
# reduction needs.
proc ::gravik::function::deck {netlist corner_name rundir} {
    variable cell; variable load_ff; variable edge_ns; variable period_ns
    variable peak_win_ns; variable max_step_ps
    variable drv_wn; variable drv_wp; variable drv_l
    variable low_frac; variable high_frac
    set c [corner $corner_name]
    set vdd [dict get $c vdd]
    if {![file exists $netlist]} { error "gravik: no netlist $netlist" }
    set ports [::gravik::sim::subckt_ports $netlist $cell]
    set want [::gravik::cfg ports $cell]
    if {$ports ne $want} {
        error "gravik: $netlist: .subckt $cell ports {$ports}, expected {$want}"
    }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set probe [::gravik::margin::probe_netlist $netlist $cell {Vi FI} \
        [file join $rundir probe_$corner_name.spice]]
    set conn {}
    foreach p $ports {
        switch -- $p {
            VPWR - VPB { lappend conn vpwr }
            VGND - VNB { lappend conn 0 }
            default { lappend conn [string tolower $p] }
        }
    }
    set L {}
    lappend L "* gravik function gate: $cell corner $corner_name" \
        "* netlist: [file normalize $netlist]" \
        "* bench: inputs A B C Ct Dis each driven by an inverter (nfet_01v8 W=$drv_wn," \
        "* pfet_01v8 W=$drv_wp, L=$drv_l) from a PWL with ${edge_ns} ns edges; inputs of a" \
        "* case rise together; F loaded with $load_ff fF; 16 cycles of $period_ns ns" \
        [::gravik::sim::model_line [dict get $c process]] \
        ".include $probe" \
        ".temp [dict get $c temp]" \
        ".option tnom=27 method=gear" \
        "Vvpwr vpwr 0 [fmt $vdd]" \
        "Vvdrv vdrv 0 [fmt $vdd]"
    foreach p {A B C Ct Dis} {
        set n [string tolower $p]
        lappend L "V${n}_in ${n}_in 0 [pin_pwl $p $vdd]" \
            "Xdrvn_$n $n ${n}_in 0 0 sky130_fd_pr__nfet_01v8 w=$drv_wn l=$drv_l" \
            "Xdrvp_$n $n ${n}_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=$drv_wp l=$drv_l"
    }
    lappend L "Xdut [join $conn { }] vi fi ${cell}_probe"
    # F load
    lappend L "Cload f 0 [fmt ${load_ff}e-15]"
    set stop [expr {16 * $period_ns}]
    lappend L ".tran 1p [fmt ${stop}e-9] 0 [fmt ${max_step_ps}e-12]"
    set half [fmt [expr {$vdd / 2.0}]]
    set i 0
    foreach case [cases] {
        set ts [fmt [at $i t_sample]e-9]
        set ti [fmt [at $i t_in]e-9]
        lappend L \
            ".meas tran c${i}_f find v(f) at=$ts" \
            ".meas tran c${i}_fd find v(f) at=[fmt [at $i t_dis_sample]e-9]" \
            ".meas tran c${i}_vpre find v(vi) at=$ti" \
            ".meas tran c${i}_vpk max v(vi) from=$ti to=[fmt [expr {[at $i t_in] + $peak_win_ns}]e-9]" \
            ".meas tran c${i}_vset find v(vi) at=$ts"
        if {[expected $case]} {
            lappend L ".meas tran c${i}_tfi when v(fi)=$half fall=1 td=$ti"
        }
        incr i
    }
    lappend L ".control" "set num_threads=1" ".endc" ".end" ""
    set info [dict create corner $corner_name vdd $vdd netlist [file normalize $netlist] \
        name fn_$corner_name dir $rundir]
    return [list [join $L \n] $info]
}

# Times of the MAX measures from an ngspice log: dict name -> time (s).
proc ::gravik::function::peak_times {log} {
    if {![file exists $log]} { error "gravik: no ngspice log $log" }
    set out [dict create]
    foreach line [split [::gravik::util::readfile $log] \n] {
        if {[regexp {^\s*(c[0-9]+_vpk)\s+=\s+(\S+)\s+at=\s*(\S+)} $line -> n v t]} {
            if {![string is double -strict $t]} { error "gravik: unreadable peak time in '$line'" }
            dict set out $n [expr {double($t)}]
        }
    }
    return $out
}

# Reduce the measures of one corner. Returns a dict:
#   corner vdd rows: list of dicts {case Ct A B C exp f fv fd fdv vpre vpk
#   tpk vset tfi}  (voltages in V, times in ns from the case's t_in;
#   tfi is "" where F is not expected to rise)
proc ::gravik::function::reduce {info res} {
    variable edge_ns
    set vdd [dict get $info vdd]
    set pk [peak_times [file join [dict get $info dir] [dict get $info name].log]]
    set rows {}
    set i 0
    foreach case [cases] {
        lassign $case ct a b c
        set r [dict create case $i Ct $ct A $a B $b C $c exp [expected $case]]
        set fv [dict get $res c${i}_f]
        set fdv [dict get $res c${i}_fd]
        dict set r fv $fv
        dict set r f [classify $fv $vdd]
        dict set r fdv $fdv
        dict set r fd [classify $fdv $vdd]
        set ti [at $i t_in]
        dict set r vpre [dict get $res c${i}_vpre]
        dict set r vpk [dict get $res c${i}_vpk]
        if {![dict exists $pk c${i}_vpk]} { error "gravik: no time for the Vi peak of case $i" }
        dict set r tpk [expr {[dict get $pk c${i}_vpk] * 1e9 - $ti}]
        dict set r vset [dict get $res c${i}_vset]
        if {[dict exists $res c${i}_tfi]} {
            dict set r tfi [expr {[dict get $res c${i}_tfi] * 1e9 - $ti}]
        } else {
            dict set r tfi ""
        }
        lappend rows $r
        incr i
    }
    return [dict create corner [dict get $info corner] vdd $vdd rows $rows]
}

# One corner: run the transient and return the reduced dict (see reduce).
proc ::gravik::function::run {netlist corner rundir} {
    lassign [deck $netlist $corner $rundir] d info
    set res [::gravik::sim::run [dict get $info dir] [dict get $info name] $d]
    return [reduce $info $res]
}

# Several corners at once: items is a list of {netlist corner}; at most two
# ngspice runs at a time, each with one thread. Returns a list of dicts.
proc ::gravik::function::run_corners {items rundir} {
    set decks {}; set infos {}
    foreach it $items {
        lassign $it nl cn
        lassign [deck $nl $cn $rundir] d info
        lappend decks [list [dict get $info dir] [dict get $info name] $d]
        lappend infos $info
    }
    set results [::gravik::sim::run_many $decks 2]
    set out {}
    foreach info $infos res $results { lappend out [reduce $info $res] }
    return $out
}

# ---------------------------------------------------------------- Verilog

# Testbench text for module $cell: the same cycles; inputs change at the
# middle of their PWL edges; F printed at t_sample and t_dis_sample.
proc ::gravik::function::testbench {} {
    variable cell; variable edge_ns; variable period_ns
    set L {}
    lappend L "// gravik function gate testbench (written by gravik/function.tcl)" \
        "`timescale 1ns/1ps" "module gravik_function_tb;" \
        "  reg A = 0, B = 0, C = 0, Ct = 0, Dis = 1;" "  wire F;" \
        "  $cell dut (.A(A), .B(B), .C(C), .Ct(Ct), .Dis(Dis), .F(F));" \
        "  initial begin"
    # events: {time statement}
    set ev {}
    set h [expr {$edge_ns / 2.0}]
    set i 0
    foreach case [cases] {
        lappend ev [list [expr {[at $i t_dis_fall] + $h}] "Dis = 0;"]
        set hp [high_pins $case]
        if {[llength $hp]} {
            set s ""; foreach p $hp { append s "$p = 1; " }
            lappend ev [list [expr {[at $i t_in] + $h}] [string trim $s]]
            set s ""; foreach p $hp { append s "$p = 0; " }
            lappend ev [list [expr {[at $i t_in_fall] + $h}] [string trim $s]]
        }
        lappend ev [list [at $i t_sample] "\$display(\"CASE $i EVAL %b\", F);"]
        lappend ev [list [expr {[at $i t_dis_rise] + $h}] "Dis = 1;"]
        lappend ev [list [at $i t_dis_sample] "\$display(\"CASE $i DIS %b\", F);"]
        incr i
    }
    set ev [lsort -real -index 0 $ev]
    set now 0.0
    foreach e $ev {
        lassign $e t s
        set dt [expr {$t - $now}]
        if {$dt < -1e-9} { error "gravik: testbench events out of order" }
        lappend L "    #[format %.4f $dt] $s"
        set now $t
    }
    lappend L "    #1 \$display(\"DONE\");" "    \$finish;" "  end" "endmodule" ""
    return [join $L \n]
}

# Simulate the Verilog model. Returns a list of 16 dicts {f fd} with
# values 0, 1 or "undecided" (x or z). Any tool failure is an error.
proc ::gravik::function::verilog {vmodel rundir} {
    ::gravik::util::need_tool iverilog
    ::gravik::util::need_tool vvp
    if {![file exists $vmodel]} { error "gravik: no Verilog model $vmodel" }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set tb [::gravik::util::writefile [file join $rundir function_tb.v] [testbench]]
    set exe [file join $rundir function_tb.vvp]
    file delete -force $exe
    if {[catch {exec iverilog -gspecify -o $exe $tb [file normalize $vmodel] 2>@1} msg]} {
        error "gravik: iverilog failed on $vmodel:\n$msg"
    }
    if {[catch {exec vvp -n $exe 2>@1} out]} {
        error "gravik: vvp failed on $vmodel:\n$out"
    }
    ::gravik::util::writefile [file join $rundir function_tb.out] $out
    set got [dict create]
    set done 0
    foreach line [split $out \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^CASE ([0-9]+) (EVAL|DIS) (\S+)$} $line -> i what v]} {
            set k [expr {$what eq "EVAL" ? "f" : "fd"}]
            if {[dict exists $got $i $k]} { error "gravik: Verilog case $i $what printed twice" }
            dict set got $i $k [expr {$v in {0 1} ? $v : "undecided"}]
        } elseif {$line eq "DONE"} {
            set done 1
        } elseif {[regexp {\$finish called} $line]} {
            continue
        } else {
            error "gravik: unread line from the Verilog simulation: '$line'"
        }
    }
    if {!$done} { error "gravik: the Verilog simulation did not finish" }
    set rows {}
    for {set i 0} {$i < 16} {incr i} {
        foreach k {f fd} {
            if {![dict exists $got $i $k]} { error "gravik: Verilog case $i: no $k sample" }
        }
        lappend rows [dict get $got $i]
    }
    return $rows
}

# ---------------------------------------------------------------- gate

# Compare corner results (list of reduce dicts) and Verilog rows. Returns
# {ok failures} where failures is a list of text lines.
proc ::gravik::function::compare {corners vrows} {
    set fails {}
    if {[llength $vrows] != 16} { lappend fails "Verilog: [llength $vrows] cases, expected 16" }
    foreach cr $corners {
        if {[llength [dict get $cr rows]] != 16} {
            lappend fails "[dict get $cr corner]: [llength [dict get $cr rows]] cases, expected 16"
        }
    }
    set i 0
    foreach case [cases] {
        set exp [expected $case]
        set what "case $i (Ct A B C = [join $case {}])"
        foreach cr $corners {
            set r [lindex [dict get $cr rows] $i]
            if {$r eq ""} continue
            set cn [dict get $cr corner]
            if {[dict get $r f] ne $exp} {
                lappend fails "$what: ngspice $cn F=[dict get $r f] ([format %.3f [dict get $r fv]] V), expected $exp"
            }
            if {[dict get $r fd] ne 0} {
                lappend fails "$what: ngspice $cn F with Dis high=[dict get $r fd] ([format %.3f [dict get $r fdv]] V), expected 0"
            }
        }
        set v [lindex $vrows $i]
        if {$v ne ""} {
            if {[dict get $v f] ne $exp} {
                lappend fails "$what: Verilog F=[dict get $v f], expected $exp"
            }
            if {[dict get $v fd] ne 0} {
                lappend fails "$what: Verilog F with Dis high=[dict get $v fd], expected 0"
            }
        }
        incr i
    }
    return [list [expr {[llength $fails] == 0}] $fails]
}

# The gate. netlists: dict rc -> extracted netlist (the RC styles of the
# liberty corners); vmodel: the Verilog model. Returns a dict
# {ok failures corners verilog table victims}.
proc ::gravik::function::gate {netlists vmodel rundir} {
    set items {}
    foreach cn [dict keys [::gravik::cfg liberty corners]] {
        set rc [dict get [corner $cn] rc]
        if {![dict exists $netlists $rc]} { error "gravik: no netlist for RC style $rc (corner $cn)" }
        lappend items [list [dict get $netlists $rc] $cn]
    }
    set corners [run_corners $items $rundir]
    set vrows [verilog $vmodel [file join $rundir verilog]]
    lassign [compare $corners $vrows] ok fails
    return [dict create ok $ok failures $fails corners $corners verilog $vrows \
        table [format_table $corners $vrows] victims [format_victims $corners]]
}

proc ::gravik::function::format_table {corners vrows} {
    set head [format "%-4s %2s %1s %1s %1s %3s" case Ct A B C exp]
    foreach cr $corners { append head [format " | %-22s" "[dict get $cr corner] F (V)"] }
    append head " | Verilog | Dis-high F (ngspice..., Verilog)"
    set out "$head\n"
    set i 0
    foreach case [cases] {
        lassign $case ct a b c
        set line [format "%-4d %2d %1d %1d %1d %3d" $i $ct $a $b $c [expected $case]]
        set dl {}
        foreach cr $corners {
            set r [lindex [dict get $cr rows] $i]
            append line [format " | %-9s %-12s" [dict get $r f] "([format %.4f [dict get $r fv]])"]
            lappend dl "[dict get $r fd]([format %.3f [dict get $r fdv]])"
        }
        set v [lindex $vrows $i]
        append line [format " | %-7s" [expr {$v eq "" ? "-" : [dict get $v f]}]]
        lappend dl [expr {$v eq "" ? "-" : [dict get $v fd]}]
        append line " | [join $dl { }]"
        append out "$line\n"
        incr i
    }
    return $out
}

# Victim levels of the three worst sets (and the rows they come from).
proc ::gravik::function::victim_sets {} {
    return [list {A B C} {A B} {Ct}]
}
# Row of the case whose high pins are $set (an unordered pin list).
proc ::gravik::function::row_of_set {cr set} {
    foreach r [dict get $cr rows] {
        set hp [high_pins [list [dict get $r Ct] [dict get $r A] [dict get $r B] [dict get $r C]]]
        if {[lsort $hp] eq [lsort $set]} { return $r }
    }
    error "gravik: no case with exactly {$set} high"
}

proc ::gravik::function::format_victims {corners} {
    set out [format "%-13s %-6s %9s %10s %10s %11s %11s\n" corner set \
        Vi_pre/mV Vi_peak/mV t_peak/ps Vi_settl/mV t_FI/ps]
    foreach cr $corners {
        foreach s [victim_sets] {
            set r [row_of_set $cr $s]
            set tfi [dict get $r tfi]
            append out [format "%-13s %-6s %9.1f %10.1f %10.1f %11.1f %11s\n" \
                [dict get $cr corner] [join $s {}] [expr {[dict get $r vpre]*1e3}] \
                [expr {[dict get $r vpk]*1e3}] [expr {[dict get $r tpk]*1e3}] \
                [expr {[dict get $r vset]*1e3}] \
                [expr {$tfi eq "" ? "-" : [format %.1f [expr {$tfi*1e3}]]}]]
        }
    }
    append out "(times from the start of the inputs' PWL edge; t_FI: FI falls through VDD/2)\n"
    return $out
}

# ---------------------------------------------------------------- victim

# Victim levels of one corner for the margin step: dict keyed by the sorted
# pin set (e.g. "A B C") -> {vpre vpk tpk vset tfi}, for every set of pins.
proc ::gravik::function::victims {cr} {
    set out [dict create]
    foreach r [dict get $cr rows] {
        set hp [lsort [high_pins [list [dict get $r Ct] [dict get $r A] [dict get $r B] [dict get $r C]]]]
        dict set out $hp [dict filter $r key vpre vpk tpk vset tfi]
    }
    return $out
}

# The margin step's comparisons for one corner. victim: [victims $cr];
# formula: a dict from ::gravik::margin::formula (vk vk1 set_k set_k1);
# weights: pin -> weight with k; vtrip in V. Returns {ok lines}.
#  * every set of weight k peaks before FI switches (tpk < tfi);
#  * the transient peak of formula's set_k (set_k1) is within
#    margin formula_vs_transient_mv of vk (vk1);
#  * every set of weight k settles at least margin settled_beyond_trip_mv
#    above vtrip, every set of weight k-1 at least that far below.
proc ::gravik::function::victim_check {victim formula weights vtrip} {
    set tol [expr {[::gravik::cfg margin formula_vs_transient_mv] / 1000.0}]
    set beyond [expr {[::gravik::cfg margin settled_beyond_trip_mv] / 1000.0}]
    set k [dict get $weights k]
    set w [dict remove $weights k]
    set ok 1
    set lines {}
    foreach {fk sk} {vk set_k vk1 set_k1} {
        set s [lsort [dict get $formula $sk]]
        if {![dict exists $victim $s]} { error "gravik: no transient for the pin set {$s}" }
        set pk [dict get $victim $s vpk]
        set d [expr {$pk - [dict get $formula $fk]}]
        set pass [expr {abs($d) <= $tol}]
        if {!$pass} { set ok 0 }
        lappend lines [format "%s {%s}: formula %.4f V, transient peak %.4f V, diff %+.1f mV (limit %.1f) %s" \
            $fk $s [dict get $formula $fk] $pk [expr {$d*1e3}] [expr {$tol*1e3}] [expr {$pass ? "ok" : "FAIL"}]]
    }
    # the peak of a weight-k set is taken before the threshold inverter
    # switches: FI must fall through VDD/2 after the peak
    foreach s [::gravik::margin::sets_of_weight $w $k] {
        set s [lsort $s]
        if {![dict exists $victim $s]} { error "gravik: no transient for the pin set {$s}" }
        set tpk [dict get $victim $s tpk]
        set tfi [dict get $victim $s tfi]
        set pass [expr {$tfi ne "" && $tpk < $tfi}]
        if {!$pass} { set ok 0 }
        lappend lines [format "peak {%s} (weight %d) at %s ns, FI switched at %s ns %s" $s $k \
            [format %.3f $tpk] [expr {$tfi eq "" ? "never" : [format %.3f $tfi]}] [expr {$pass ? "ok" : "FAIL"}]]
    }
    foreach want [list $k [expr {$k - 1}]] {
        foreach s [::gravik::margin::sets_of_weight $w $want] {
            set s [lsort $s]
            if {![dict exists $victim $s]} { error "gravik: no transient for the pin set {$s}" }
            set v [dict get $victim $s vset]
            if {$want == $k} {
                set d [expr {$v - $vtrip}]
            } else {
                set d [expr {$vtrip - $v}]
            }
            set pass [expr {$d >= $beyond}]
            if {!$pass} { set ok 0 }
            lappend lines [format "settled {%s} (weight %d): %.4f V, %.1f mV %s the trip %.4f V (need %.1f) %s" \
                $s $want $v [expr {$d*1e3}] [expr {$want == $k ? "above" : "below"}] $vtrip \
                [expr {$beyond*1e3}] [expr {$pass ? "ok" : "FAIL"}]]
        }
    }
    return [list $ok $lines]
}
