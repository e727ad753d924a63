# Liberty characterization of the library's cells (gate 6, Liberty part),
# from each cell's description (gravik/cells.tcl): its inputs, output,
# function, supply pins and arcs with the stimulus each arc needs.
#
# ::gravik::liberty::generate cell corner netlist out ?area?
#   simulates the extracted netlist (ngspice, one deck per corner, one
#   thread) and writes an NLDM Liberty file.
# ::gravik::liberty::parse / flatten / compare
#   read Liberty text into a tree and compare two files figure by figure.
# ::gravik::liberty::check_regen, sta_check, resim, verilog_model
#   the checks that tests/cells/liberty*.test, sta*.test and verilog*.test run.
#
# Measurement conventions (also written into each .lib header):
#  * slews are measured between slew_lower_pct and slew_upper_pct of VDD, the
#    delay between the delay_pct crossings of input and output (negative
#    when a skewed cell's output crosses first: the low-trip inverter on a
#    slow rising input; an output that crosses before the input's edge
#    begins is an error);
#  * an input ramp is linear, its 0-100 % time is slew / (upper-lower);
#  * the stimulus of an arc (the description's `stimulus`):
#    - evaluate (a cell with the discharge protocol): the protocol pin
#      falls, the side inputs of the `when` state rise, then the related pin
#      rises; the protocol pin rises again (reset) and the inputs fall;
#    - reset: from the state with the arc's `state` inputs high, the
#      protocol pin rises (the victim at its highest, the slowest
#      discharge); the arc has no `when` and the table is the worst case
#      over the states;
#    - static: the `when` inputs held from the start, the related pin
#      rises (or, for its fall edge, starts high and falls), and returns
#      after the energy window;
#  * internal energy of an arc = supply energy in the window minus the static
#    (leakage) power of the state before / after the related input's 50 %
#    crossing, minus C_load*VDD^2 for an output rise (that energy is the
#    switching energy the analysis tool adds); units pJ (1 V x 1 pF);
#  * pin capacitance = charge the input source delivers during its edge / VDD:
#    rise_capacitance from the rising edges of the pin, fall_capacitance
#    from its falling edges (evaluate arcs: the inputs falling at the reset
#    while the protocol pin holds the victim; the protocol pin: its fall
#    before the reset arc); capacitance = the larger; the greatest over
#    every simulation of that edge;
#  * leakage_power per state (the discharge protocol: the protocol pin high
#    with every input low, and every set of the other inputs risen with it
#    low; otherwise every set of the inputs), average power of the power
#    supply pin in a window after the state settled; cell_leakage_power =
#    the mean over the states.
namespace eval ::gravik::liberty {
    namespace export *
    # Stimulus timeline (ns) and the slew of the non-related inputs (ns,
    # lower-upper). These are stimulus choices, not limits.
    variable side_slew_ns 0.1
    variable t_dis_fall 0.2
    variable t_side 0.6
    variable t_rel 1.6
    variable t_win_end 4.6
    variable t_reset 5.0
    variable t_in_fall 5.6
    variable t_dis_rel 2.6
    variable t_dis_win_end 5.6
    variable t_dis_in_fall 6.0
    variable t_stop 7.0
    # a static arc's related pin returns here (after the energy window), so
    # that a weak output edge settles before the end sample
    variable t_static_return 4.8
    variable t_static 0.2
    variable leak_from 5.5
    variable leak_to 6.9
    variable max_step_ps 2
    # table point of the Verilog model's specify delays (ns, pF)
    variable verilog_point {0.1 0.005}
}

# ---------------------------------------------------------------- helpers

proc ::gravik::liberty::corner {name} {
    set c [::gravik::cfg liberty corners $name]
    foreach k {process temp vdd rc} {
        if {![dict exists $c $k]} { error "gravik: corner $name has no $k" }
    }
    return $c
}
proc ::gravik::liberty::corners {} {
    return [dict keys [::gravik::cfg liberty corners]]
}
# The cell's one output (a cell with several outputs is not characterized yet).
proc ::gravik::liberty::output {cell} {
    set o [::gravik::cells::outputs $cell]
    if {[llength $o] != 1} { error "gravik: Liberty characterization reads one output; $cell has {$o}" }
    return [lindex $o 0]
}
# Extracted netlist of the cell for an RC style (made by the extract step).
proc ::gravik::liberty::netlist_path {rc cell} {
    return [file join $::gravik::root build extract $cell $rc $cell.spice]
}
# Build the cell from its Magic script (default the lab's reference) and
# extract it at the RC styles of the Liberty corners into $dir: the cell's
# current layout, not whatever an earlier run left in build/extract.
# Returns a dict corner -> netlist path.
proc ::gravik::liberty::fresh_netlists {dir cell {script {}}} {
    if {$script eq ""} { set script [::gravik::cells::path $cell script] }
    set cdir [file join $dir cell]
    ::gravik::template::build $script $cell $cdir
    set gds [file join $cdir $cell.gds]
    set byrc [dict create]
    set out [dict create]
    foreach cn [corners] {
        set rc [dict get [corner $cn] rc]
        if {![dict exists $byrc $rc]} {
            dict set byrc $rc [::gravik::extract::rc_netlist $gds $cell $rc $dir]
        }
        dict set out $cn [dict get $byrc $rc]
    }
    return $out
}
# Cell area in um2: the SIZE of the cell's LEF (views/lef), the only source.
proc ::gravik::liberty::cell_area {cell} {
    return [lef_area [lef_path $cell] $cell]
}
proc ::gravik::liberty::lib_path {corner cell} {
    return [file join $::gravik::root views lib ${cell}__$corner.lib]
}
proc ::gravik::liberty::lef_path {cell} {
    return [file join $::gravik::root views lef $cell.lef]
}
# Cell area (um2) from the SIZE of the cell's LEF macro.
proc ::gravik::liberty::lef_area {lef cell} {
    if {![file exists $lef]} { error "gravik: no LEF $lef for the cell area" }
    set t [::gravik::util::readfile $lef]
    if {![regexp "MACRO\\s+$cell\\M(.*?)END\\s+$cell\\M" $t -> body]} {
        error "gravik: LEF $lef has no MACRO $cell"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h]} {
        error "gravik: LEF macro $cell has no SIZE"
    }
    return [expr {$w * $h}]
}
proc ::gravik::liberty::fmt {x} { return [format %.6g $x] }
proc ::gravik::liberty::ramp_ns {slew_ns} {
    set lo [::gravik::cfg liberty slew_lower_pct]
    set hi [::gravik::cfg liberty slew_upper_pct]
    return [expr {$slew_ns / (($hi - $lo) / 100.0)}]
}
# A Liberty `when` of the form "X&!Y&Z" as a dict pin -> level.
proc ::gravik::liberty::when_levels {when} {
    set out [dict create]
    if {$when eq ""} { return $out }
    foreach t [split $when &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $t -> neg p]} { error "gravik: when '$when': term '$t' is not read" }
        dict set out $p [expr {$neg eq "" ? 1 : 0}]
    }
    return $out
}
# The arc's output edge for a related edge: positive_unate keeps it,
# negative_unate inverts it.
proc ::gravik::liberty::out_edge {arc rel_edge} {
    switch -- [dict get $arc sense] {
        positive_unate { return $rel_edge }
        negative_unate { return [expr {$rel_edge eq "rise" ? "fall" : "rise"}] }
    }
    error "gravik: arc sense '[dict get $arc sense]' is not read"
}

# ---------------------------------------------------------------- deck

