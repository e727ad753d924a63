# Function gate (gate 5) and the transient victim check. Every step reads
# the cell's description (gravik/cells.tcl): its inputs, output, function,
# protocol, case pins and, for a crosstalk cell, its victim and threshold
# nets and weights.
#
# ::gravik::function::run cell netlist corner rundir
#   one ngspice transient on an extracted netlist (with parasitics) that
#   takes the cell through one cycle per case (every combination of the
#   case pins) and returns the output per case as 0 / 1 / undecided with
#   its voltage, plus, for a crosstalk cell, the victim levels (before the
#   inputs rise, peak, settled) of every case.
# ::gravik::function::verilog cell vmodel rundir
#   the same vectors through the Verilog model with iverilog (-gspecify);
#   the output sampled at the same times.
# ::gravik::function::gate cell netlists vmodel rundir
#   both liberty corners (two ngspice runs, one thread each, at most two at
#   once) and the Verilog model; passes only when ngspice at both corners,
#   the Verilog model and the description's function agree on every case,
#   at the evaluation sample and at the rest-state sample.
# ::gravik::function::victim_check victim formula weights vtrip
#   the comparisons of the margin step: transient peak vs the formula's
#   V(k) / V(k-1) within margin formula_vs_transient_mv, settled level at
#   least margin settled_beyond_trip_mv beyond the trip.
#
# Bench (written into every deck's header):
#  * DUT: the extracted subcircuit, for a crosstalk cell with its victim
#    and threshold-output nets appended as ports
#    (::gravik::margin::probe_netlist); power and nwell supply pins at vdd,
#    ground and pwell at 0;
#  * every input is driven by its own inverter (nfet_01v8 W=0.74 /
#    pfet_01v8 W=1.12, L=0.15, the sizes of the AND3-OR3's output
#    inverter) from an ideal PWL with 0-100 % edges of edge_ns; the inputs
#    of a case rise all together (not staggered);
#  * the output is loaded with load_ff to ground;
#  * cycle i starts at i*period_ns; times below are from its start:
#      0            rest state: the protocol pin (if any) high, every other
#                   input low (from the cycle before; at t=0 from the start)
#      t_dis_fall   the protocol pin falls
#      t_in         the case's inputs rise (PWL edge start)
#      t_sample     output sampled (evaluation), victim settled level
#      t_dis_rise   the protocol pin rises (reset)
#      t_in_fall    the inputs fall
#      t_dis_sample output sampled again in the rest state (must equal the
#                   function there)
#  * victim before the inputs rise: its level at t_in; victim peak: the
#    maximum from t_in to t_in + peak_win_ns, with its time; for cases where
#    the output rises the time the threshold output falls through VDD/2 is
#    measured too; victim_check requires the peak of every weight-k set to
#    come before it ('before the threshold inverter switches'); in sets of
#    higher weight the threshold inverter switches while the inputs still
#    rise and the victim goes on rising, which is expected;
#  * the output is 0 below low_frac*VDD, 1 above high_frac*VDD, anything
#    between is 'undecided', which never passes.
namespace eval ::gravik::function {
    namespace export run verilog gate victim_check format_table format_victims
    # Decision thresholds on the output as fractions of VDD (the
    # specification's function.low_pct and function.high_pct).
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

# The cell's single output (a cell with several outputs is not read yet).
proc ::gravik::function::output {cell} {
    set o [::gravik::cells::outputs $cell]
    if {[llength $o] != 1} { error "gravik: the function gate reads one output; $cell has {$o}" }
    return [lindex $o 0]
}
# The cases in order: index = the case pins' levels read as a binary
# number, the first case pin the highest bit; each case a list of levels
# in the order of case_pins.
proc ::gravik::function::cases {cell} {
    set pins [::gravik::cells::get $cell case_pins]
    set n [llength $pins]
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set c {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend c [expr {($i >> $b) & 1}] }
        lappend out $c
    }
    return $out
}
# Pins high in a case.
proc ::gravik::function::high_pins {cell case} {
    set out {}
    foreach p [::gravik::cells::get $cell case_pins] v $case { if {$v} { lappend out $p } }
    return $out
}
# Input levels of a case during evaluation (the protocol pin low).
proc ::gravik::function::levels {cell case} {
    set l [::gravik::cells::rest_state $cell]
    set pp [::gravik::cells::protocol_pin $cell]
    if {$pp ne ""} { dict set l $pp 0 }
    foreach p [::gravik::cells::get $cell case_pins] v $case { dict set l $p $v }
    return $l
}
# Expected output of a case during evaluation, and in the rest state.
proc ::gravik::function::expected {cell case} {
    return [::gravik::cells::logic $cell [output $cell] [levels $cell $case]]
}
proc ::gravik::function::expected_rest {cell} {
    return [::gravik::cells::logic $cell [output $cell] [::gravik::cells::rest_state $cell]]
}
# Output voltage -> 0, 1 or "undecided".
proc ::gravik::function::classify {v vdd} {
    variable low_frac; variable high_frac
    if {![string is double -strict $v]} { error "gravik: output value '$v' is not a number" }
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
# inverter inverts, so the source is the complement). The protocol pin
# falls at t_dis_fall and rises at t_dis_rise of every cycle; a case pin
# rises at t_in and falls at t_in_fall of the cycles whose case has it high.
proc ::gravik::function::pin_pwl {cell p vdd} {
    variable edge_ns
    set pts {}
    set lvl [dict get [::gravik::cells::rest_state $cell] $p]
    set pp [::gravik::cells::protocol_pin $cell]
    lappend pts 0 $lvl
    set i 0
    foreach case [cases $cell] {
        if {$p eq $pp} {
            set ev [list [at $i t_dis_fall] 0 [at $i t_dis_rise] 1]
        } elseif {$p in [high_pins $cell $case]} {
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

# Internal nets the bench probes: a crosstalk cell's victim and threshold
# output ({} for other cells).
proc ::gravik::function::probed {cell} {
    if {![::gravik::cells::has $cell internal]} { return {} }
    return [list [::gravik::cells::get $cell internal victim] [::gravik::cells::get $cell internal threshold]]
}

# The deck of one corner. Returns {deck info}; info is a dict of what the
# reduction needs.
proc ::gravik::function::deck {cell netlist corner_name rundir} {
    variable load_ff; variable edge_ns; variable period_ns
    variable peak_win_ns; variable max_step_ps
    variable drv_wn; variable drv_wp; variable drv_l
    variable low_frac; variable high_frac
    set c [corner $corner_name]
    set vdd [dict get $c vdd]
    if {![file exists $netlist]} { error "gravik: no netlist $netlist" }
    set out [output $cell]
    set o [string tolower $out]
    set ports [::gravik::sim::subckt_ports $netlist $cell]
    set want [::gravik::cells::ports $cell]
    if {$ports ne $want} {
        error "gravik: $netlist: .subckt $cell ports {$ports}, expected {$want}"
    }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set extra [probed $cell]
    set probe [::gravik::margin::probe_netlist $netlist $cell $extra \
        [file join $rundir probe_$corner_name.spice]]
    set conn [::gravik::cells::bench_nodes $cell $ports 0]
    set ins [::gravik::cells::inputs $cell]
    set n [llength [cases $cell]]
    set L {}
    lappend L "* gravik function gate: $cell corner $corner_name" \
        "* netlist: [file normalize $netlist]" \
        "* bench: inputs [join $ins { }] each driven by an inverter (nfet_01v8 W=$drv_wn," \
        "* pfet_01v8 W=$drv_wp, L=$drv_l) from a PWL with ${edge_ns} ns edges; inputs of a" \
        "* case rise together; $out loaded with $load_ff fF; $n cycles of $period_ns ns" \
        [::gravik::sim::model_line [dict get $c process]] \
        ".include $probe" \
        ".temp [dict get $c temp]" \
        ".option tnom=27 method=gear" \
        "Vvpwr vpwr 0 [fmt $vdd]" \
        "Vvdrv vdrv 0 [fmt $vdd]"
    foreach p $ins {
        set pn [string tolower $p]
        lappend L "V${pn}_in ${pn}_in 0 [pin_pwl $cell $p $vdd]" \
            "Xdrvn_$pn $pn ${pn}_in 0 0 sky130_fd_pr__nfet_01v8 w=$drv_wn l=$drv_l" \
            "Xdrvp_$pn $pn ${pn}_in vdrv vdrv sky130_fd_pr__pfet_01v8 w=$drv_wp l=$drv_l"
    }
    lappend L "Xdut [join [concat $conn [lmap x $extra {string tolower $x}]] { }] ${cell}_probe"
    # output load
    lappend L "Cload $o 0 [fmt ${load_ff}e-15]"
    set stop [expr {$n * $period_ns}]
    lappend L ".tran 1p [fmt ${stop}e-9] 0 [fmt ${max_step_ps}e-12]"
    set half [fmt [expr {$vdd / 2.0}]]
    set i 0
    foreach case [cases $cell] {
        set ts [fmt [at $i t_sample]e-9]
        set ti [fmt [at $i t_in]e-9]
        lappend L \
            ".meas tran c${i}_f find v($o) at=$ts" \
            ".meas tran c${i}_fd find v($o) at=[fmt [at $i t_dis_sample]e-9]"
        if {[llength $extra]} {
            lassign [lmap x $extra {string tolower $x}] vi fi
            lappend L \
                ".meas tran c${i}_vpre find v($vi) at=$ti" \
                ".meas tran c${i}_vpk max v($vi) from=$ti to=[fmt [expr {[at $i t_in] + $peak_win_ns}]e-9]" \
                ".meas tran c${i}_vset find v($vi) at=$ts"
            if {[expected $cell $case]} {
                lappend L ".meas tran c${i}_tfi when v($fi)=$half fall=1 td=$ti"
            }
        }
        incr i
    }
    lappend L ".control" "set num_threads=1" ".endc" ".end" ""
    set info [dict create cell $cell corner $corner_name vdd $vdd netlist [file normalize $netlist] \
        name fn_$corner_name dir $rundir victim [llength $extra]]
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
#   corner vdd rows: list of dicts {case levels exp exp_rest f fv fd fdv
#   and, for a crosstalk cell, vpre vpk tpk vset tfi}  (voltages in V,
#   times in ns from the case's t_in; tfi is "" where the output is not
#   expected to rise); levels: dict case pin -> level
proc ::gravik::function::reduce {info res} {
    set cell [dict get $info cell]
    set vdd [dict get $info vdd]
    set victim [dict get $info victim]
    if {$victim} { set pk [peak_times [file join [dict get $info dir] [dict get $info name].log]] }
    set rows {}
    set i 0
    set rest [expected_rest $cell]
    foreach case [cases $cell] {
        set r [dict create case $i exp [expected $cell $case] exp_rest $rest]
        foreach p [::gravik::cells::get $cell case_pins] v $case { dict set r $p $v; dict set r levels $p $v }
        set fv [dict get $res c${i}_f]
        set fdv [dict get $res c${i}_fd]
        dict set r fv $fv
        dict set r f [classify $fv $vdd]
        dict set r fdv $fdv
        dict set r fd [classify $fdv $vdd]
        if {$victim} {
            set ti [at $i t_in]
            dict set r vpre [dict get $res c${i}_vpre]
            dict set r vpk [dict get $res c${i}_vpk]
            if {![dict exists $pk c${i}_vpk]} { error "gravik: no time for the victim peak of case $i" }
            dict set r tpk [expr {[dict get $pk c${i}_vpk] * 1e9 - $ti}]
            dict set r vset [dict get $res c${i}_vset]
            if {[dict exists $res c${i}_tfi]} {
                dict set r tfi [expr {[dict get $res c${i}_tfi] * 1e9 - $ti}]
            } else {
                dict set r tfi ""
            }
        }
        lappend rows $r
        incr i
    }
    return [dict create corner [dict get $info corner] vdd $vdd rows $rows]
}

# One corner: run the transient and return the reduced dict (see reduce).
proc ::gravik::function::run {cell netlist corner rundir} {
    lassign [deck $cell $netlist $corner $rundir] d info
    set res [::gravik::sim::run [dict get $info dir] [dict get $info name] $d]
    return [reduce $info $res]
}

# Several corners at once: items is a list of {netlist corner}; at most two
# ngspice runs at a time, each with one thread. Returns a list of dicts.
proc ::gravik::function::run_corners {cell items rundir} {
    set decks {}; set infos {}
    foreach it $items {
        lassign $it nl cn
        lassign [deck $cell $nl $cn $rundir] d info
        lappend decks [list [dict get $info dir] [dict get $info name] $d]
        lappend infos $info
    }
    set results [::gravik::sim::run_many $decks 2]
    set out {}
    foreach info $infos res $results { lappend out [reduce $info $res] }
    return $out
}

# ---------------------------------------------------------------- Verilog

# Testbench text for the model of $cell: the same cycles; inputs change at
# the middle of their PWL edges; the output printed at t_sample and
# t_dis_sample.
proc ::gravik::function::testbench {cell} {
    variable edge_ns; variable period_ns
    set out [output $cell]
    set pp [::gravik::cells::protocol_pin $cell]
    set rest [::gravik::cells::rest_state $cell]
    set L {}
    lappend L "// gravik function gate testbench (written by gravik/function.tcl)" \
        "`timescale 1ns/1ps" "module gravik_function_tb;" \
        "  reg [join [lmap p [::gravik::cells::inputs $cell] {format "%s = %d" $p [dict get $rest $p]}] {, }];" \
        "  wire $out;" \
        "  $cell dut ([join [lmap p [::gravik::cells::signals $cell] {format ".%s(%s)" $p $p}] {, }]);" \
        "  initial begin"
    # events: {time statement}
    set ev {}
    set h [expr {$edge_ns / 2.0}]
    set i 0
    foreach case [cases $cell] {
        if {$pp ne ""} { lappend ev [list [expr {[at $i t_dis_fall] + $h}] "$pp = 0;"] }
        set hp [high_pins $cell $case]
        if {[llength $hp]} {
            set s ""; foreach p $hp { append s "$p = 1; " }
            lappend ev [list [expr {[at $i t_in] + $h}] [string trim $s]]
            set s ""; foreach p $hp { append s "$p = 0; " }
            lappend ev [list [expr {[at $i t_in_fall] + $h}] [string trim $s]]
        }
        lappend ev [list [at $i t_sample] "\$display(\"CASE $i EVAL %b\", $out);"]
        if {$pp ne ""} { lappend ev [list [expr {[at $i t_dis_rise] + $h}] "$pp = 1;"] }
        lappend ev [list [at $i t_dis_sample] "\$display(\"CASE $i DIS %b\", $out);"]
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

# Simulate the Verilog model. Returns a list of dicts {f fd}, one per case,
# with values 0, 1 or "undecided" (x or z). Any tool failure is an error.
proc ::gravik::function::verilog {cell vmodel rundir} {
    ::gravik::util::need_tool iverilog
    ::gravik::util::need_tool vvp
    if {![file exists $vmodel]} { error "gravik: no Verilog model $vmodel" }
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set tb [::gravik::util::writefile [file join $rundir function_tb.v] [testbench $cell]]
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
    for {set i 0} {$i < [llength [cases $cell]]} {incr i} {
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
proc ::gravik::function::compare {cell corners vrows} {
    set fails {}
    set cs [cases $cell]
    set n [llength $cs]
    set out [output $cell]
    set pins [::gravik::cells::get $cell case_pins]
    set rest [expected_rest $cell]
    set restname [expr {[::gravik::cells::protocol_pin $cell] ne "" ? "with [::gravik::cells::protocol_pin $cell] high" : "at rest"}]
    if {[llength $vrows] != $n} { lappend fails "Verilog: [llength $vrows] cases, expected $n" }
    foreach cr $corners {
        if {[llength [dict get $cr rows]] != $n} {
            lappend fails "[dict get $cr corner]: [llength [dict get $cr rows]] cases, expected $n"
        }
    }
    set i 0
    foreach case $cs {
        set exp [expected $cell $case]
        set what "case $i ([join $pins { }] = [join $case {}])"
        foreach cr $corners {
            set r [lindex [dict get $cr rows] $i]
            if {$r eq ""} continue
            set cn [dict get $cr corner]
            if {[dict get $r f] ne $exp} {
                lappend fails "$what: ngspice $cn $out=[dict get $r f] ([format %.3f [dict get $r fv]] V), expected $exp"
            }
            if {[dict get $r fd] ne $rest} {
                lappend fails "$what: ngspice $cn $out $restname=[dict get $r fd] ([format %.3f [dict get $r fdv]] V), expected $rest"
            }
        }
        set v [lindex $vrows $i]
        if {$v ne ""} {
            if {[dict get $v f] ne $exp} {
                lappend fails "$what: Verilog $out=[dict get $v f], expected $exp"
            }
            if {[dict get $v fd] ne $rest} {
                lappend fails "$what: Verilog $out $restname=[dict get $v fd], expected $rest"
            }
        }
        incr i
    }
    return [list [expr {[llength $fails] == 0}] $fails]
}

# The gate. netlists: dict rc -> extracted netlist (the RC styles of the
# liberty corners); vmodel: the Verilog model. Returns a dict
# {ok failures corners verilog table victims}.
proc ::gravik::function::gate {cell netlists vmodel rundir} {
    set items {}
    foreach cn [dict keys [::gravik::cfg liberty corners]] {
        set rc [dict get [corner $cn] rc]
        if {![dict exists $netlists $rc]} { error "gravik: no netlist for RC style $rc (corner $cn)" }
        lappend items [list [dict get $netlists $rc] $cn]
    }
    set corners [run_corners $cell $items $rundir]
    set vrows [verilog $cell $vmodel [file join $rundir verilog]]
    lassign [compare $cell $corners $vrows] ok fails
    set victims [expr {[llength [probed $cell]] ? [format_victims $cell $corners] : ""}]
    return [dict create ok $ok failures $fails corners $corners verilog $vrows \
        table [format_table $cell $corners $vrows] victims $victims]
}

proc ::gravik::function::format_table {cell corners vrows} {
    set pins [::gravik::cells::get $cell case_pins]
    set out [output $cell]
    set head [format "%-4s %s %3s" case [join [lmap p $pins {format %2s $p}] { }] exp]
    foreach cr $corners { append head [format " | %-22s" "[dict get $cr corner] $out (V)"] }
    append head " | Verilog | rest-state $out (ngspice..., Verilog)"
    set text "$head\n"
    set i 0
    foreach case [cases $cell] {
        set line [format "%-4d %s %3d" $i [join [lmap v $case {format %2d $v}] { }] [expected $cell $case]]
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
        append text "$line\n"
        incr i
    }
    return $text
}

# The victim levels printed: every pin set of weight k and k-1.
proc ::gravik::function::victim_sets {cell} {
    set w [::gravik::cells::get $cell weights]
    set k [::gravik::cells::get $cell k]
    return [concat [::gravik::margin::sets_of_weight $w $k] [::gravik::margin::sets_of_weight $w [expr {$k - 1}]]]
}
# Row of the case whose high pins are $set (an unordered pin list).
proc ::gravik::function::row_of_set {cell cr set} {
    foreach r [dict get $cr rows] {
        set hp [lmap p [::gravik::cells::get $cell case_pins] { if {[dict get $r $p]} { set p } else continue }]
        if {[lsort $hp] eq [lsort $set]} { return $r }
    }
    error "gravik: no case with exactly {$set} high"
}

proc ::gravik::function::format_victims {cell corners} {
    set out [format "%-13s %-6s %9s %10s %10s %11s %11s\n" corner set \
        Vi_pre/mV Vi_peak/mV t_peak/ps Vi_settl/mV t_FI/ps]
    foreach cr $corners {
        foreach s [victim_sets $cell] {
            set r [row_of_set $cell $cr $s]
            set tfi [dict get $r tfi]
            append out [format "%-13s %-6s %9.1f %10.1f %10.1f %11.1f %11s\n" \
                [dict get $cr corner] [join $s {}] [expr {[dict get $r vpre]*1e3}] \
                [expr {[dict get $r vpk]*1e3}] [expr {[dict get $r tpk]*1e3}] \
                [expr {[dict get $r vset]*1e3}] \
                [expr {$tfi eq "" ? "-" : [format %.1f [expr {$tfi*1e3}]]}]]
        }
    }
    append out "(victim and threshold-output nets as the cell description names them; times from the start of the inputs' PWL edge; t_FI: the threshold output falls through VDD/2)\n"
    return $out
}

# ---------------------------------------------------------------- victim

# Victim levels of one corner for the margin step: dict keyed by the sorted
# pin set (e.g. "A B C") -> {vpre vpk tpk vset tfi}, for every set of pins.
proc ::gravik::function::victims {cell cr} {
    set out [dict create]
    foreach r [dict get $cr rows] {
        set hp [lsort [lmap p [::gravik::cells::get $cell case_pins] { if {[dict get $r $p]} { set p } else continue }]]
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
