#!/usr/bin/env tclsh
# Kit comparison of the second lab's cell: gravik__thinv_1, the low-trip
# threshold inverter (nfet_01v8_lvt pull-down, pfet_01v8_hvt pull-up),
# beside the kit's sky130_fd_sc_hs__inv_1.
#
# Our cell is built from labs/thinv/reference.tcl (gravik/template.tcl) and
# both cells are extracted by Magic at the RC style nom (gravik/extract.tcl:
# ours from the built GDS, the kit's from the hs GDS). The same benches run
# on both cells in ngspice (gravik/sim.tcl, one thread a run, at most two
# runs at once):
#   * trip: a DC sweep of A, the A level where Y crosses VDD/2, at the
#     margin's processes x temperatures (VDD from the margin), output loaded
#     by one extracted inv_1; its spread = greatest - least over the corners;
#   * leakage: DC, A held at 0 and at VDD, VPWR power (the average of a
#     constant), corner tt_027C_1v80, output loaded by one inv_1;
#   * transient at tt_027C_1v80: A rises then falls (linear ramp, 0.1 ns
#     from 20 to 80 %), Y loaded by 1 or 4 extracted inv_1 inputs whose
#     outputs are loaded by nothing; delays (A 50 % to Y 50 %), output
#     transitions (the slew thresholds of the Liberty configuration), the
#     charge the A source delivers on each edge / VDD (fanout 1), the VPWR
#     energy of the full cycle (fanout 1) with the static energy of the
#     two states (leakage x time held) subtracted and listed apart.
# Size: transistors from the extracted netlists, width and area from
# FIXED_BBOX of the built cell (or views/lef/gravik__thinv_1.lef when it
# exists) and the hs LEF.
#
# Run as a script it writes docs/reports/thinv_kit_comparison.md:
#   tclsh scripts/kit_compare_thinv.tcl
# tests/cells/kit_thinv.test sources it (procedures only) and reruns the
# figures. Run folders go under $KITINV_WORK (default /tmp/kitinv_work).
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik

namespace eval ::gravik::kitinv {
    variable cell gravik__thinv_1
    variable kit sky130_fd_sc_hs__inv_1
    variable ports {A VGND VNB VPB VPWR Y}
    variable script [file join $::gravik::root labs thinv reference.tcl]
    variable corner tt_027C_1v80
    variable slew_ns 0.1
    variable fanouts {1 4}
    # transient timeline (ns): A rises at t_rise, falls at t_fall; the
    # energy window is one full input cycle, from e_from to t_stop
    variable t_rise 1.0
    variable t_fall 4.0
    variable t_stop 7.0
    variable e_from 0.5
    # input charge is integrated from the edge's start over ramp + q_after
    variable q_after 0.5
    variable max_step_ps 2
    variable dc_step 0.0005
}

proc ::gravik::kitinv::work {args} {
    if {[info exists ::env(KITINV_WORK)]} { set w $::env(KITINV_WORK) } else { set w /tmp/kitinv_work }
    return [file join $w {*}$args]
}

# Greatest minus least of a list of numbers.
proc ::gravik::kitinv::spread {values} {
    if {![llength $values]} { error "gravik: spread of no values" }
    set lo [lindex $values 0]; set hi $lo
    foreach v $values {
        if {![string is double -strict $v]} { error "gravik: spread of a non-number '$v'" }
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    return [expr {$hi - $lo}]
}

# Transistors (X lines of sky130_fd_pr FETs) of a netlist.
proc ::gravik::kitinv::transistors {netlist} {
    set n 0
    foreach line [::gravik::extract::logical_lines $netlist] {
        if {[regexp -nocase {^X\S*\s.*\msky130_fd_pr__[np]fet} $line]} { incr n }
    }
    return $n
}

# Width (um) of a macro from a LEF's SIZE.
proc ::gravik::kitinv::lef_size {lef cellname} {
    if {![file exists $lef]} { error "gravik: no LEF $lef" }
    set t [::gravik::util::readfile $lef]
    if {![regexp "MACRO\\s+$cellname\\M(.*?)END\\s+$cellname\\M" $t -> body]} {
        error "gravik: LEF $lef has no MACRO $cellname"
    }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> w h]} {
        error "gravik: LEF macro $cellname has no SIZE"
    }
    return [list $w $h]
}