# One instance of the cell with its own sources. $init: dict input -> level
# at t=0; $edges: dict pin -> list of {t_start_ns ramp_ns to_level(0/1)}
# in time order; $sub: the subcircuit instantiated (default the cell; a
# circuit with the cell's ports, e.g. a kit equivalent).
proc ::gravik::liberty::instance {cell k ports vdd load_pf init edges {sub ""}} {
    if {$sub eq ""} { set sub $cell }
    set lines {}
    set out [output $cell]
    set map [dict create $out f$k]
    foreach p $ports {
        switch -- [::gravik::cells::supply_node $cell $p] {
            vdd { dict set map $p vp$k }
            0 { dict set map $p 0 }
        }
    }
    foreach p [::gravik::cells::inputs $cell] {
        set n [string tolower $p]$k
        dict set map $p $n
        set lvl [dict get $init $p]
        set pwl [list 0 [fmt [expr {$lvl * $vdd}]]]
        if {[dict exists $edges $p]} {
            foreach e [dict get $edges $p] {
                lassign $e t r to
                lappend pwl [fmt ${t}e-9] [fmt [expr {$lvl * $vdd}]] \
                    [fmt [expr {($t + $r)*1e-9}]] [fmt [expr {$to * $vdd}]]
                set lvl $to
            }
        }
        lappend lines "V$n $n 0 pwl([join $pwl { }])"
    }
    lappend lines "Vdd$k vp$k 0 [fmt $vdd]"
    set conn {}
    foreach p $ports {
        if {![dict exists $map $p]} { error "gravik: unexpected port $p of $cell" }
        lappend conn [dict get $map $p]
    }
    lappend lines "X$k [join $conn { }] $sub"
    lappend lines "Cl$k f$k 0 [fmt [expr {$load_pf * 1e-12}]]"
    return [join $lines \n]
}

# The stimulus of one arc simulation: dict init edges t0 t1 (the energy
# window), tmid (the related pin's delay_pct crossing), samples {t0 t1 t2}
# levels (dict input -> level at each sample time), fallpins (pins whose
# fall charge is measured at t_fall), t_fall, rel_edge, out_edge.
proc ::gravik::liberty::stimulus {cell arc rel_edge s} {
    foreach v {side_slew_ns t_dis_fall t_side t_rel t_win_end t_reset t_in_fall
               t_dis_rel t_dis_win_end t_dis_in_fall t_stop t_static_return} { variable $v; set $v [set $v] }
    set dpct [expr {[::gravik::cfg liberty delay_pct] / 100.0}]
    set sr [ramp_ns $side_slew_ns]
    set r [ramp_ns $s]
    set rel [dict get $arc related]
    set init [::gravik::cells::rest_state $cell]
    set pp [::gravik::cells::protocol_pin $cell]
    set st [dict get $arc stimulus]
    set edges [dict create]
    switch -- $st {
        evaluate {
            if {$pp eq "" || $rel_edge ne "rise"} { error "gravik: evaluate arc of $cell needs the discharge protocol and a rising pin" }
            set side [dict keys [dict filter [when_levels [dict get $arc when]] value 1]]
            dict set edges $pp [list [list $t_dis_fall $sr 0] [list $t_reset $sr 1]]
            foreach p $side { dict set edges $p [list [list $t_side $sr 1] [list $t_in_fall $sr 0]] }
            dict set edges $rel [list [list $t_rel $r 1] [list $t_in_fall $sr 0]]
            set t0 $t_rel; set t1 $t_win_end
            set before [dict merge $init [dict create $pp 0] [when_levels [dict get $arc when]] [dict create $rel 0]]
            set after [dict merge $before [dict create $rel 1]]
            set fallpins [concat $side [list $rel]]
            set t_fall $t_in_fall; set fall_ramp $sr
        }
        reset {
            if {$rel ne $pp || $rel_edge ne "rise"} { error "gravik: reset arc of $cell must be its protocol pin rising" }
            set state [dict get $arc state]
            dict set edges $pp [list [list $t_dis_fall $sr 0] [list $t_dis_rel $r 1]]
            foreach p $state { dict set edges $p [list [list $t_side $sr 1] [list $t_dis_in_fall $sr 0]] }
            set t0 $t_dis_rel; set t1 $t_dis_win_end
            set before $init
            foreach p $state { dict set before $p 1 }
            dict set before $pp 0
            set after [dict merge $before [dict create $pp 1]]
            set fallpins [list $pp]
            set t_fall $t_dis_fall; set fall_ramp $sr
        }
        static {
            if {$pp ne ""} { error "gravik: static arc of $cell, which has a protocol pin" }
            set w [when_levels [dict get $arc when]]
            set init [dict merge $init $w]
            set from [expr {$rel_edge eq "rise" ? 0 : 1}]
            dict set init $rel $from
            dict set edges $rel [list [list $t_rel $r [expr {1 - $from}]] [list $t_static_return $sr $from]]
            set t0 $t_rel; set t1 $t_win_end
            set before $init
            set after [dict merge $init [dict create $rel [expr {1 - $from}]]]
            set fallpins {}
            set t_fall $t_static_return; set fall_ramp $sr
        }
        default { error "gravik: arc stimulus '$st'" }
    }
    return [dict create init $init edges $edges t0 $t0 t1 $t1 tmid [expr {$t0 + $r * $dpct}] \
        ramp $r before $before after $after fallpins $fallpins t_fall $t_fall fall_ramp $fall_ramp \
        rel_edge $rel_edge out_edge [out_edge $arc $rel_edge]]
}

