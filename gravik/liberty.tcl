# Liberty characterization of the crosstalk cells (gate 6, Liberty part).
#
# ::gravik::liberty::generate corner netlist out ?area?
#   simulates the extracted netlist (ngspice, one deck per corner, one
#   thread) and writes an NLDM Liberty file.
# ::gravik::liberty::parse / flatten / compare
#   read Liberty text into a tree and compare two files figure by figure.
# ::gravik::liberty::check_regen, sta_check, resim, verilog_model
#   the checks that tests/cells/liberty*.test, sta*.test and verilog*.test run.
#
# Measurement conventions (also written into each .lib header):
#  * slews are measured between slew_lower_pct and slew_upper_pct of VDD, the
#    delay between the delay_pct crossings of input and output;
#  * an input ramp is linear, its 0-100 % time is slew / (upper-lower);
#  * rise arcs A,B,C,Ct -> F follow the cell protocol: Dis falls, the side
#    inputs of the `when` state rise, then the related pin rises;
#  * the Dis -> F fall arc is simulated from the state with every input high
#    (A B C Ct = 1: the victim Vi at its highest, the slowest discharge); the
#    arc has no `when` and the table is the worst case over the states;
#  * internal energy of an arc = supply energy in the window minus the static
#    (leakage) power of the state before / after the related input's 50 %
#    crossing, minus C_load*VDD^2 for an output rise (that energy is the
#    switching energy the analysis tool adds); units pJ (1 V x 1 pF);
#  * pin capacitance = charge the input source delivers during its edge / VDD:
#    rise_capacitance from the rise arcs (related pin rising while Vi floats),
#    fall_capacitance from the reset (inputs falling while Dis holds Vi);
#    capacitance = the larger; maximum over every simulation of that edge;
#  * leakage_power per state (17 states: Dis=1 with all inputs low, and every
#    subset of A B C Ct risen with Dis=0), average VPWR power in a window
#    after the state settled; cell_leakage_power = the mean over the states.
namespace eval ::gravik::liberty {
    namespace export *
    variable cell gravik__and3or3_1
    variable inputs {A B C Ct Dis}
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
    variable t_static 0.2
    variable leak_from 5.5
    variable leak_to 6.9
    variable max_step_ps 2
    # Timing arcs: related pin, side inputs that are high (the `when`
    # state), and the Liberty when string.
    variable rise_arcs {
        {A  {Ct}     "Ct&!B&!C"}
        {A  {B C}    "!Ct&B&C"}
        {B  {Ct}     "Ct&!A&!C"}
        {B  {A C}    "!Ct&A&C"}
        {C  {Ct}     "Ct&!A&!B"}
        {C  {A B}    "!Ct&A&B"}
        {Ct {A}      "A&!B&!C"}
    }
    # state of the Dis -> F fall arc (inputs high); see the header comment
    variable fall_state {A B C Ct}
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
# Extracted netlist of the cell for an RC style (made by the extract step).
proc ::gravik::liberty::netlist_path {rc {cell gravik__and3or3_1}} {
    return [file join $::gravik::root build extract $cell $rc $cell.spice]
}
# Build the cell from its Magic script and extract it at the RC styles of
# the Liberty corners into $dir (build/liberty/<tag>/netlists): the cell's
# current layout, not whatever an earlier run left in build/extract.
# Returns a dict corner -> netlist path.
proc ::gravik::liberty::fresh_netlists {dir {script {}} {cell gravik__and3or3_1}} {
    if {$script eq ""} { set script [file join $::gravik::root labs and3or3 reference.tcl] }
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
proc ::gravik::liberty::cell_area {{cell gravik__and3or3_1}} {
    return [lef_area [lef_path $cell] $cell]
}
proc ::gravik::liberty::lib_path {corner {cell gravik__and3or3_1}} {
    return [file join $::gravik::root views lib ${cell}__$corner.lib]
}
proc ::gravik::liberty::lef_path {{cell gravik__and3or3_1}} {
    return [file join $::gravik::root views lef $cell.lef]
}
# Cell area (um2) from the SIZE of the cell's LEF macro.
proc ::gravik::liberty::lef_area {lef {cell gravik__and3or3_1}} {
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

# ---------------------------------------------------------------- deck

# One instance of the cell with its own sources. $edges: dict pin -> list of
# {t_start_ns ramp_ns to_level(0/1)} in time order; a pin starts at its
# initial level (1 for Dis, 0 for the others).
proc ::gravik::liberty::instance {k ports vdd load_pf edges {cell {}}} {
    if {$cell eq ""} { set cell $::gravik::liberty::cell }
    set lines {}
    set map [dict create VGND 0 VNB 0 VPB vp$k VPWR vp$k F f$k]
    foreach p {A B C Ct Dis} {
        set n [string tolower $p]$k
        dict set map $p $n
        set lvl [expr {$p eq "Dis" ? 1 : 0}]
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
    lappend lines "X$k [join $conn { }] $cell"
    lappend lines "Cl$k f$k 0 [fmt [expr {$load_pf * 1e-12}]]"
    return [join $lines \n]
}

# Build the characterization deck for a corner from a netlist. Returns
# {deck jobs} where jobs describes what each instance measures.
proc ::gravik::liberty::deck {corner_name netlist} {
    variable cell
    variable rise_arcs; variable fall_state
    foreach v {side_slew_ns t_dis_fall t_side t_rel t_win_end t_reset t_in_fall
               t_dis_rel t_dis_win_end t_dis_in_fall t_stop t_static
               leak_from leak_to max_step_ps} { variable $v; set $v [set $v] }
    set c [corner $corner_name]
    set vdd [dict get $c vdd]
    set ports [::gravik::sim::subckt_ports $netlist $cell]
    foreach p {A B C Ct Dis VGND VNB VPB VPWR F} {
        if {$p ni $ports} { error "gravik: $netlist: .subckt $cell lacks port $p" }
    }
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
    # --- rise arcs
    foreach arc $rise_arcs {
        lassign $arc rel side when
        foreach s $idx1 {
            foreach l $idx2 {
                incr k
                set r [ramp_ns $s]
                set edges [dict create Dis [list [list $t_dis_fall $sr 0] [list $t_reset $sr 1]]]
                foreach p $side { dict set edges $p [list [list $t_side $sr 1] [list $t_in_fall $sr 0]] }
                dict set edges $rel [list [list $t_rel $r 1] [list $t_in_fall $sr 0]]
                lappend body [instance $k $ports $vdd $l $edges]
                set n [string tolower $rel]$k
                set tm [expr {$t_rel + $r * $dpct}]
                lappend meas \
                    ".meas tran m${k}_d trig v($n) val=$vd rise=1 targ v(f$k) val=$vd rise=1" \
                    ".meas tran m${k}_tr trig v(f$k) val=$vl rise=1 targ v(f$k) val=$vh rise=1" \
                    ".meas tran m${k}_f0 find v(f$k) at=[fmt ${t_rel}e-9]" \
                    ".meas tran m${k}_f1 find v(f$k) at=[fmt ${t_win_end}e-9]" \
                    ".meas tran m${k}_f2 find v(f$k) at=[fmt [expr {$t_stop - 0.05}]e-9]" \
                    ".meas tran m${k}_q integ i(vdd$k) from=[fmt ${t_rel}e-9] to=[fmt ${t_win_end}e-9]" \
                    ".meas tran m${k}_ib avg i(vdd$k) from=[fmt [expr {$t_rel - $t_static}]e-9] to=[fmt ${t_rel}e-9]" \
                    ".meas tran m${k}_ia avg i(vdd$k) from=[fmt [expr {$t_win_end - $t_static}]e-9] to=[fmt ${t_win_end}e-9]" \
                    ".meas tran m${k}_qr integ i(v$n) from=[fmt ${t_rel}e-9] to=[fmt [expr {$t_rel + $r + 0.5}]e-9]"
                set fallpins [concat $side [list $rel]]
                foreach p $fallpins {
                    set pn [string tolower $p]$k
                    lappend meas ".meas tran m${k}_qf_[string tolower $p] integ i(v$pn) from=[fmt ${t_in_fall}e-9] to=[fmt [expr {$t_in_fall + $sr + 0.5}]e-9]"
                }
                lappend jobs [dict create k $k type rise rel $rel side $side when $when \
                    slew $s load $l tmid $tm fallpins $fallpins]
            }
        }
    }
    # --- Dis -> F fall arc
    foreach s $idx1 {
        foreach l $idx2 {
            incr k
            set r [ramp_ns $s]
            set edges [dict create Dis [list [list $t_dis_fall $sr 0] [list $t_dis_rel $r 1]]]
            foreach p $fall_state { dict set edges $p [list [list $t_side $sr 1] [list $t_dis_in_fall $sr 0]] }
            lappend body [instance $k $ports $vdd $l $edges]
            set tm [expr {$t_dis_rel + $r * $dpct}]
            lappend meas \
                ".meas tran m${k}_d trig v(dis$k) val=$vd rise=1 targ v(f$k) val=$vd fall=1" \
                ".meas tran m${k}_tr trig v(f$k) val=$vh fall=1 targ v(f$k) val=$vl fall=1" \
                ".meas tran m${k}_f0 find v(f$k) at=[fmt ${t_dis_rel}e-9]" \
                ".meas tran m${k}_f1 find v(f$k) at=[fmt ${t_dis_win_end}e-9]" \
                ".meas tran m${k}_f2 find v(f$k) at=[fmt [expr {$t_stop - 0.05}]e-9]" \
                ".meas tran m${k}_q integ i(vdd$k) from=[fmt ${t_dis_rel}e-9] to=[fmt ${t_dis_win_end}e-9]" \
                ".meas tran m${k}_ib avg i(vdd$k) from=[fmt [expr {$t_dis_rel - $t_static}]e-9] to=[fmt ${t_dis_rel}e-9]" \
                ".meas tran m${k}_ia avg i(vdd$k) from=[fmt [expr {$t_dis_win_end - $t_static}]e-9] to=[fmt ${t_dis_win_end}e-9]" \
                ".meas tran m${k}_qr integ i(vdis$k) from=[fmt ${t_dis_rel}e-9] to=[fmt [expr {$t_dis_rel + $r + 0.5}]e-9]" \
                ".meas tran m${k}_qf_dis integ i(vdis$k) from=[fmt ${t_dis_fall}e-9] to=[fmt [expr {$t_dis_fall + $sr + 0.3}]e-9]"
            lappend jobs [dict create k $k type fall rel Dis side $fall_state when {} \
                slew $s load $l tmid $tm fallpins {}]
        }
    }
    # --- leakage states
    foreach st [leak_states] {
        lassign $st high disv when
        incr k
        set edges [dict create]
        if {!$disv} { dict set edges Dis [list [list $t_dis_fall $sr 0]] }
        foreach p $high { dict set edges $p [list [list $t_side $sr 1]] }
        lappend body [instance $k $ports $vdd 0 $edges]
        lappend meas ".meas tran m${k}_leak avg i(vdd$k) from=[fmt ${leak_from}e-9] to=[fmt ${leak_to}e-9]" \
            ".meas tran m${k}_f2 find v(f$k) at=[fmt ${leak_to}e-9]"
        lappend jobs [dict create k $k type leak high $high dis $disv when $when]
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

# The 17 leakage states: {high-inputs Dis when}.
proc ::gravik::liberty::leak_states {} {
    set out [list [list {} 1 "Dis&!A&!B&!C&!Ct"]]
    set pins {A B C Ct}
    for {set m 0} {$m < 16} {incr m} {
        set high {}; set terms {!Dis}
        foreach p $pins b {0 1 2 3} {
            if {$m & (1 << $b)} { lappend high $p; lappend terms $p } else { lappend terms !$p }
        }
        lappend out [list $high 0 [join $terms &]]
    }
    return $out
}

# ---------------------------------------------------------------- characterize

# Run the deck of one corner and reduce the measures to Liberty figures.
# Returns a dict (see write_lib).
proc ::gravik::liberty::characterize {corner_name netlist dir} {
    lassign [deck $corner_name $netlist] deck jobs
    set res [::gravik::sim::run $dir char_$corner_name $deck]
    return [reduce $corner_name $jobs $res]
}

proc ::gravik::liberty::reduce {corner_name jobs res} {
    variable t_rel; variable t_win_end; variable t_dis_rel; variable t_dis_win_end
    set vdd [dict get [corner $corner_name] vdd]
    set data [dict create corner $corner_name arcs [dict create] cap [dict create] leak {}]
    set rcap [dict create]; set fcap [dict create]
    foreach j $jobs {
        set k [dict get $j k]
        set type [dict get $j type]
        if {$type eq "leak"} {
            set f2 [dict get $res m${k}_f2]
            set want [expr {[logic [dict get $j high] [dict get $j dis]] ? $vdd : 0.0}]
            if {abs($f2 - $want) > 0.1 * $vdd} {
                error "gravik: leakage state [dict get $j when]: F=$f2 V, expected [fmt $want] V"
            }
            dict lappend data leak [list [dict get $j when] [expr {-$vdd * [dict get $res m${k}_leak] * 1e9}]]
            continue
        }
        set f0 [dict get $res m${k}_f0]; set f1 [dict get $res m${k}_f1]; set f2 [dict get $res m${k}_f2]
        set rel [dict get $j rel]
        set s [dict get $j slew]; set l [dict get $j load]
        if {$type eq "rise"} {
            if {$f0 > 0.1*$vdd || $f1 < 0.9*$vdd || $f2 > 0.1*$vdd} {
                error "gravik: arc $rel->F when [dict get $j when] slew $s load $l: F not low before / high after / low after the reset (F=$f0 $f1 $f2 V)"
            }
            set t0 $t_rel; set t1 $t_win_end
        } else {
            if {$f0 < 0.9*$vdd || $f1 > 0.1*$vdd || $f2 > 0.1*$vdd} {
                error "gravik: arc Dis->F slew $s load $l: F not high before / low after (F=$f0 $f1 $f2 V)"
            }
            set t0 $t_dis_rel; set t1 $t_dis_win_end
        }
        set d [expr {[dict get $res m${k}_d] * 1e9}]
        set tr [expr {[dict get $res m${k}_tr] * 1e9}]
        if {$d <= 0 || $tr <= 0} { error "gravik: arc $rel->F non-positive delay/slew ($d, $tr ns)" }
        # energies in pJ: supply delivers -i(Vdd)
        set e [expr {-$vdd * [dict get $res m${k}_q] * 1e12}]
        set pb [expr {-$vdd * [dict get $res m${k}_ib]}]
        set pa [expr {-$vdd * [dict get $res m${k}_ia]}]
        set tm [dict get $j tmid]
        set e [expr {$e - ($pb * ($tm - $t0) + $pa * ($t1 - $tm)) * 1e3}]
        if {$type eq "rise"} { set e [expr {$e - $l * $vdd * $vdd}] }
        set key [list $rel [dict get $j when]]
        dict set data arcs $key type $type
        dict set data arcs $key delay [list $s $l] $d
        dict set data arcs $key slew [list $s $l] $tr
        dict set data arcs $key energy [list $s $l] $e
        # capacitances in pF
        set cr [expr {-[dict get $res m${k}_qr] / $vdd * 1e12}]
        if {![dict exists $rcap $rel] || $cr > [dict get $rcap $rel]} { dict set rcap $rel $cr }
        foreach p [dict get $j fallpins] {
            set cf [expr {[dict get $res m${k}_qf_[string tolower $p]] / $vdd * 1e12}]
            if {![dict exists $fcap $p] || $cf > [dict get $fcap $p]} { dict set fcap $p $cf }
        }
        if {$type eq "fall"} {
            set cf [expr {[dict get $res m${k}_qf_dis] / $vdd * 1e12}]
            if {![dict exists $fcap Dis] || $cf > [dict get $fcap Dis]} { dict set fcap Dis $cf }
        }
    }
    foreach p {A B C Ct Dis} {
        if {![dict exists $rcap $p] || ![dict exists $fcap $p]} {
            error "gravik: no capacitance measured for pin $p"
        }
        set r [dict get $rcap $p]; set f [dict get $fcap $p]
        if {$r <= 0 || $f <= 0} { error "gravik: pin $p capacitance not positive ($r, $f pF)" }
        dict set data cap $p [dict create rise $r fall $f]
    }
    return $data
}

# Cell function for a state (inputs high, Dis level).
proc ::gravik::liberty::logic {high dis} {
    if {$dis} { return 0 }
    set a [expr {"A" in $high}]; set b [expr {"B" in $high}]; set c [expr {"C" in $high}]
    if {"Ct" in $high} { return [expr {$a || $b || $c}] }
    return [expr {$a && $b && $c}]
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

# Liberty text for the data of one corner.
proc ::gravik::liberty::write_lib {data area {source {}}} {
    variable cell
    set cn [dict get $data corner]
    set c [corner $cn]
    set vdd [dict get $c vdd]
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
    lappend L "   Rise arcs A,B,C,Ct -> F: Dis falls, the `when` inputs rise, then the"
    lappend L "   related pin rises. Dis -> F: worst state, every input high (A B C Ct)."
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
    lappend L "    voltage_map (VPWR, [format %.2f $vdd]);"
    lappend L "    voltage_map (VPB, [format %.2f $vdd]);"
    lappend L "    voltage_map (VGND, 0.00);"
    lappend L "    voltage_map (VNB, 0.00);"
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
    foreach {p t} {VGND primary_ground VNB primary_ground VPB primary_power VPWR primary_power} {
        lappend L "        pg_pin (\"$p\") \{"
        lappend L "            pg_type : $t;"
        lappend L "            voltage_name : \"$p\";"
        lappend L "        \}"
    }
    foreach p {A B C Ct Dis} {
        set cr [dict get $data cap $p rise]; set cf [dict get $data cap $p fall]
        lappend L "        pin (\"$p\") \{"
        lappend L "            direction : input;"
        lappend L "            related_power_pin : \"VPWR\";"
        lappend L "            related_ground_pin : \"VGND\";"
        lappend L "            capacitance : [format %.6f [expr {max($cr, $cf)}]];"
        lappend L "            rise_capacitance : [format %.6f $cr];"
        lappend L "            fall_capacitance : [format %.6f $cf];"
        lappend L "            max_transition : [format %.4f [lindex $idx1 end]];"
        lappend L "        \}"
    }
    lappend L "        pin (\"F\") \{"
    lappend L "            direction : output;"
    lappend L "            related_power_pin : \"VPWR\";"
    lappend L "            related_ground_pin : \"VGND\";"
    lappend L "            function : \"!Dis&((Ct&(A|B|C))|(!Ct&A&B&C))\";"
    lappend L "            max_capacitance : [format %.4f [lindex $idx2 end]];"
    set tmpl "delay_template_${n}x$m"
    set etmpl "energy_template_${n}x$m"
    dict for {key a} [dict get $data arcs] {
        lassign $key rel when
        set ind "                "
        lappend L "            timing () \{"
        lappend L "                related_pin : \"$rel\";"
        if {[dict get $a type] eq "rise"} {
            lappend L "                timing_sense : positive_unate;"
            lappend L "                timing_type : combinational_rise;"
            lappend L "                when : \"$when\";"
            lappend L "                sdf_cond : \"[sdf_cond $when]\";"
            lappend L [table cell_rise $tmpl [dict get $a delay] $idx1 $idx2 $ind]
            lappend L [table rise_transition $tmpl [dict get $a slew] $idx1 $idx2 $ind]
        } else {
            lappend L "                timing_sense : negative_unate;"
            lappend L "                timing_type : combinational_fall;"
            lappend L [table cell_fall $tmpl [dict get $a delay] $idx1 $idx2 $ind]
            lappend L [table fall_transition $tmpl [dict get $a slew] $idx1 $idx2 $ind]
        }
        lappend L "            \}"
    }
    dict for {key a} [dict get $data arcs] {
        lassign $key rel when
        set ind "                "
        lappend L "            internal_power () \{"
        lappend L "                related_pin : \"$rel\";"
        if {[dict get $a type] eq "rise"} {
            lappend L "                when : \"$when\";"
            lappend L [table rise_power $etmpl [dict get $a energy] $idx1 $idx2 $ind]
        } else {
            lappend L [table fall_power $etmpl [dict get $a energy] $idx1 $idx2 $ind]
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
proc ::gravik::liberty::generate {corner_name netlist out {area {}} {dir {}}} {
    if {$area eq ""} { set area [cell_area] }
    if {$dir eq ""} { set dir [::gravik::build_dir liberty run $corner_name] }
    set data [characterize $corner_name $netlist $dir]
    ::gravik::util::writefile $out [write_lib $data $area $netlist]
    return $out
}

# Both corners, two ngspice runs at once. $netlists: dict corner -> netlist;
# $outs: dict corner -> output path.
proc ::gravik::liberty::generate_all {netlists outs {area {}} {tag run}} {
    if {$area eq ""} { set area [cell_area] }
    set decks {}; set jl {}; set cl {}
    foreach cn [dict keys $outs] {
        lassign [deck $cn [dict get $netlists $cn]] d jobs
        lappend decks [list [::gravik::build_dir liberty $tag $cn] char_$cn $d]
        lappend jl $jobs; lappend cl $cn
    }
    set results [::gravik::sim::run_many $decks 2]
    foreach cn $cl jobs $jl res $results {
        set data [reduce $cn $jobs $res]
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
# after pin(F)/, e.g. {timing[A|Ct&!B&!C|combinational_rise]}.
proc ::gravik::liberty::lookup {flat cell group table s l} {
    set want "/cell($cell)/pin(F)/$group/$table\("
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

# Key of the timing group of an arc.
proc ::gravik::liberty::timing_group {rel {when {}}} {
    if {$rel eq "Dis"} { return "timing\[Dis|combinational_fall\]" }
    return "timing\[$rel|$when|combinational_rise\]"
}
proc ::gravik::liberty::power_group {rel {when {}}} {
    if {$rel eq "Dis"} { return "internal_power\[Dis\]" }
    return "internal_power\[$rel|$when\]"
}

# ---------------------------------------------------------------- re-simulation

# Run a separately written bench: placeholders @MODELS@ (.lib line), @NETLIST@,
# @TEMP@, @VDD@, @VD@ (delay threshold), @VL@ @VH@ (slew thresholds) are
# filled from the corner and config. Returns the measures.
proc ::gravik::liberty::resim {bench corner_name netlist dir {extra {}}} {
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
    # the bench instantiates the cell by the documented port order
    set ports [::gravik::sim::subckt_ports $netlist gravik__and3or3_1]
    if {$ports ne {A B C Ct Dis VGND VNB VPB VPWR F}} {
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

# Time a path A -> F through one instance of the cell with OpenSTA.
# Returns a dict: arrival (ns), cell_delay (ns), edge (rise/fall of F),
# text (report).
proc ::gravik::liberty::sta_check {libfile dir {from A} {slew 0.1} {load 0.005}} {
    variable cell
    ::gravik::util::need_tool sta
    if {![file exists $libfile]} { error "gravik: no Liberty $libfile" }
    file mkdir $dir
    set v [file join $dir top.v]
    ::gravik::util::writefile $v [join [list \
        "module top (a, b, c, ct, dis, f);" \
        "  input a, b, c, ct, dis;" \
        "  output f;" \
        "  $cell u1 (.A(a), .B(b), .C(c), .Ct(ct), .Dis(dis), .F(f));" \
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
        "set_load $load \[get_ports f\]" \
        "report_checks -from \[get_ports $f\] -to \[get_ports f\] -path_delay max -digits 4" \
        "exit" ""] \n]
    set rc [catch {exec sta -no_splash -exit $tcl < /dev/null 2>@1} out]
    ::gravik::util::writefile [file join $dir sta.out] $out
    if {$rc} { error "gravik: sta failed: $out" }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(Error|Warning)} $line]} { error "gravik: sta: $line" }
    }
    if {![regexp "Startpoint: $f " $out] || ![regexp {Endpoint: f } $out]} {
        error "gravik: sta found no path $f -> f:\n$out"
    }
    if {![regexp {\n\s*([-0-9.]+)\s+([-0-9.]+)\s+(\^|v)\s+u1/F \(} $out -> d arr e]} {
        error "gravik: sta report has no u1/F line:\n$out"
    }
    if {![regexp {([-0-9.]+)\s+data arrival time} $out -> at]} {
        error "gravik: sta report has no data arrival time"
    }
    return [dict create cell_delay $d arrival $at edge [expr {$e eq "^" ? "rise" : "fall"}] text $out]
}

# ---------------------------------------------------------------- Verilog

# Verilog model with a specify block whose path delays are the cell_rise /
# cell_fall values of $libfile at table point (slew, load).
proc ::gravik::liberty::verilog_model {libfile slew load} {
    variable cell; variable rise_arcs
    set flat [read_flat $libfile]
    set L {}
    lappend L "// $cell: functional model of the crosstalk AND3-OR3 gate."
    lappend L "// Written by gravik/liberty.tcl (::gravik::liberty::verilog_model) from"
    lappend L "// [file tail $libfile]: each path delay is that Liberty's cell_rise (A,B,C,Ct -> F,"
    lappend L "// under the arc's `when` state) or cell_fall (Dis -> F) at input transition"
    lappend L "// $slew ns and load $load pF. F = !Dis & (Ct ? A|B|C : A&B&C); the protocol"
    lappend L "// (inputs low while Dis is high, rising at most once per evaluation) is not"
    lappend L "// checked by this model."
    lappend L "`timescale 1ns/1ps"
    lappend L "module $cell (A, B, C, Ct, Dis, F);"
    lappend L "  input A, B, C, Ct, Dis;"
    lappend L "  output F;"
    lappend L "  assign F = !Dis & (Ct ? (A | B | C) : (A & B & C));"
    lappend L "  specify"
    foreach arc $rise_arcs {
        lassign $arc rel side when
        set d [lookup $flat $cell [timing_group $rel $when] cell_rise $slew $load]
        # Liberty "X&!Y" is Verilog "X && !Y"
        set cond [join [split $when &] { && }]
        lappend L "    if ($cond) ($rel => F) = [format %.6f $d];"
    }
    set d [lookup $flat $cell [timing_group Dis {}] cell_fall $slew $load]
    lappend L "    (Dis => F) = [format %.6f $d];"
    lappend L "  endspecify"
    lappend L "endmodule"
    return [join $L \n]\n
}

# Delays in the specify block of a Verilog model: dict {rel cond} -> value.
proc ::gravik::liberty::verilog_delays {vfile} {
    if {![file exists $vfile]} { error "gravik: no Verilog model $vfile" }
    set t [::gravik::util::readfile $vfile]
    if {![regexp {specify(.*?)endspecify} $t -> body]} { error "gravik: $vfile has no specify block" }
    set out [dict create]
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^if \((.*)\) \((\w+) => F\) = ([0-9.]+);$} $line -> cond rel d]} {
            dict set out [list $rel $cond] $d
        } elseif {[regexp {^\((\w+) => F\) = ([0-9.]+);$} $line -> rel d]} {
            dict set out [list $rel {}] $d
        } else {
            error "gravik: $vfile: unread specify line '$line'"
        }
    }
    return $out
}