# Width and height (um) of FIXED_BBOX in a .mag file (magscale a b: one
# internal unit is a/b lambda, lambda 0.01 um in sky130A). The height must
# be the row height.
proc ::gravik::kitinv::mag_bbox {mag} {
    if {![file exists $mag]} { error "gravik: no layout $mag" }
    set t [::gravik::util::readfile $mag]
    set a 1; set b 1
    regexp -line {^magscale\s+(\d+)\s+(\d+)\s*$} $t -> a b
    if {![regexp -line {^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $t -> x1 y1 x2 y2]} {
        error "gravik: $mag has no FIXED_BBOX"
    }
    set u [expr {0.01 * $a / double($b)}]
    set w [expr {($x2 - $x1) * $u}]
    set h [expr {($y2 - $y1) * $u}]
    if {abs($h - [::gravik::cfg template row_height]) > 1e-6} {
        error "gravik: FIXED_BBOX of $mag is [format %.3f $h] um high, not the row height"
    }
    return [list $w $h]
}

# Sites of a width (um); a width off the site grid is an error.
proc ::gravik::kitinv::sites {w} {
    set sw [::gravik::cfg template site_width]
    set n [expr {$w / $sw}]
    if {abs($n - round($n)) > 1e-6} { error "gravik: width $w um is not a whole number of $sw um sites" }
    return [expr {int(round($n))}]
}

# The RC style of the comparison (the corner's).
proc ::gravik::kitinv::rc {} {
    variable corner
    return [dict get [::gravik::liberty::corner $corner] rc]
}

# Build our cell from its script and extract it. Returns a dict:
# netlist, width, height, area, area_src, source.
proc ::gravik::kitinv::ours {dir {script {}}} {
    variable cell
    if {$script eq ""} { set script $::gravik::kitinv::script }
    set dir [file normalize $dir]
    set cdir [::gravik::template::build $script $cell [file join $dir cell]]
    set gds [file join $cdir $cell.gds]
    set nl [::gravik::extract::rc_netlist $gds $cell [rc] [file join $dir extract]]
    set lef [::gravik::liberty::lef_path $cell]
    if {[file exists $lef]} {
        lassign [lef_size $lef $cell] w h
        set src "LEF SIZE ([file join views lef [file tail $lef]])"
    } else {
        lassign [mag_bbox [file join $cdir $cell.mag]] w h
        set src "FIXED_BBOX x [::gravik::cfg template row_height]"
    }
    set rel [string map [list $::gravik::root/ ""] [file normalize $script]]
    return [dict create netlist $nl width $w height $h area [expr {$w * $h}] area_src $src source $rel]
}

# Extract a kit cell from the hs GDS into $dir. Returns the netlist path.
proc ::gravik::kitinv::kit_netlist {dir {kcell {}}} {
    if {$kcell eq ""} { set kcell $::gravik::kitinv::kit }
    set gds [::gravik::util::hs_gds]
    if {![file exists $gds]} { error "gravik: no kit GDS $gds" }
    return [::gravik::extract::rc_netlist $gds $kcell [rc] [file join [file normalize $dir] $kcell]]
}

# The kit cell's size: dict netlist width height area area_src.
proc ::gravik::kitinv::kit_size {netlist {kcell {}}} {
    if {$kcell eq ""} { set kcell $::gravik::kitinv::kit }
    lassign [lef_size [::gravik::util::hs_lef] $kcell] w h
    return [dict create netlist $netlist width $w height $h area [expr {$w * $h}] area_src "hs LEF SIZE"]
}

# Connection list of an instance of $sub (ports read from $netlist) from a
# dict port -> node; a port of the inverter set missing or extra is an error.
proc ::gravik::kitinv::conn {netlist sub map} {
    set ports [::gravik::sim::subckt_ports $netlist $sub]
    if {[lsort $ports] ne [lsort $::gravik::kitinv::ports]} {
        error "gravik: $netlist: .subckt $sub has ports {$ports}, expected the set {$::gravik::kitinv::ports}"
    }
    return [lmap p $ports {dict get $map $p}]
}

# An inverter instance: DUT $sub with input node $a, output y$k, its own
# supply Vdd$k, and $fo loads (the kit inverter, supplied by vpl, outputs
# unconnected).
proc ::gravik::kitinv::dut {k sub netlist a fo kitnl vdd} {
    variable kit
    set L {}
    lappend L "Vdd$k vp$k 0 [::gravik::liberty::fmt $vdd]"
    set m [dict create A $a Y y$k VPWR vp$k VPB vp$k VGND 0 VNB 0]
    lappend L "X$k [join [conn $netlist $sub $m] { }] $sub"
    for {set j 1} {$j <= $fo} {incr j} {
        set m [dict create A y$k Y yl${k}_$j VPWR vpl VPB vpl VGND 0 VNB 0]
        lappend L "Xl${k}_$j [join [conn $kitnl $kit $m] { }] $kit"
    }
    return $L
}

proc ::gravik::kitinv::includes {nets} {
    set L {}
    foreach n [lsort -unique [lmap x $nets {file normalize $x}]] { lappend L ".include $n" }
    return $L
}

# DC deck at one process/temperature: the trip of both cells (shared A
# swept). who: list of {tag sub netlist}. Returns the deck.
proc ::gravik::kitinv::trip_deck {process temp vdd who kitnl} {
    variable dc_step
    set half [::gravik::liberty::fmt [expr {$vdd / 2.0}]]
    set L [list "* gravik thinv kit comparison: trip, $process $temp C, VDD $vdd" \
        [::gravik::sim::model_line $process] {*}[includes [concat [lmap w $who {lindex $w 2}] [list $kitnl]]] \
        ".temp $temp" ".option tnom=27 reltol=1e-4" \
        "Vpl vpl 0 [::gravik::liberty::fmt $vdd]" "Va a 0 0"]
    set k 0
    foreach w $who {
        lassign $w tag sub nl
        incr k
        lappend L {*}[dut $k $sub $nl a 1 $kitnl $vdd]
    }
    lappend L ".dc Va 0 [::gravik::liberty::fmt $vdd] $dc_step"
    set k 0
    foreach w $who {
        incr k
        lappend L ".meas dc [lindex $w 0]_trip find v(a) when v(y$k)=$half"
    }
    lappend L ".control" "set num_threads=1" ".endc" ".end" ""
    return [join $L \n]
}

# DC deck of the leakage at a Liberty corner: A held at 0 and at VDD.
proc ::gravik::kitinv::leak_deck {cname who kitnl} {
    set c [::gravik::liberty::corner $cname]
    set vdd [dict get $c vdd]
    set L [list "* gravik thinv kit comparison: leakage, $cname" \
        [::gravik::sim::model_line [dict get $c process]] {*}[includes [concat [lmap w $who {lindex $w 2}] [list $kitnl]]] \
        ".temp [dict get $c temp]" ".option tnom=27 reltol=1e-4" \
        "Vpl vpl 0 [::gravik::liberty::fmt $vdd]" "Vlo lo 0 0" "Vhi hi 0 [::gravik::liberty::fmt $vdd]" \
        "Vdummy dummy 0 0" "Rdummy dummy 0 1k"]
    set k 0; set meas {}
    foreach w $who {
        lassign $w tag sub nl
        foreach {st node} {0 lo 1 hi} {
            incr k
            lappend L {*}[dut $k $sub $nl $node 1 $kitnl $vdd]
            lappend meas ".meas dc ${tag}_i$st find i(vdd$k) at=0.5"
        }
    }
    lappend L ".dc Vdummy 0 1 1" {*}$meas ".control" "set num_threads=1" ".endc" ".end" ""
    return [join $L \n]
}

# Transient deck at a Liberty corner: for each cell and fanout, one
# instance with its own A source. Returns the deck.
proc ::gravik::kitinv::tran_deck {cname who kitnl} {
    variable slew_ns; variable fanouts; variable t_rise; variable t_fall
    variable t_stop; variable e_from; variable q_after; variable max_step_ps
    set c [::gravik::liberty::corner $cname]
    set vdd [dict get $c vdd]
    set f ::gravik::liberty::fmt
    set r [::gravik::liberty::ramp_ns $slew_ns]
    set vd [$f [expr {$vdd * [::gravik::cfg liberty delay_pct] / 100.0}]]
    set vl [$f [expr {$vdd * [::gravik::cfg liberty slew_lower_pct] / 100.0}]]
    set vh [$f [expr {$vdd * [::gravik::cfg liberty slew_upper_pct] / 100.0}]]
    set L [list "* gravik thinv kit comparison: transient, $cname, input slew $slew_ns ns" \
        [::gravik::sim::model_line [dict get $c process]] {*}[includes [concat [lmap w $who {lindex $w 2}] [list $kitnl]]] \
        ".temp [dict get $c temp]" ".option tnom=27 method=gear" \
        "Vpl vpl 0 [$f $vdd]"]
    set meas {}
    set k 0
    foreach w $who {
        lassign $w tag sub nl
        foreach fo $fanouts {
            incr k
            set pwl [list 0 0 [$f ${t_rise}e-9] 0 [$f [expr {($t_rise + $r) * 1e-9}]] [$f $vdd] \
                [$f ${t_fall}e-9] [$f $vdd] [$f [expr {($t_fall + $r) * 1e-9}]] 0]
            lappend L "Va$k a$k 0 pwl([join $pwl { }])"
            lappend L {*}[dut $k $sub $nl a$k $fo $kitnl $vdd]
            set p ${tag}_f$fo
            lappend meas \
                ".meas tran ${p}_tphl trig v(a$k) val=$vd rise=1 targ v(y$k) val=$vd fall=1" \
                ".meas tran ${p}_tplh trig v(a$k) val=$vd fall=1 targ v(y$k) val=$vd rise=1" \
                ".meas tran ${p}_tf trig v(y$k) val=$vh fall=1 targ v(y$k) val=$vl fall=1" \
                ".meas tran ${p}_tr trig v(y$k) val=$vl rise=1 targ v(y$k) val=$vh rise=1"
            if {$fo == 1} {
                lappend meas \
                    ".meas tran ${p}_qr integ i(va$k) from=[$f ${t_rise}e-9] to=[$f [expr {($t_rise + $r + $q_after) * 1e-9}]]" \
                    ".meas tran ${p}_qf integ i(va$k) from=[$f ${t_fall}e-9] to=[$f [expr {($t_fall + $r + $q_after) * 1e-9}]]" \
                    ".meas tran ${p}_e integ i(vdd$k) from=[$f ${e_from}e-9] to=[$f ${t_stop}e-9]"
            }
            # settled levels: Y high before A rises and at the end, low before A falls
            lappend meas \
                ".meas tran ${p}_y0 find v(y$k) at=[$f ${t_rise}e-9]" \
                ".meas tran ${p}_y1 find v(y$k) at=[$f ${t_fall}e-9]" \
                ".meas tran ${p}_y2 find v(y$k) at=[$f ${t_stop}e-9]"
        }
    }
    lappend L ".tran 1p [$f ${t_stop}e-9] 0 [$f ${max_step_ps}e-12]" {*}$meas \
        ".control" "set num_threads=1" ".endc" ".end" ""
    return [join $L \n]
}

# The margin's corners: list of {process temp}.
proc ::gravik::kitinv::trip_corners {} {
    set out {}
    foreach p [::gravik::cfg margin processes] {
        foreach t [::gravik::cfg margin temperatures] { lappend out [list $p $t] }
    }
    return $out
}

# Run the comparison. o: the dict of [ours] (netlist, width, area ...);
# kitnl: the extracted kit inverter. Every deck in its own folder under
# $dir. Returns the figures:
#   {ours|kit} trip {{process temp} V ...}, spread, least, greatest (V)
#   {ours|kit} f1|f4 {tplh tphl tr tf} (s)
#   {ours|kit} cin_rise cin_fall (F), leak0 leak1 (W),
#   {ours|kit} e_total e_static e_dyn (J)
#   {ours|kit} transistors width sites area area_src
proc ::gravik::kitinv::run {dir o kitnl} {
    variable cell; variable kit; variable corner; variable fanouts
    variable t_rise; variable t_fall; variable t_stop; variable e_from; variable slew_ns
    set dir [file normalize $dir]
    foreach nl [list [dict get $o netlist] $kitnl] {
        if {![file exists $nl]} { error "gravik: no netlist $nl" }
    }
    set who [list [list ours $cell [dict get $o netlist]] [list kit $kit $kitnl]]
    set vdd_m [::gravik::cfg margin vdd]
    set decks {}
    foreach pt [trip_corners] {
        lassign $pt p t
        lappend decks [list [file join $dir sim trip_${p}_$t] trip [trip_deck $p $t $vdd_m $who $kitnl]]
    }
    lappend decks [list [file join $dir sim leak_$corner] leak [leak_deck $corner $who $kitnl]]
    lappend decks [list [file join $dir sim tran_$corner] tran [tran_deck $corner $who $kitnl]]
    set res [::gravik::sim::run_many $decks 2]

    set c [::gravik::liberty::corner $corner]
    set vdd [dict get $c vdd]
    set out [dict create]
    set i 0
    foreach pt [trip_corners] {
        set rr [lindex $res $i]; incr i
        foreach tag {ours kit} {
            set v [dict get $rr ${tag}_trip]
            if {$v <= 0 || $v >= $vdd_m} { error "gravik: $tag trip $v V at $pt is outside the supply" }
            dict set out $tag trip $pt $v
        }
    }
    set rl [lindex $res $i]; incr i
    set rt [lindex $res $i]
    set r [::gravik::liberty::ramp_ns $slew_ns]
    foreach tag {ours kit} {
        set trips [dict values [dict get $out $tag trip]]
        dict set out $tag spread [spread $trips]
        dict set out $tag least [::tcl::mathfunc::min {*}$trips]
        dict set out $tag greatest [::tcl::mathfunc::max {*}$trips]
        foreach st {0 1} {
            set p [expr {-$vdd * [dict get $rl ${tag}_i$st]}]
            dict set out $tag leak$st $p
        }
        foreach fo $fanouts {
            set p ${tag}_f$fo
            foreach {m want} {y0 1 y1 0 y2 1} {
                set v [dict get $rt ${p}_$m]
                if {abs($v - $want * $vdd) > 0.05 * $vdd} {
                    error "gravik: $tag fanout $fo: Y is not settled in the transient ([string map {y0 "before A rises" y1 "before A falls" y2 "at the end"} $m]: $v V)"
                }
            }
            foreach {k m} {tplh tplh tphl tphl tr tr tf tf} {
                set v [dict get $rt ${p}_$m]
                if {$v <= 0} { error "gravik: $tag fanout $fo $k is not positive ($v)" }
                dict set out $tag f$fo $k $v
            }
        }
        set cr [expr {-[dict get $rt ${tag}_f1_qr] / $vdd}]
        set cf [expr {[dict get $rt ${tag}_f1_qf] / $vdd}]
        if {$cr <= 0 || $cf <= 0} { error "gravik: $tag input capacitance not positive ($cr, $cf F)" }
        dict set out $tag cin_rise $cr
        dict set out $tag cin_fall $cf
        set etot [expr {-$vdd * [dict get $rt ${tag}_f1_e]}]
        # time held in each state inside the window, split at the input's 50 %
        set t1 [expr {$t_rise + $r / 2.0}]
        set t2 [expr {$t_fall + $r / 2.0}]
        set hold0 [expr {(($t1 - $e_from) + ($t_stop - $t2)) * 1e-9}]
        set hold1 [expr {($t2 - $t1) * 1e-9}]
        set est [expr {[dict get $out $tag leak0] * $hold0 + [dict get $out $tag leak1] * $hold1}]
        dict set out $tag e_total $etot
        dict set out $tag e_static $est
        dict set out $tag e_dyn [expr {$etot - $est}]
    }
    foreach {tag sz} [list ours $o kit [kit_size $kitnl]] {
        dict set out $tag transistors [transistors [dict get $sz netlist]]
        dict set out $tag width [dict get $sz width]
        dict set out $tag sites [sites [dict get $sz width]]
        dict set out $tag area [dict get $sz area]
        dict set out $tag area_src [dict get $sz area_src]
    }
    dict set out source [expr {[dict exists $o source] ? [dict get $o source] : "?"}]
    return $out
}

# Verdict word for a pair where the lower figure is the better one.
# %.1f without a negative zero.
proc ::gravik::kitinv::f1 {x} {
    set s [format %.1f $x]
    if {$s eq "-0.0"} { set s 0.0 }
    return $s
}

proc ::gravik::kitinv::lower_better {o k} {
    if {$o < $k} { return better } elseif {$o > $k} { return worse } else { return equal }
}

# The report (Markdown). r: the figures of [run].
proc ::gravik::kitinv::report {r date command} {
    variable cell; variable kit; variable corner; variable slew_ns; variable fanouts
    variable t_rise; variable t_fall; variable t_stop; variable e_from
    set c [::gravik::liberty::corner $corner]
    set vdd [dict get $c vdd]
    set lo [::gravik::cfg liberty slew_lower_pct]; set hi [::gravik::cfg liberty slew_upper_pct]
    set O $cell; set K $kit
    set verdicts {}
    set L {}
    lappend L "# Kit comparison: $O beside $K"
    lappend L ""
    lappend L "$O, the low-trip threshold inverter of the second lab, built from"
    lappend L "[dict get $r source] (gravik/template.tcl) and extracted by Magic (gravik/extract.tcl,"
    lappend L "RC style [dict get $c rc]); $K extracted from the hs GDS the same way. Both"
    lappend L "netlists run through the same ngspice benches (scripts/kit_compare_thinv.tcl;"
    lappend L "one thread a run, at most two runs at once). The kit's Liberty is not used."
    lappend L ""
    lappend L "Run: $date, command `$command`. Every figure below comes from that one run."
    lappend L ""
    lappend L "Bench: SKY130 models of gravik/sim.tcl. Trip: DC sweep of A, the A level where Y"
    lappend L "crosses VDD/2, VDD [format %.2f [::gravik::cfg margin vdd]] V, at the margin's processes"
    lappend L "([join [::gravik::cfg margin processes] {, }]) and temperatures ([join [::gravik::cfg margin temperatures] {, }] C), Y loaded"
    lappend L "by one extracted $K. The other figures at $corner ([dict get $c process], [dict get $c temp] C,"
    lappend L "VDD [format %.2f $vdd] V): A rises at $t_rise ns and falls at $t_fall ns, a linear ramp of $slew_ns ns"
    lappend L "from $lo to $hi % of VDD, Y loaded by 1 or 4 extracted $K inputs whose outputs are"
    lappend L "loaded by nothing (the loads have their own supply). Delays: A 50 % to Y 50 %;"
    lappend L "transitions: Y between $lo and $hi % of VDD."
    lappend L ""
    lappend L "## Size"
    lappend L ""
    lappend L "Transistors from the extracted netlists; width and area from the source named in the"
    lappend L "last column; sites of [::gravik::cfg template site_width] um. Not ngspice figures."
    lappend L ""
    lappend L "| cell | transistors | width (um) | sites | area (um2) | area from |"
    lappend L "| --- | --- | --- | --- | --- | --- |"
    foreach {tag name} [list ours $O kit $K] {
        lappend L "| $name | [dict get $r $tag transistors] | [format %.2f [dict get $r $tag width]] | [dict get $r $tag sites] | [format %.4f [dict get $r $tag area]] | [dict get $r $tag area_src] |"
    }
    lappend L ""
    lappend L "## Trip point (ngspice, DC)"
    lappend L ""
    lappend L "A level (mV) where Y crosses VDD/2; RC style [dict get $c rc]. Spread = greatest - least over the six corners."
    lappend L ""
    lappend L "| corner | $O (mV) | $K (mV) | $O - $K (mV) |"
    lappend L "| --- | --- | --- | --- |"
    foreach pt [trip_corners] {
        lassign $pt p t
        set vo [expr {[dict get $r ours trip $pt] * 1000}]
        set vk [expr {[dict get $r kit trip $pt] * 1000}]
        lappend L "| $p $t C | [f1 $vo] | [f1 $vk] | [f1 [expr {$vo - $vk}]] |"
    }
    foreach {row key} {greatest greatest least least "spread (greatest - least)" spread} {
        set vo [expr {[dict get $r ours $key] * 1000}]
        set vk [expr {[dict get $r kit $key] * 1000}]
        lappend L "| $row | [f1 $vo] | [f1 $vk] | [f1 [expr {$vo - $vk}]] |"
    }
    lappend L ""
    lappend L "## Timing (ngspice, $corner)"
    lappend L ""
    lappend L "Y rise delay: A falling 50 % to Y rising 50 %; Y fall delay: A rising 50 % to Y falling 50 %."
    lappend L ""
    lappend L "| figure | $O (ps) | $K (ps) | $O / $K |"
    lappend L "| --- | --- | --- | --- |"
    foreach fo $fanouts {
        foreach {key what} {tplh "Y rise delay" tphl "Y fall delay" tr "Y rise transition" tf "Y fall transition"} {
            set vo [expr {[dict get $r ours f$fo $key] * 1e12}]
            set vk [expr {[dict get $r kit f$fo $key] * 1e12}]
            lappend L "| $what, fanout $fo | [format %.1f $vo] | [format %.1f $vk] | [format %.3f [expr {$vo / $vk}]] |"
            lappend verdicts [list "$what at fanout $fo" [lower_better $vo $vk] [format "%.1f ps against %.1f ps" $vo $vk]]
        }
    }
    lappend L ""
    lappend L "## Input capacitance (ngspice, $corner)"
    lappend L ""
    lappend L "Charge the A source delivers during its edge (from the edge's start to 0.5 ns after its end) / VDD,"
    lappend L "Y loaded at fanout 1."
    lappend L ""
    lappend L "| edge | $O (fF) | $K (fF) | $O / $K |"
    lappend L "| --- | --- | --- | --- |"
    foreach {key what} {cin_rise "A rising" cin_fall "A falling"} {
        set vo [expr {[dict get $r ours $key] * 1e15}]
        set vk [expr {[dict get $r kit $key] * 1e15}]
        lappend L "| $what | [format %.4f $vo] | [format %.4f $vk] | [format %.3f [expr {$vo / $vk}]] |"
        lappend verdicts [list "input capacitance, $what" [lower_better $vo $vk] [format "%.4f fF against %.4f fF" $vo $vk]]
    }
    lappend L ""
    lappend L "## Leakage (ngspice, DC, $corner)"
    lappend L ""
    lappend L "VPWR power with A held (the DC operating point: the average of a constant), Y loaded at fanout 1."
    lappend L ""
    lappend L "| state | $O (pW) | $K (pW) | $O / $K |"
    lappend L "| --- | --- | --- | --- |"
    foreach {key what} {leak0 "A=0 (Y=1)" leak1 "A=1 (Y=0)"} {
        set vo [expr {[dict get $r ours $key] * 1e12}]
        set vk [expr {[dict get $r kit $key] * 1e12}]
        lappend L "| $what | [format %.4g $vo] | [format %.4g $vk] | [format %.3f [expr {$vo / $vk}]] |"
        lappend verdicts [list "leakage, $what" [lower_better $vo $vk] "[format %.4g $vo] pW against [format %.4g $vk] pW"]
    }
    lappend L ""
    lappend L "## Energy (ngspice, $corner)"
    lappend L ""
    lappend L "VPWR energy over one full input cycle (A rises and falls, $e_from to $t_stop ns), Y loaded at fanout 1."
    lappend L "The static energy (each state's leakage power x the time the window holds it, split at A's 50 %"
    lappend L "crossings) is subtracted from the per-cycle figure and listed apart."
    lappend L ""
    lappend L "| figure | $O (fJ) | $K (fJ) | $O / $K |"
    lappend L "| --- | --- | --- | --- |"
    foreach {key what} {e_total "supply energy of the window" e_static "static part (subtracted)" e_dyn "energy per rise+fall of A"} {
        set vo [expr {[dict get $r ours $key] * 1e15}]
        set vk [expr {[dict get $r kit $key] * 1e15}]
        set fm [expr {$key eq "e_static" ? "%.3e" : "%.4f"}]
        lappend L "| $what | [format $fm $vo] | [format $fm $vk] | [format %.3f [expr {$vo / $vk}]] |"
    }
    set vo [expr {[dict get $r ours e_dyn] * 1e15}]; set vk [expr {[dict get $r kit e_dyn] * 1e15}]
    lappend verdicts [list "energy per rise+fall" [lower_better $vo $vk] [format "%.4f fJ against %.4f fJ" $vo $vk]]
    lappend L ""
    # size and trip verdicts
    foreach {key what u fm} {area area " um2" %.4f sites width " sites" %d transistors transistors "" %d} {
        set vo [dict get $r ours $key]; set vk [dict get $r kit $key]
        lappend verdicts [list $what [lower_better $vo $vk] "[format $fm $vo]$u against [format $fm $vk]$u"]
    }
    set so [expr {[dict get $r ours spread] * 1000}]; set sk [expr {[dict get $r kit spread] * 1000}]
    lappend verdicts [list "trip spread over the six corners" [lower_better $so $sk] [format "%.1f mV against %.1f mV" $so $sk]]
    lappend L "## Beside $K"
    lappend L ""
    lappend L "Lower is better for every figure below (a smaller trip spread, delay, transition, input"
    lappend L "capacitance, leakage, energy, area, site count, transistor count)."
    lappend L ""
    foreach w {better worse equal} {
        set items [lsearch -all -inline -index 1 $verdicts $w]
        if {![llength $items]} continue
        set head [dict get {better "better than" worse "worse than" equal "the same as"} $w]
        lappend L "- $head $K: [join [lmap x $items {format "%s (%s)" [lindex $x 0] [lindex $x 2]}] {; }]."
    }
    set tl [expr {[dict get $r ours least] * 1000}]; set tk [expr {[dict get $r kit least] * 1000}]
    set gl [expr {[dict get $r ours greatest] * 1000}]; set gk [expr {[dict get $r kit greatest] * 1000}]
    lappend L "- trip point (not better or worse by itself): $O trips between [format %.1f $tl] and [format %.1f $gl] mV,"
    lappend L "  $K between [format %.1f $tk] and [format %.1f $gk] mV."
    lappend L ""
    lappend L "## Targets of the specification"
    lappend L ""
    lappend L "| target | $O | $K | met |"
    lappend L "| --- | --- | --- | --- |"
    lappend L "| trip spread over the six corners no larger than $K's (mV) | [format %.1f $so] | [format %.1f $sk] | [expr {$so <= $sk ? "yes" : "no"}] |"
    lappend L "| fewer sites than $K's | [dict get $r ours sites] | [dict get $r kit sites] | [expr {[dict get $r ours sites] < [dict get $r kit sites] ? "yes" : "no"}] |"
    lappend L ""
    return [join $L \n]
}

# Figures of a report: dict "section|row|column" -> number, from every
# table; the section is the heading's first word.
proc ::gravik::kitinv::read_report {file} {
    if {![file exists $file]} { error "gravik: no report $file" }
    set text [::gravik::util::readfile $file]
    set sec ""; set cols {}
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^## (\S+)} $line -> sec]} { set cols {}; continue }
        if {![string match "|*" $line]} continue
        set cells [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[lindex $cells 0] eq "---"} continue
        if {![llength $cols]} { set cols $cells; continue }
        foreach col [lrange $cols 1 end] v [lrange $cells 1 end] {
            if {[string is double -strict $v]} { dict set out "$sec|[lindex $cells 0]|$col" $v }
        }
    }
    foreach s {Size Trip Timing Input Leakage Energy} {
        if {![llength [dict keys $out "$s|*"]]} { error "gravik: report $file has no $s table" }
    }
    if {![regexp {Run: (\d{4}-\d\d-\d\d[^,]*), command `([^`]+)`} $text]} {
        error "gravik: report $file does not name its run (date, command)"
    }
    return $out
}

# Figures of two reports compared: each within rel_pct % (or 0.5 ps, 0.5 mV
# in the columns of those units, when larger), plus half the last printed
# digit. Returns the differences (empty when all agree).
proc ::gravik::kitinv::compare_reports {a b {rel_pct 2.0}} {
    set abs [dict create (ps) 0.5 (mV) 0.5]
    set ra [read_report $a]
    set rb [read_report $b]
    set out {}
    dict for {k v} $ra {
        if {![dict exists $rb $k]} { lappend out "missing in the fresh run: $k"; continue }
        set w [dict get $rb $k]
        set tol [expr {abs($w) * $rel_pct / 100.0}]
        foreach {u x} $abs { if {[string match "*$u" $k]} { set tol [expr {max($tol, $x)}] } }
        if {[regexp {\.(\d+)(?:e[-+]?\d+)?$} $v -> dec]} {
            if {[regexp {e([-+]?\d+)$} $v -> ex]} {
                set tol [expr {$tol + 0.5 * 10.0 ** ($ex - [string length $dec])}]
            } else {
                set tol [expr {$tol + 0.5 * 10.0 ** -[string length $dec]}]
            }
        }
        if {abs($v - $w) > $tol} { lappend out "$k: report $v, fresh $w" }
    }
    dict for {k v} $rb { if {![dict exists $ra $k]} { lappend out "missing in the report: $k" } }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set t0 [clock milliseconds]
    set dir [::gravik::kitinv::work report_[pid]]
    file delete -force $dir
    set o [::gravik::kitinv::ours [file join $dir ours]]
    set knl [::gravik::kitinv::kit_netlist [file join $dir kit]]
    set r [::gravik::kitinv::run $dir $o $knl]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set f [file join $::gravik::root docs reports thinv_kit_comparison.md]
    ::gravik::util::writefile $f [::gravik::kitinv::report $r $date "tclsh scripts/kit_compare_thinv.tcl"]\n
    puts "wrote $f ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s; runs in $dir)"
}