# Build the characterization deck for a corner from a netlist. Returns
# {deck jobs} where jobs describes what each instance measures.
proc ::gravik::liberty::deck {cell corner_name netlist} {
    foreach v {side_slew_ns t_dis_fall t_side t_stop t_static leak_from leak_to max_step_ps} {
        variable $v; set $v [set $v]
    }
    set c [corner $corner_name]
    set vdd [dict get $c vdd]
    set ports [::gravik::sim::subckt_ports $netlist $cell]
    foreach p [::gravik::cells::ports $cell] {
        if {$p ni $ports} { error "gravik: $netlist: .subckt $cell lacks port $p" }
    }
    set out [output $cell]
    set idx1 [::gravik::cfg liberty index_1_ns]
    set idx2 [::gravik::cfg liberty index_2_pf]
    set dpct [expr {[::gravik::cfg liberty delay_pct] / 100.0}]
    set lo [expr {[::gravik::cfg liberty slew_lower_pct] / 100.0}]
    set hi [expr {[::gravik::cfg liberty slew_upper_pct] / 100.0}]
    set sr [ramp_ns $side_slew_ns]
    set vd [fmt [expr {$vdd * $dpct}]]
    set vl [fmt [expr {$vdd * $lo}]]
    set vh [fmt [expr {$vdd * $hi}]]
    set body {}
    set meas {}
    set jobs {}
    set k 0
    foreach arc [::gravik::cells::get $cell arcs] {
        set rel [dict get $arc related]
        if {[dict get $arc out] ne $out} { error "gravik: arc to [dict get $arc out], not the output $out" }
        foreach e [dict get $arc edges] {
            foreach s $idx1 {
                foreach l $idx2 {
                    incr k
                    set st [stimulus $cell $arc $e $s]
                    lappend body [instance $cell $k $ports $vdd $l [dict get $st init] [dict get $st edges]]
                    set n [string tolower $rel]$k
                    set oe [dict get $st out_edge]
                    set t0 [dict get $st t0]; set t1 [dict get $st t1]
                    set r [dict get $st ramp]
                    if {$oe eq "rise"} {
                        set slew "trig v(f$k) val=$vl rise=1 targ v(f$k) val=$vh rise=1"
                    } else {
                        set slew "trig v(f$k) val=$vh fall=1 targ v(f$k) val=$vl fall=1"
                    }
                    lappend meas \
                        ".meas tran m${k}_d trig v($n) val=$vd $e=1 targ v(f$k) val=$vd $oe=1" \
                        ".meas tran m${k}_tr $slew" \
                        ".meas tran m${k}_f0 find v(f$k) at=[fmt ${t0}e-9]" \
                        ".meas tran m${k}_f1 find v(f$k) at=[fmt ${t1}e-9]" \
                        ".meas tran m${k}_f2 find v(f$k) at=[fmt [expr {$t_stop - 0.05}]e-9]" \
                        ".meas tran m${k}_q integ i(vdd$k) from=[fmt ${t0}e-9] to=[fmt ${t1}e-9]" \
                        ".meas tran m${k}_ib avg i(vdd$k) from=[fmt [expr {$t0 - $t_static}]e-9] to=[fmt ${t0}e-9]" \
                        ".meas tran m${k}_ia avg i(vdd$k) from=[fmt [expr {$t1 - $t_static}]e-9] to=[fmt ${t1}e-9]" \
                        ".meas tran m${k}_qr integ i(v$n) from=[fmt ${t0}e-9] to=[fmt [expr {$t0 + $r + 0.5}]e-9]"
                    set tf [dict get $st t_fall]
                    set span [expr {[dict get $arc stimulus] eq "reset" ? 0.3 : 0.5}]
                    foreach p [dict get $st fallpins] {
                        set pn [string tolower $p]$k
                        lappend meas ".meas tran m${k}_qf_[string tolower $p] integ i(v$pn) from=[fmt ${tf}e-9] to=[fmt [expr {$tf + [dict get $st fall_ramp] + $span}]e-9]"
                    }
                    lappend jobs [dict create k $k type arc arc $arc rel $rel when [dict get $arc when] \
                        slew $s load $l tmid [dict get $st tmid] t0 $t0 t1 $t1 fallpins [dict get $st fallpins] \
                        rel_edge $e out_edge $oe before [dict get $st before] after [dict get $st after]]
                }
            }
        }
    }
    # --- leakage states
    set pp [::gravik::cells::protocol_pin $cell]
    foreach st [leak_states $cell] {
        lassign $st levels when
        incr k
        set init [::gravik::cells::rest_state $cell]
        set edges [dict create]
        if {$pp ne "" && ![dict get $levels $pp]} { dict set edges $pp [list [list $t_dis_fall $sr 0]] }
        dict for {p v} $levels {
            if {$p ne $pp && $v} { dict set edges $p [list [list $t_side $sr 1]] }
        }
        lappend body [instance $cell $k $ports $vdd 0 $init $edges]
        lappend meas ".meas tran m${k}_leak avg i(vdd$k) from=[fmt ${leak_from}e-9] to=[fmt ${leak_to}e-9]" \
            ".meas tran m${k}_f2 find v(f$k) at=[fmt ${leak_to}e-9]"
        lappend jobs [dict create k $k type leak levels $levels when $when]
    }
    set deck [join [list \
        "* gravik liberty characterization: $cell corner $corner_name" \
        "* netlist: [file normalize $netlist]" \
        [::gravik::sim::model_line [dict get $c process]] \
        ".include [file normalize $netlist]" \
        ".temp [dict get $c temp]" \
        ".option tnom=27 method=gear" \
        [join $body \n] \
        ".tran 1p [fmt ${t_stop}e-9] 0 [fmt ${max_step_ps}e-12]" \
        [join $meas \n] \
        ".control" "set num_threads=1" ".endc" ".end" ""] \n]
    return [list $deck $jobs]
}

# The leakage states: list of {levels when}, levels a dict input -> 0|1.
# With the discharge protocol: the protocol pin high with every other input
# low, then every set of the other inputs with it low; otherwise every set
# of the inputs. In a `when`, the protocol pin comes first, the others in
# port order; sets are counted with the first input as the lowest bit.
proc ::gravik::liberty::leak_states {cell} {
    set pp [::gravik::cells::protocol_pin $cell]
    set pins [::gravik::cells::data_inputs $cell]
    set out {}
    if {$pp ne ""} {
        set lv [dict create $pp 1]
        set terms [list $pp]
        foreach p $pins { dict set lv $p 0; lappend terms !$p }
        lappend out [list $lv [join $terms &]]
    }
    for {set m 0} {$m < (1 << [llength $pins])} {incr m} {
        set lv [dict create]; set terms {}
        if {$pp ne ""} { dict set lv $pp 0; lappend terms !$pp }
        set b 0
        foreach p $pins {
            if {$m & (1 << $b)} { dict set lv $p 1; lappend terms $p } else { dict set lv $p 0; lappend terms !$p }
            incr b
        }
        lappend out [list $lv [join $terms &]]
    }
    return $out
}

# ---------------------------------------------------------------- characterize

# Run the deck of one corner and reduce the measures to Liberty figures.
# Returns a dict (see write_lib).
proc ::gravik::liberty::characterize {cell corner_name netlist dir} {
    lassign [deck $cell $corner_name $netlist] deck jobs
    set res [::gravik::sim::run $dir char_$corner_name $deck]
    return [reduce $cell $corner_name $jobs $res]
}

proc ::gravik::liberty::reduce {cell corner_name jobs res} {
    variable t_stop
    set vdd [dict get [corner $corner_name] vdd]
    set out [output $cell]
    set rest [::gravik::cells::rest_state $cell]
    set data [dict create cell $cell corner $corner_name arcs [dict create] cap [dict create] leak {}]
    set rcap [dict create]; set fcap [dict create]
    foreach j $jobs {
        set k [dict get $j k]
        set type [dict get $j type]
        if {$type eq "leak"} {
            set f2 [dict get $res m${k}_f2]
            set want [expr {[::gravik::cells::logic $cell $out [dict get $j levels]] ? $vdd : 0.0}]
            if {abs($f2 - $want) > 0.1 * $vdd} {
                error "gravik: leakage state [dict get $j when]: $out=$f2 V, expected [fmt $want] V"
            }
            dict lappend data leak [list [dict get $j when] [expr {-$vdd * [dict get $res m${k}_leak] * 1e9}]]
            continue
        }
        set rel [dict get $j rel]
        set s [dict get $j slew]; set l [dict get $j load]
        set oe [dict get $j out_edge]; set re [dict get $j rel_edge]
        # the output before and after the related edge, and after the arc
        # returned to its start, as the function gives them
        set w0 [::gravik::cells::logic $cell $out [dict get $j before]]
        set w1 [::gravik::cells::logic $cell $out [dict get $j after]]
        set w2 [expr {[dict get [dict get $j arc] stimulus] eq "static" ? $w0 : [::gravik::cells::logic $cell $out $rest]}]
        if {$w1 != ($oe eq "rise") || $w0 == $w1} {
            error "gravik: arc $rel->$out when [dict get $j when]: the function gives $out $w0 -> $w1, not a $oe"
        }
        set got {}
        foreach t {f0 f1 f2} w [list $w0 $w1 $w2] {
            set v [dict get $res m${k}_$t]
            lappend got $v
            if {abs($v - $w * $vdd) > 0.1 * $vdd} {
                error "gravik: arc $rel->$out when [dict get $j when] $re slew $s load $l: $out not $w0 before / $w1 after / $w2 at the end ($out=[join $got { }] V)"
            }
        }
        set d [expr {[dict get $res m${k}_d] * 1e9}]
        set tr [expr {[dict get $res m${k}_tr] * 1e9}]
        # the output crosses after the related pin's edge began: a skewed
        # cell (a low trip) may cross before the input's delay_pct point,
        # which is a negative delay, never before the input moved
        set lead [expr {[dict get $j tmid] - [dict get $j t0]}]
        if {$d <= -$lead || $tr <= 0} {
            error "gravik: arc $rel->$out: the output crosses before the input's edge begins, or a non-positive slew ($d ns delay, edge [format %.4f $lead] ns before the delay point; $tr ns slew)"
        }
        # energies in pJ: supply delivers -i(Vdd)
        set e [expr {-$vdd * [dict get $res m${k}_q] * 1e12}]
        set pb [expr {-$vdd * [dict get $res m${k}_ib]}]
        set pa [expr {-$vdd * [dict get $res m${k}_ia]}]
        set tm [dict get $j tmid]
        set t0 [dict get $j t0]; set t1 [dict get $j t1]
        set e [expr {$e - ($pb * ($tm - $t0) + $pa * ($t1 - $tm)) * 1e3}]
        if {$oe eq "rise"} { set e [expr {$e - $l * $vdd * $vdd}] }
        set key [list $rel [dict get $j when]]
        dict set data arcs $key arc [dict get $j arc]
        dict set data arcs $key tables $oe delay [list $s $l] $d
        dict set data arcs $key tables $oe slew [list $s $l] $tr
        dict set data arcs $key tables $oe energy [list $s $l] $e
        # capacitances in pF: the related pin's edge, then the pins that
        # fall at the end of the arc
        set q [dict get $res m${k}_qr]
        if {$re eq "rise"} {
            set cr [expr {-$q / $vdd * 1e12}]
            if {![dict exists $rcap $rel] || $cr > [dict get $rcap $rel]} { dict set rcap $rel $cr }
        } else {
            set cf [expr {$q / $vdd * 1e12}]
            if {![dict exists $fcap $rel] || $cf > [dict get $fcap $rel]} { dict set fcap $rel $cf }
        }
        foreach p [dict get $j fallpins] {
            set cf [expr {[dict get $res m${k}_qf_[string tolower $p]] / $vdd * 1e12}]
            if {![dict exists $fcap $p] || $cf > [dict get $fcap $p]} { dict set fcap $p $cf }
        }
    }
    foreach p [::gravik::cells::inputs $cell] {
        if {![dict exists $rcap $p] || ![dict exists $fcap $p]} {
            error "gravik: no capacitance measured for pin $p"
        }
        set r [dict get $rcap $p]; set f [dict get $fcap $p]
        if {$r <= 0 || $f <= 0} { error "gravik: pin $p capacitance not positive ($r, $f pF)" }
        dict set data cap $p [dict create rise $r fall $f]
    }
    return $data
}

# ---------------------------------------------------------------- writer

proc ::gravik::liberty::sdf_cond {when} {
    set terms {}
    foreach t [split $when &] {
        if {[string index $t 0] eq "!"} {
            lappend terms "[string range $t 1 end]==1'b0"
        } else {
            lappend terms "$t==1'b1"
        }
    }
    return [join $terms &&]
}

proc ::gravik::liberty::table {name tmpl tbl idx1 idx2 ind} {
    set rows {}
    foreach s $idx1 {
        set row {}
        foreach l $idx2 { lappend row [format %.6f [dict get $tbl [list $s $l]]] }
        lappend rows "\"[join $row {, }]\""
    }
    set i1 [join [lmap x $idx1 {format %.4f $x}] {, }]
    set i2 [join [lmap x $idx2 {format %.4f $x}] {, }]
    return [join [list \
        "$ind$name (\"$tmpl\") \{" \
        "$ind    index_1(\"$i1\");" \
        "$ind    index_2(\"$i2\");" \
        "$ind    values([join $rows ", \\\n$ind           "]);" \
        "$ind\}"] \n]
}

# The header's lines on the arcs' stimulus, from the description.
proc ::gravik::liberty::stimulus_notes {cell} {
    set out [output $cell]
    set pp [::gravik::cells::protocol_pin $cell]
    set ev {}; set rs {}; set stat {}
    foreach a [::gravik::cells::get $cell arcs] {
        switch -- [dict get $a stimulus] {
            evaluate { if {[dict get $a related] ni $ev} { lappend ev [dict get $a related] } }
            reset { lappend rs $a }
            static { if {[dict get $a related] ni $stat} { lappend stat [dict get $a related] } }
        }
    }
    set L {}
    if {[llength $ev]} {
        lappend L "   Rise arcs [join $ev ,] -> $out: $pp falls, the `when` inputs rise, then the"
        lappend L "   related pin rises."
    }
    foreach a $rs {
        lappend L "   [dict get $a related] -> $out: worst state, every input high ([join [dict get $a state] { }])."
    }
    if {[llength $stat]} {
        lappend L "   Arcs [join $stat ,] -> $out: the `when` inputs held, the related pin rises and"
        lappend L "   falls (each edge its own simulation)."
    }
    if {[llength $ev] && [llength $rs]} {
        # the AND3-OR3's header had these two on two lines; keep them so
        set L [list "[lindex $L 0]" "[lindex $L 1] [string trim [lindex $L 2]]" {*}[lrange $L 3 end]]
    }
    return $L
}

# Liberty text for the data of one corner.
proc ::gravik::liberty::write_lib {data area {source {}}} {
    set cell [dict get $data cell]
    set cn [dict get $data corner]
    set c [corner $cn]
    set vdd [dict get $c vdd]
    set out [output $cell]
    set vpwr [::gravik::cells::supply_pin $cell power]
    set vgnd [::gravik::cells::supply_pin $cell ground]
    set idx1 [::gravik::cfg liberty index_1_ns]
    set idx2 [::gravik::cfg liberty index_2_pf]
    set lo [::gravik::cfg liberty slew_lower_pct]
    set hi [::gravik::cfg liberty slew_upper_pct]
    set dp [::gravik::cfg liberty delay_pct]
    set n [llength $idx1]; set m [llength $idx2]
    set L {}
    lappend L "/* ${cell}__$cn: written by gravik/liberty.tcl (::gravik::liberty::generate)."
    lappend L "   ngspice transient of [file tail $source] (extracted, RC style [dict get $c rc]),"
    lappend L "   SKY130 [dict get $c process] models, [dict get $c temp] C, VDD [format %.2f $vdd] V."
    lappend L {*}[stimulus_notes $cell]
    lappend L "   Internal energy: supply energy minus static power of the states before/after"
    lappend L "   minus C_load*VDD^2 for an output rise. Pin capacitance: input charge / VDD,"
    lappend L "   maximum over the simulated edges. cell_leakage_power: mean of the states. */"
    lappend L "library (\"${cell}__$cn\") \{"
    lappend L "    technology (cmos);"
    lappend L "    delay_model : table_lookup;"
    lappend L "    time_unit : \"1ns\";"
    lappend L "    voltage_unit : \"1V\";"
    lappend L "    current_unit : \"1mA\";"
    lappend L "    pulling_resistance_unit : \"1kohm\";"
    lappend L "    leakage_power_unit : \"1nW\";"
    lappend L "    capacitive_load_unit (1, pf);"
    foreach e {rise fall} {
        lappend L "    slew_lower_threshold_pct_$e : [format %.1f $lo];"
        lappend L "    slew_upper_threshold_pct_$e : [format %.1f $hi];"
        lappend L "    input_threshold_pct_$e : [format %.1f $dp];"
        lappend L "    output_threshold_pct_$e : [format %.1f $dp];"
    }
    lappend L "    slew_derate_from_library : 1.0;"
    lappend L "    nom_process : 1.0;"
    lappend L "    nom_temperature : [format %.1f [dict get $c temp]];"
    lappend L "    nom_voltage : [format %.2f $vdd];"
    lappend L "    default_max_transition : [format %.4f [lindex $idx1 end]];"
    lappend L "    default_cell_leakage_power : 0.0;"
    lappend L "    default_input_pin_cap : 0.0;"
    lappend L "    default_output_pin_cap : 0.0;"
    lappend L "    default_fanout_load : 1.0;"
    dict for {p role} [::gravik::cells::get $cell supply] {
        lappend L "    voltage_map ($p, [format %.2f [expr {$role in {power nwell} ? $vdd : 0.0}]]);"
    }
    lappend L "    operating_conditions (\"$cn\") \{"
    lappend L "        process : 1.0;"
    lappend L "        temperature : [format %.1f [dict get $c temp]];"
    lappend L "        voltage : [format %.2f $vdd];"
    lappend L "        tree_type : balanced_tree;"
    lappend L "    \}"
    lappend L "    default_operating_conditions : \"$cn\";"
    set i1 [join [lmap x $idx1 {format %.4f $x}] {, }]
    set i2 [join [lmap x $idx2 {format %.4f $x}] {, }]
    lappend L "    lu_table_template (\"delay_template_${n}x$m\") \{"
    lappend L "        variable_1 : input_net_transition;"
    lappend L "        variable_2 : total_output_net_capacitance;"
    lappend L "        index_1(\"$i1\");"
    lappend L "        index_2(\"$i2\");"
    lappend L "    \}"
    lappend L "    power_lut_template (\"energy_template_${n}x$m\") \{"
    lappend L "        variable_1 : input_transition_time;"
    lappend L "        variable_2 : total_output_net_capacitance;"
    lappend L "        index_1(\"$i1\");"
    lappend L "        index_2(\"$i2\");"
    lappend L "    \}"
    lappend L "    cell (\"$cell\") \{"
    lappend L "        area : [format %.4f $area];"
    set leak [dict get $data leak]
    set sum 0.0
    foreach lw $leak {
        lassign $lw when v
        set sum [expr {$sum + $v}]
        lappend L "        leakage_power () \{"
        lappend L "            when : \"$when\";"
        lappend L "            value : [format %.6g $v];"
        lappend L "        \}"
    }
    lappend L "        cell_leakage_power : [format %.6g [expr {$sum / [llength $leak]}]];"
    foreach p [::gravik::cells::ports $cell] {
        if {![dict exists [::gravik::cells::get $cell supply] $p]} continue
        set role [::gravik::cells::get $cell supply $p]
        lappend L "        pg_pin (\"$p\") \{"
        lappend L "            pg_type : [expr {$role in {power nwell} ? "primary_power" : "primary_ground"}];"
        lappend L "            voltage_name : \"$p\";"
        lappend L "        \}"
    }
    foreach p [::gravik::cells::inputs $cell] {
        set cr [dict get $data cap $p rise]; set cf [dict get $data cap $p fall]
        lappend L "        pin (\"$p\") \{"
        lappend L "            direction : input;"
        lappend L "            related_power_pin : \"$vpwr\";"
        lappend L "            related_ground_pin : \"$vgnd\";"
        lappend L "            capacitance : [format %.6f [expr {max($cr, $cf)}]];"
        lappend L "            rise_capacitance : [format %.6f $cr];"
        lappend L "            fall_capacitance : [format %.6f $cf];"
        lappend L "            max_transition : [format %.4f [lindex $idx1 end]];"
        lappend L "        \}"
    }
    lappend L "        pin (\"$out\") \{"
    lappend L "            direction : output;"
    lappend L "            related_power_pin : \"$vpwr\";"
    lappend L "            related_ground_pin : \"$vgnd\";"
    lappend L "            function : \"[::gravik::cells::get $cell function $out]\";"
    lappend L "            max_capacitance : [format %.4f [lindex $idx2 end]];"
    set tmpl "delay_template_${n}x$m"
    set etmpl "energy_template_${n}x$m"
    set ind "                "
    dict for {key a} [dict get $data arcs] {
        lassign $key rel when
        set arc [dict get $a arc]
        lappend L "            timing () \{"
        lappend L "                related_pin : \"$rel\";"
        lappend L "                timing_sense : [dict get $arc sense];"
        lappend L "                timing_type : [dict get $arc type];"
        if {$when ne ""} {
            lappend L "                when : \"$when\";"
            lappend L "                sdf_cond : \"[sdf_cond $when]\";"
        }
        foreach oe {rise fall} {
            if {![dict exists $a tables $oe]} continue
            lappend L [table cell_$oe $tmpl [dict get $a tables $oe delay] $idx1 $idx2 $ind]
            lappend L [table ${oe}_transition $tmpl [dict get $a tables $oe slew] $idx1 $idx2 $ind]
        }
        lappend L "            \}"
    }
    dict for {key a} [dict get $data arcs] {
        lassign $key rel when
        lappend L "            internal_power () \{"
        lappend L "                related_pin : \"$rel\";"
        if {$when ne ""} { lappend L "                when : \"$when\";" }
        foreach oe {rise fall} {
            if {![dict exists $a tables $oe]} continue
            lappend L [table ${oe}_power $etmpl [dict get $a tables $oe energy] $idx1 $idx2 $ind]
        }
        lappend L "            \}"
    }
    lappend L "        \}"
    lappend L "    \}"
    lappend L "\}"
    return [join $L \n]\n
}

# Characterize one corner from $netlist and write the Liberty file $out.
# area: um2; default from the cell's LEF SIZE.
proc ::gravik::liberty::generate {cell corner_name netlist out {area {}} {dir {}}} {
    if {$area eq ""} { set area [cell_area $cell] }
    if {$dir eq ""} { set dir [::gravik::build_dir liberty $cell run $corner_name] }
    set data [characterize $cell $corner_name $netlist $dir]
    ::gravik::util::writefile $out [write_lib $data $area $netlist]
    return $out
}

# Every corner, two ngspice runs at once. $netlists: dict corner -> netlist;
# $outs: dict corner -> output path.
proc ::gravik::liberty::generate_all {cell netlists outs {area {}} {tag run}} {
    if {$area eq ""} { set area [cell_area $cell] }
    set decks {}; set jl {}; set cl {}
    foreach cn [dict keys $outs] {
        lassign [deck $cell $cn [dict get $netlists $cn]] d jobs
        lappend decks [list [::gravik::build_dir liberty $cell $tag $cn] char_$cn $d]
        lappend jl $jobs; lappend cl $cn
    }
    set results [::gravik::sim::run_many $decks 2]
    foreach cn $cl jobs $jl res $results {
        set data [reduce $cell $cn $jobs $res]
        ::gravik::util::writefile [dict get $outs $cn] \
            [write_lib $data $area [dict get $netlists $cn]]
    }
    return [dict values $outs]
}

# ---------------------------------------------------------------- parser

# Parse Liberty text into a tree: list of nodes
#   {group NAME ARGS CHILDREN} | {attr NAME VALUE} | {complex NAME ARGS}
proc ::gravik::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\s*\n} $text " " text
    set toks {}
    set i 0; set n [string length $text]
    set re {\A\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|'=]+)|([(){}:;,]))}
    while {1} {
        if {![regexp -start $i -indices $re $text all q w p]} {
            if {[string trim [string range $text $i end]] eq ""} break
            error "gravik: Liberty: cannot read near '[string range $text $i [expr {$i+40}]]'"
        }
        if {[lindex $q 0] >= 0} {
            lappend toks [list s [string range $text [expr {[lindex $q 0]+1}] [expr {[lindex $q 1]-1}]]]
        } elseif {[lindex $w 0] >= 0} {
            lappend toks [list w [string range $text {*}$w]]
        } else {
            lappend toks [list p [string range $text {*}$p]]
        }
        set i [expr {[lindex $all 1] + 1}]
        if {$i >= $n} break
    }
    set pos 0
    set tree [parse_body $toks pos 0]
    if {$pos != [llength $toks]} { error "gravik: Liberty: trailing text" }
    return $tree
}

proc ::gravik::liberty::parse_body {toks posVar depth} {
    upvar 1 $posVar pos
    set out {}
    while {$pos < [llength $toks]} {
        lassign [lindex $toks $pos] k v
        if {$k eq "p" && $v eq "\}"} {
            if {$depth == 0} { error "gravik: Liberty: unbalanced '\}'" }
            return $out
        }
        if {$k eq "p"} { error "gravik: Liberty: unexpected '$v' at token $pos" }
        set name $v
        incr pos
        lassign [lindex $toks $pos] k v
        if {$k eq "p" && $v eq ":"} {
            incr pos
            set val {}
            while {1} {
                if {$pos >= [llength $toks]} { error "gravik: Liberty: attribute $name not ended" }
                lassign [lindex $toks $pos] k v
                incr pos
                if {$k eq "p" && $v eq ";"} break
                if {$k eq "p" && $v in {\{ \}}} { error "gravik: Liberty: attribute $name not ended with ';'" }
                lappend val $v
            }
            if {[llength $val] != 1} { error "gravik: Liberty: attribute $name has value '$val'" }
            lappend out [list attr $name [lindex $val 0]]
        } elseif {$k eq "p" && $v eq "("} {
            incr pos
            set args {}
            while {1} {
                if {$pos >= [llength $toks]} { error "gravik: Liberty: '(' of $name not closed" }
                lassign [lindex $toks $pos] k v
                incr pos
                if {$k eq "p" && $v eq ")"} break
                if {$k eq "p" && $v eq ","} continue
                if {$k eq "p"} { error "gravik: Liberty: unexpected '$v' in arguments of $name" }
                lappend args $v
            }
            if {$pos >= [llength $toks]} { error "gravik: Liberty: $name(...) not ended" }
            lassign [lindex $toks $pos] k v
            if {$k eq "p" && $v eq "\{"} {
                incr pos
                set body [parse_body $toks pos [expr {$depth+1}]]
                lassign [lindex $toks $pos] k v
                if {!($k eq "p" && $v eq "\}")} { error "gravik: Liberty: group $name not closed" }
                incr pos
                lappend out [list group $name $args $body]
            } elseif {$k eq "p" && $v eq ";"} {
                incr pos
                lappend out [list complex $name $args]
            } else {
                # a complex attribute may omit the ';' before the next statement
                lappend out [list complex $name $args]
            }
        } else {
            error "gravik: Liberty: '$name' is followed by '$v'"
        }
    }
    if {$depth > 0} { error "gravik: Liberty: missing '\}' at end of file" }
    return $out
}

# The attribute value of $name among a group's children ("" if none).
proc ::gravik::liberty::child_attr {children name} {
    foreach c $children {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $name} { return [lindex $c 2] }
    }
    return ""
}

# Flatten a parsed Liberty tree into a dict key -> value. Groups without a
# name (timing, internal_power, leakage_power) are named by their
# related_pin / when / timing_type. Tables become one key per entry,
# key .../values[i,j] with the index values in the key.
proc ::gravik::liberty::flatten {tree {prefix {}}} {
    set out [dict create]
    foreach node $tree {
        switch -- [lindex $node 0] {
            attr {
                lassign $node - name val
                set key "$prefix/$name"
                if {[dict exists $out $key]} { error "gravik: Liberty: $key given twice" }
                dict set out $key $val
            }
            complex {
                lassign $node - name args
                set key "$prefix/$name"
                # repeatable complex attributes are named by their first argument
                if {$name in {voltage_map define}} {
                    set key "$prefix/$name\([lindex $args 0]\)"
                    set args [lrange $args 1 end]
                }
                if {[dict exists $out $key]} { error "gravik: Liberty: $key given twice" }
                dict set out $key [join $args ,]
            }
            group {
                lassign $node - name args body
                if {[llength $args]} {
                    set gname "$name\([join $args ,]\)"
                } else {
                    set parts {}
                    foreach a {related_pin when timing_type} {
                        set v [child_attr $body $a]
                        if {$v ne ""} { lappend parts $v }
                    }
                    set gname "$name\[[join $parts |]\]"
                }
                set gp "$prefix/$gname"
                if {[lsearch -exact {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} $name] >= 0} {
                    set i1 {}; set i2 {}; set vals {}
                    foreach c $body {
                        lassign $c t cn cargs
                        if {$t ne "complex"} continue
                        switch -- $cn {
                            index_1 { set i1 [split [join $cargs ,] ,] }
                            index_2 { set i2 [split [join $cargs ,] ,] }
                            values { set vals $cargs }
                        }
                    }
                    set i1 [lmap x $i1 {string trim $x}]
                    set i2 [lmap x $i2 {string trim $x}]
                    if {![llength $i1] || ![llength $i2] || [llength $vals] != [llength $i1]} {
                        error "gravik: Liberty: table $gp is not ${name}(index_1 x index_2)"
                    }
                    foreach s $i1 row $vals {
                        set row [lmap x [split $row ,] {string trim $x}]
                        if {[llength $row] != [llength $i2]} { error "gravik: Liberty: table $gp row length" }
                        foreach l $i2 v $row {
                            set key "$gp/\[$s,$l\]"
                            if {[dict exists $out $key]} { error "gravik: Liberty: $key given twice" }
                            dict set out $key $v
                        }
                    }
                } else {
                    if {[dict exists $out "$gp/"]} { error "gravik: Liberty: group $gp given twice" }
                    dict set out "$gp/" {}
                    set out [dict merge $out [flatten $body $gp]]
                }
            }
        }
    }
    return $out
}

proc ::gravik::liberty::read_flat {file} {
    if {![file exists $file]} { error "gravik: no Liberty file $file" }
    return [flatten [parse [::gravik::util::readfile $file]]]
}

# Is a flattened key a time figure (ns)?
proc ::gravik::liberty::is_time_key {key} {
    return [regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)(\(|\[)} $key]
}

# Compare two flattened Liberty dicts: numbers within rel_pct % or (time
# figures only) abs_ns; other values equal; a key on one side only fails.
# Returns the list of failures (empty = equal).
proc ::gravik::liberty::compare {ref new rel_pct abs_ns} {
    set fails {}
    dict for {k v} $ref {
        if {![dict exists $new $k]} { lappend fails "missing in the new file: $k"; continue }
        set w [dict get $new $k]
        if {[string is double -strict $v] && [string is double -strict $w]} {
            set d [expr {abs($v - $w)}]
            set tol [expr {abs($v) * $rel_pct / 100.0}]
            if {[is_time_key $k]} { set tol [expr {max($tol, $abs_ns)}] }
            if {$d > $tol} { lappend fails "$k: [fmt $v] vs [fmt $w]" }
        } elseif {$v ne $w} {
            lappend fails "$k: '$v' vs '$w'"
        }
    }
    dict for {k v} $new {
        if {![dict exists $ref $k]} { lappend fails "missing in the reference file: $k" }
    }
    return $fails
}

# Regeneration check: compare a committed Liberty with a freshly
# regenerated one (both files); limits from config.
proc ::gravik::liberty::check_regen {committed fresh} {
    return [compare [read_flat $committed] [read_flat $fresh] \
        [::gravik::cfg liberty regen_rel_pct] [expr {[::gravik::cfg liberty regen_abs_ps] / 1000.0}]]
}

# Table value of a flattened Liberty at one point. $group is the key part
# after the output's pin group, e.g. {timing[A|Ct&!B&!C|combinational_rise]}.
proc ::gravik::liberty::lookup {flat cell group table s l} {
    set want "/cell($cell)/pin([output $cell])/$group/$table\("
    set found 0
    foreach k [dict keys $flat] {
        if {[string first $want $k] < 0} continue
        set found 1
        if {[regexp {/\[([^,]+),([^\]]+)\]$} $k -> a b] && abs($a - $s) < 1e-9 && abs($b - $l) < 1e-9} {
            return [dict get $flat $k]
        }
    }
    if {!$found} { error "gravik: Liberty has no $group/$table" }
    error "gravik: Liberty $group/$table has no point ($s, $l)"
}

# The description's arc from $rel under $when.
proc ::gravik::liberty::arc {cell rel {when {}}} {
    foreach a [::gravik::cells::get $cell arcs] {
        if {[dict get $a related] eq $rel && [dict get $a when] eq $when} { return $a }
    }
    error "gravik: $cell has no arc from $rel when '$when'"
}
# Key of the timing group of an arc (as flatten names it).
proc ::gravik::liberty::timing_group {cell rel {when {}}} {
    set a [arc $cell $rel $when]
    return "timing\[[join [concat [list $rel] [expr {$when eq "" ? {} : [list $when]}] [list [dict get $a type]]] |]\]"
}
proc ::gravik::liberty::power_group {cell rel {when {}}} {
    return "internal_power\[[join [concat [list $rel] [expr {$when eq "" ? {} : [list $when]}]] |]\]"
}

# ---------------------------------------------------------------- re-simulation

# Run a separately written bench: placeholders @MODELS@ (.lib line), @NETLIST@,
# @TEMP@, @VDD@, @VD@ (delay threshold), @VL@ @VH@ (slew thresholds) are
# filled from the corner and config. Returns the measures.
proc ::gravik::liberty::resim {cell bench corner_name netlist dir {extra {}}} {
    if {![file exists $bench]} { error "gravik: no bench $bench" }
    if {![file exists $netlist]} { error "gravik: no netlist $netlist" }
    set c [corner $corner_name]
    set vdd [dict get $c vdd]
    set map [list @MODELS@ [::gravik::sim::model_line [dict get $c process]] \
        @NETLIST@ [file normalize $netlist] @TEMP@ [dict get $c temp] @VDD@ [fmt $vdd] \
        @VD@ [fmt [expr {$vdd * [::gravik::cfg liberty delay_pct] / 100.0}]] \
        @VL@ [fmt [expr {$vdd * [::gravik::cfg liberty slew_lower_pct] / 100.0}]] \
        @VH@ [fmt [expr {$vdd * [::gravik::cfg liberty slew_upper_pct] / 100.0}]] \
        @SPAN@ [fmt [expr {([::gravik::cfg liberty slew_upper_pct] - [::gravik::cfg liberty slew_lower_pct]) / 100.0}]]]
    # bench-specific placeholders: dict NAME -> value (without the @)
    dict for {k v} $extra { lappend map @$k@ $v }
    # the bench instantiates the cell by the description's port order
    set ports [::gravik::sim::subckt_ports $netlist $cell]
    if {$ports ne [::gravik::cells::ports $cell]} {
        error "gravik: $netlist: port order '$ports' is not the one the benches are written for"
    }
    set deck [string map $map [::gravik::util::readfile $bench]]
    if {[regexp {@[A-Z0-9_]+@} $deck m]} { error "gravik: bench $bench: unknown placeholder $m" }
    return [::gravik::sim::run $dir [file rootname [file tail $bench]]_$corner_name $deck]
}

# Within the re-simulation tolerance? (ns values; abs only for times)
proc ::gravik::liberty::resim_ok {lib sim {is_time 1}} {
    set tol [expr {abs($lib) * [::gravik::cfg liberty resim_rel_pct] / 100.0}]
    if {$is_time} { set tol [expr {max($tol, [::gravik::cfg liberty resim_abs_ps] / 1000.0)}] }
    return [expr {abs($lib - $sim) <= $tol}]
}

# ---------------------------------------------------------------- STA

# Time a path from input $from to the output through one instance of the
# cell with OpenSTA. Returns a dict: arrival (ns), cell_delay (ns), edge
# (rise/fall of the output), text (report).
proc ::gravik::liberty::sta_check {cell libfile dir {from ""} {slew 0.1} {load 0.005}} {
    ::gravik::util::need_tool sta
    if {![file exists $libfile]} { error "gravik: no Liberty $libfile" }
    if {$from eq ""} { set from [lindex [::gravik::cells::inputs $cell] 0] }
    set out [output $cell]
    set o [string tolower $out]
    file mkdir $dir
    set v [file join $dir top.v]
    set ins [lmap p [::gravik::cells::inputs $cell] {string tolower $p}]
    ::gravik::util::writefile $v [join [list \
        "module top ([join [concat $ins [list $o]] {, }]);" \
        "  input [join $ins {, }];" \
        "  output $o;" \
        "  $cell u1 ([join [lmap p [::gravik::cells::signals $cell] {format ".%s(%s)" $p [string tolower $p]}] {, }]);" \
        "endmodule" ""] \n]
    set f [string tolower $from]
    set tcl [file join $dir sta.tcl]
    ::gravik::util::writefile $tcl [join [list \
        "read_liberty [file normalize $libfile]" \
        "read_verilog [file normalize $v]" \
        "link_design top" \
        "create_clock -name vclk -period [::gravik::cfg block clock_period_ns]" \
        "set_input_delay [::gravik::cfg block input_delay_ns] -clock vclk \[all_inputs\]" \
        "set_output_delay [::gravik::cfg block output_delay_ns] -clock vclk \[all_outputs\]" \
        "set_input_transition $slew \[all_inputs\]" \
        "set_load $load \[get_ports $o\]" \
        "report_checks -from \[get_ports $f\] -to \[get_ports $o\] -path_delay max -digits 4" \
        "exit" ""] \n]
    set rc [catch {exec sta -no_splash -exit $tcl < /dev/null 2>@1} text]
    ::gravik::util::writefile [file join $dir sta.out] $text
    if {$rc} { error "gravik: sta failed: $text" }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(Error|Warning)} $line]} { error "gravik: sta: $line" }
    }
    if {![regexp "Startpoint: $f " $text] || ![regexp "Endpoint: $o " $text]} {
        error "gravik: sta found no path $f -> $o:\n$text"
    }
    if {![regexp "\\n\\s*(\[-0-9.\]+)\\s+(\[-0-9.\]+)\\s+(\\^|v)\\s+u1/$out \\(" $text -> d arr e]} {
        error "gravik: sta report has no u1/$out line:\n$text"
    }
    if {![regexp {([-0-9.]+)\s+data arrival time} $text -> at]} {
        error "gravik: sta report has no data arrival time"
    }
    return [dict create cell_delay $d arrival $at edge [expr {$e eq "^" ? "rise" : "fall"}] text $text]
}

# ---------------------------------------------------------------- Verilog

# Verilog model with a specify block whose path delays are the cell_rise /
# cell_fall values of $libfile at table point (slew, load): an arc with one
# output edge gives one delay, an arc with both gives (rise, fall).
proc ::gravik::liberty::verilog_model {cell libfile slew load} {
    set flat [read_flat $libfile]
    set out [output $cell]
    set ins [::gravik::cells::inputs $cell]
    set d [::gravik::cells::get $cell]
    set L {}
    lappend L "// $cell: functional model of the [dict get $d title] cell ([dict get $d kind])."
    lappend L "// Written by gravik/liberty.tcl (::gravik::liberty::verilog_model) from"
    lappend L "// [file tail $libfile]: each path delay is that Liberty's cell_rise / cell_fall"
    lappend L "// of the arc (under its `when` state) at input transition $slew ns and load"
    lappend L "// $load pF. $out = [::gravik::cells::get $cell function $out] (Liberty syntax)."
    if {[::gravik::cells::protocol_pin $cell] ne ""} {
        lappend L "// The protocol (inputs low while [::gravik::cells::protocol_pin $cell] is high, rising at most once per"
        lappend L "// evaluation) is not checked by this model."
    }
    lappend L "`timescale 1ns/1ps"
    lappend L "module $cell ([join [::gravik::cells::signals $cell] {, }]);"
    lappend L "  input [join $ins {, }];"
    lappend L "  output $out;"
    lappend L "  assign $out = [::gravik::cells::get $cell verilog_function $out];"
    lappend L "  specify"
    foreach a [::gravik::cells::get $cell arcs] {
        set rel [dict get $a related]; set when [dict get $a when]
        set ds {}
        foreach oe {rise fall} {
            set has 0
            foreach e [dict get $a edges] { if {[out_edge $a $e] eq $oe} { set has 1 } }
            if {$has} { lappend ds [format %.6f [lookup $flat $cell [timing_group $cell $rel $when] cell_$oe $slew $load]] }
        }
        set dv [expr {[llength $ds] == 1 ? [lindex $ds 0] : "([join $ds {, }])"}]
        # Liberty "X&!Y" is Verilog "X && !Y"
        if {$when ne ""} {
            lappend L "    if ([join [split $when &] { && }]) ($rel => $out) = $dv;"
        } else {
            lappend L "    ($rel => $out) = $dv;"
        }
    }
    lappend L "  endspecify"
    lappend L "endmodule"
    return [join $L \n]\n
}

# Delays in the specify block of a Verilog model: dict {rel cond} -> value
# (one number, or {rise fall}).
proc ::gravik::liberty::verilog_delays {vfile} {
    if {![file exists $vfile]} { error "gravik: no Verilog model $vfile" }
    set t [::gravik::util::readfile $vfile]
    if {![regexp {specify(.*?)endspecify} $t -> body]} { error "gravik: $vfile has no specify block" }
    set out [dict create]
    set num {[0-9.]+|\([0-9.]+, [0-9.]+\)}
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp "^if \\((.*)\\) \\((\\w+) => \\w+\\) = ($num);\$" $line -> cond rel d]} {
            dict set out [list $rel $cond] [string map {( "" ) "" , ""} $d]
        } elseif {[regexp "^\\((\\w+) => \\w+\\) = ($num);\$" $line -> rel d]} {
            dict set out [list $rel {}] [string map {( "" ) "" , ""} $d]
        } else {
            error "gravik: $vfile: unread specify line '$line'"
        }
    }
    return $out
}

# ---------------------------------------------------------------- gates

# The Liberty gate: the committed Liberty of every corner of the cell (or
# files lib:<corner>) against one regenerated from the built cell's
# netlists, within the regeneration limits. Returns {pass detail}.
proc ::gravik::liberty::gate {b cell rundir {files {}}} {
    set fails {}
    set outs [dict create]; set nls [dict create]
    foreach cn [::gravik::cells::get $cell corners] {
        set rc [dict get [corner $cn] rc]
        dict set nls $cn [dict get $b netlists $rc]
        dict set outs $cn [file join [file normalize $rundir] fresh ${cell}__$cn.lib]
    }
    file mkdir [file join [file normalize $rundir] fresh]
    generate_all $cell $nls $outs {} [file tail [file normalize $rundir]]
    set parts {}
    foreach cn [dict keys $outs] {
        set lib [expr {[dict exists $files lib:$cn] ? [dict get $files lib:$cn] : [lib_path $cn $cell]}]
        set f [check_regen $lib [dict get $outs $cn]]
        if {[llength $f]} { lappend fails "$cn: [llength $f] figures differ, first [lindex $f 0]" }
        lappend parts "$cn: [llength $f] differences"
    }
    return [dict create pass [expr {![llength $fails]}] detail [expr {[llength $fails] ? [join $fails "; "] : [join $parts ", "]}]]
}

# The re-simulation gate: the cell's separately written bench (the
# description's resim: bench in tests/cases/liberty, corner) run on the
# built cell's netlist; its delay and transition against the committed
# Liberty's (or files lib:<corner>) at the bench's table point, within the
# re-simulation limits. The bench declares the arc it measures in a line
# "* gravik-resim: related P when W edge E slew S load L" (E: the related
# pin's edge) and measures, in seconds, the output's cell_rise and
# rise_transition (or cell_fall and fall_transition) under those names.
proc ::gravik::liberty::resim_gate {b cell rundir {files {}}} {
    set r [::gravik::cells::get $cell resim]
    set bench [file join $::gravik::root tests cases liberty [dict get $r bench]]
    set cn [dict get $r corner]
    set lib [expr {[dict exists $files lib:$cn] ? [dict get $files lib:$cn] : [lib_path $cn $cell]}]
    set head [resim_header $bench]
    set nl [dict get $b netlists [dict get [corner $cn] rc]]
    set m [resim $cell $bench $cn $nl [file normalize $rundir]]
    set flat [read_flat $lib]
    set out [output $cell]
    set a [arc $cell [dict get $head related] [dict get $head when]]
    set oe [out_edge $a [dict get $head edge]]
    set fails {}; set parts {}
    # the output's level before and after the edge, when the bench measures it
    set vdd [dict get [corner $cn] vdd]
    foreach {k want} [list before [expr {$oe eq "rise" ? 0 : 1}] after [expr {$oe eq "rise" ? 1 : 0}]] {
        set hits [lsearch -all -inline -glob [dict keys $m] *_$k]
        foreach h $hits {
            if {abs([dict get $m $h] - $want * $vdd) > 0.1 * $vdd} {
                lappend fails "$h [format %.3f [dict get $m $h]] V, expected [expr {$want ? "high" : "low"}]"
            }
        }
    }
    foreach tbl [list cell_$oe ${oe}_transition] {
        set key $tbl
        set lv [lookup $flat $cell [timing_group $cell [dict get $head related] [dict get $head when]] $tbl \
                    [dict get $head slew] [dict get $head load]]
        set sv [expr {[dict get $m $key] * 1e9}]
        set ok [resim_ok $lv $sv]
        lappend parts [format "%s Liberty %.4f ns, bench %.4f ns%s" $tbl $lv $sv [expr {$ok ? "" : " OUT"}]]
        if {!$ok} { lappend fails [lindex $parts end] }
    }
    return [dict create pass [expr {![llength $fails]}] detail [join $parts "; "]]
}
# The arc a re-simulation bench measures, from its header line.
proc ::gravik::liberty::resim_header {bench} {
    if {![file exists $bench]} { error "gravik: no bench $bench" }
    foreach line [split [::gravik::util::readfile $bench] \n] {
        if {[regexp {^\*\s*gravik-resim:\s*(.*)$} $line -> kv]} {
            if {[catch {dict size $kv}]} { error "gravik: $bench: unread gravik-resim line" }
            set kv [dict merge {when {}} $kv]
            foreach k {related edge slew load} {
                if {![dict exists $kv $k]} { error "gravik: $bench: gravik-resim line has no $k" }
            }
            return $kv
        }
    }
    error "gravik: $bench has no gravik-resim line"
}
