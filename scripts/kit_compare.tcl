#!/usr/bin/env tclsh
# Kit comparison (gate 6, h): gravik__and3or3_1 against its CMOS equivalent
# in the kit, sky130_fd_sc_hs__and3_1 + or3_1 + mux2_1 (F = Ct ? or3 : and3).
# The kit cells are extracted from the hs GDS with Magic (the extraction of
# gravik/extract.tcl at the tt corner's RC style, into build/liberty/kit),
# and both circuits are simulated by ngspice with the same bench (the
# Liberty characterization's instances and timeline, one table point):
# delay of each rise arc, F's fall after the reset, energy per evaluation
# cycle (supply and input drivers), static power in the evaluated state.
# Run as a script it writes docs/reports/kit_comparison.md:
#   tclsh scripts/kit_compare.tcl
# tests/cells/kit.test sources it and reruns the figures.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require gravik

namespace eval ::gravik::kit {
    variable cells {sky130_fd_sc_hs__and3_1 sky130_fd_sc_hs__or3_1 sky130_fd_sc_hs__mux2_1}
    variable corner tt_027C_1v80
    variable point {0.1 0.005}
    # bench cases: name, related pin, side inputs high
    variable cases {
        {A_or  A  {Ct}}
        {A_and A  {B C}}
        {Ct    Ct {A}}
    }
}

# Transistors (X lines of sky130_fd_pr devices) of a netlist.
proc ::gravik::kit::transistors {netlist} {
    set n 0
    foreach line [::gravik::extract::logical_lines $netlist] {
        if {[regexp -nocase {^X\S*\s.*\msky130_fd_pr__[np]fet} $line]} { incr n }
    }
    return $n
}

# Area (um2) of a kit cell from the hs merged LEF.
proc ::gravik::kit::area {cell} {
    return [::gravik::liberty::lef_area [::gravik::util::hs_lef] $cell]
}

# Extract the kit cells; returns dict cell -> netlist.
proc ::gravik::kit::extract {dir {cells {}}} {
    variable corner
    if {![llength $cells]} { set cells $::gravik::kit::cells }
    set gds [::gravik::util::hs_gds]
    if {![file exists $gds]} { error "gravik: no kit GDS $gds" }
    set rc [dict get [::gravik::liberty::corner $corner] rc]
    set out [dict create]
    foreach c $cells {
        dict set out $c [::gravik::extract::rc_netlist $gds $c $rc [file join $dir $c]]
    }
    return $out
}

# The composite kit circuit with our cell's port order.
proc ::gravik::kit::composite {nets dir} {
    set map [dict create \
        sky130_fd_sc_hs__and3_1 [dict create A A B B C C X nand VGND VGND VNB VNB VPB VPB VPWR VPWR] \
        sky130_fd_sc_hs__or3_1  [dict create A A B B C C X nor VGND VGND VNB VNB VPB VPB VPWR VPWR] \
        sky130_fd_sc_hs__mux2_1 [dict create A0 nand A1 nor S Ct X F VGND VGND VNB VNB VPB VPB VPWR VPWR]]
    set L [list "* CMOS equivalent of gravik__and3or3_1 from extracted kit cells" \
        "* F = Ct ? A|B|C : A&B&C (Dis is a port without a connection)"]
    foreach c [dict keys $nets] { lappend L ".include [file normalize [dict get $nets $c]]" }
    lappend L ".subckt kit_and3or3 A B C Ct Dis VGND VNB VPB VPWR F"
    set i 0
    foreach c [dict keys $map] {
        set ports [::gravik::sim::subckt_ports [dict get $nets $c] $c]
        set conn {}
        foreach p $ports {
            if {![dict exists $map $c $p]} { error "gravik: kit cell $c has an unexpected port $p" }
            lappend conn [dict get $map $c $p]
        }
        lappend L "Xk[incr i] [join $conn { }] $c"
    }
    lappend L ".ends"
    set f [file join $dir kit_and3or3.spice]
    ::gravik::util::writefile $f [join $L \n]\n
    return $f
}

# One deck with both circuits (subckt names gravik__and3or3_1 and
# kit_and3or3), the same instances and timeline. Returns {deck jobs}.
proc ::gravik::kit::deck {ours kit} {
    variable corner; variable point; variable cases
    foreach v {side_slew_ns t_dis_fall t_side t_rel t_win_end t_reset t_in_fall t_stop max_step_ps} {
        set $v [set ::gravik::liberty::$v]
    }
    set c [::gravik::liberty::corner $corner]
    set vdd [dict get $c vdd]
    lassign $point s l
    set vd [::gravik::liberty::fmt [expr {$vdd * [::gravik::cfg liberty delay_pct] / 100.0}]]
    set sr [::gravik::liberty::ramp_ns $side_slew_ns]
    set r [::gravik::liberty::ramp_ns $s]
    set ports {A B C Ct Dis VGND VNB VPB VPWR F}
    set body {}; set meas {}; set jobs {}
    set k 0
    foreach {who sub} {ours gravik__and3or3_1 kit kit_and3or3} {
        foreach cs $cases {
            lassign $cs name rel side
            incr k
            set edges [dict create Dis [list [list $t_dis_fall $sr 0] [list $t_reset $sr 1]]]
            foreach p $side { dict set edges $p [list [list $t_side $sr 1] [list $t_in_fall $sr 0]] }
            dict set edges $rel [list [list $t_rel $r 1] [list $t_in_fall $sr 0]]
            lappend body [::gravik::liberty::instance gravik__and3or3_1 $k $ports $vdd $l \
                              [::gravik::cells::rest_state gravik__and3or3_1] $edges $sub]
            set n [string tolower $rel]$k
            lappend meas ".meas tran k${k}_d trig v($n) val=$vd rise=1 targ v(f$k) val=$vd rise=1"
            if {$who eq "ours"} {
                lappend meas ".meas tran k${k}_df trig v(dis$k) val=$vd rise=1 targ v(f$k) val=$vd fall=1"
            } else {
                lappend meas ".meas tran k${k}_df trig v($n) val=$vd fall=1 targ v(f$k) val=$vd fall=1"
            }
            lappend meas ".meas tran k${k}_es integ i(vdd$k) from=0 to=[::gravik::liberty::fmt ${t_stop}e-9]"
            foreach p {a b c ct dis} {
                lappend meas ".meas tran k${k}_ei_$p integ par('-v($p$k)*i(v$p$k)') from=0 to=[::gravik::liberty::fmt ${t_stop}e-9]"
            }
            lappend meas ".meas tran k${k}_ps avg i(vdd$k) from=[::gravik::liberty::fmt [expr {$t_win_end - 0.2}]e-9] to=[::gravik::liberty::fmt ${t_win_end}e-9]"
            lappend jobs [dict create k $k who $who case $name]
        }
    }
    set deck [join [list "* gravik kit comparison, corner $corner, point $point" \
        [::gravik::sim::model_line [dict get $c process]] \
        ".include [file normalize $ours]" ".include [file normalize $kit]" \
        ".temp [dict get $c temp]" ".option tnom=27 method=gear" \
        [join $body \n] \
        ".tran 1p [::gravik::liberty::fmt ${t_stop}e-9] 0 [::gravik::liberty::fmt ${max_step_ps}e-12]" \
        [join $meas \n] ".control" "set num_threads=1" ".endc" ".end" ""] \n]
    return [list $deck $jobs]
}

# Run the comparison; returns a dict of figures:
#   {ours|kit} {case} {delay_ps fall_ps supply_fj input_fj static_nw}
#   size {ours|kit} {transistors area}
proc ::gravik::kit::run {dir ours_netlist} {
    variable corner
    set vdd [dict get [::gravik::liberty::corner $corner] vdd]
    set nets [extract [file join $dir cells]]
    set kit [composite $nets $dir]
    lassign [deck $ours_netlist $kit] d jobs
    set res [::gravik::sim::run $dir kit_compare $d]
    set out [dict create]
    foreach j $jobs {
        set k [dict get $j k]
        set ein 0.0
        foreach p {a b c ct dis} { set ein [expr {$ein + [dict get $res k${k}_ei_$p]}] }
        dict set out [dict get $j who] [dict get $j case] [dict create \
            delay_ps [expr {[dict get $res k${k}_d] * 1e12}] \
            fall_ps [expr {[dict get $res k${k}_df] * 1e12}] \
            supply_fj [expr {-$vdd * [dict get $res k${k}_es] * 1e15}] \
            input_fj [expr {$ein * 1e15}] \
            static_nw [expr {-$vdd * [dict get $res k${k}_ps] * 1e9}]]
    }
    set nt 0; set area 0.0
    dict for {c f} $nets {
        incr nt [transistors $f]
        set area [expr {$area + [area $c]}]
    }
    dict set out size kit [list $nt $area]
    dict set out size ours [list [transistors $ours_netlist] [::gravik::liberty::cell_area gravik__and3or3_1]]
    return $out
}

# The report (Markdown). $run: dict with date and command.
proc ::gravik::kit::report {r date command} {
    variable corner; variable point; variable cases
    set c [::gravik::liberty::corner $corner]
    lassign $point s l
    set L {}
    lappend L "# Kit comparison: gravik__and3or3_1 and its CMOS equivalent"
    lappend L ""
    lappend L "CMOS equivalent: sky130_fd_sc_hs__and3_1 + sky130_fd_sc_hs__or3_1 + sky130_fd_sc_hs__mux2_1"
    lappend L "(F = Ct ? or3 : and3), extracted from the hs GDS with Magic (gravik/extract.tcl,"
    lappend L "RC style [dict get $c rc]) into build/liberty/kit; our cell extracted the same way from"
    lappend L "labs/and3or3/reference.tcl."
    lappend L ""
    lappend L "Run: $date, command `$command`. Every ngspice figure below comes from that one"
    lappend L "run: one deck with both circuits, SKY130 [dict get $c process] models, [dict get $c temp] C,"
    lappend L "VDD [format %.2f [dict get $c vdd]] V, the bench of the Liberty characterization"
    lappend L "(gravik/liberty.tcl: Dis falls, the side inputs rise, then the related pin; Dis rises at"
    lappend L "[set ::gravik::liberty::t_reset] ns, the inputs fall at [set ::gravik::liberty::t_in_fall] ns; a [set ::gravik::liberty::t_stop] ns cycle),"
    lappend L "related input transition $s ns (20-80 %), load $l pF. The kit's Liberty is not used."
    lappend L ""
    lappend L "## Size"
    lappend L ""
    lappend L "From the extracted netlists (transistors) and the LEF SIZE (area); not ngspice figures."
    lappend L ""
    lappend L "| circuit | transistors | area (um2) |"
    lappend L "| --- | --- | --- |"
    foreach who {ours kit} {
        lassign [dict get $r size $who] nt a
        lappend L "| $who | $nt | [format %.2f $a] |"
    }
    lappend L ""
    lappend L "## Delay (ngspice)"
    lappend L ""
    lappend L "Rise: related pin 50 % to F 50 %. Reset fall: ours from Dis rising, the kit (which"
    lappend L "has no Dis) from the inputs falling, to F 50 %."
    lappend L ""
    lappend L "| case | related | side inputs high | ours rise (ps) | kit rise (ps) | ours/kit | ours reset fall (ps) | kit reset fall (ps) |"
    lappend L "| --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach cs $cases {
        lassign $cs name rel side
        set o [dict get $r ours $name]; set k [dict get $r kit $name]
        lappend L "| $name | $rel | [join $side { }] | [format %.1f [dict get $o delay_ps]] | [format %.1f [dict get $k delay_ps]] | [format %.2f [expr {[dict get $o delay_ps] / [dict get $k delay_ps]}]] | [format %.1f [dict get $o fall_ps]] | [format %.1f [dict get $k fall_ps]] |"
    }
    lappend L ""
    lappend L "## Energy per evaluation (ngspice)"
    lappend L ""
    lappend L "One evaluation cycle of the bench ([set ::gravik::liberty::t_stop] ns): supply (VPWR) energy and the energy"
    lappend L "the ideal input drivers deliver (A B C Ct Dis), in fJ. The static power of the"
    lappend L "evaluated state is included for the time the bench holds it; it is listed apart."
    lappend L ""
    lappend L "| case | ours supply (fJ) | ours inputs (fJ) | ours total (fJ) | kit supply (fJ) | kit inputs (fJ) | kit total (fJ) | ours/kit total | ours static (nW) | kit static (nW) |"
    lappend L "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    foreach cs $cases {
        lassign $cs name rel side
        set o [dict get $r ours $name]; set k [dict get $r kit $name]
        set ot [expr {[dict get $o supply_fj] + [dict get $o input_fj]}]
        set kt [expr {[dict get $k supply_fj] + [dict get $k input_fj]}]
        lappend L "| $name | [format %.2f [dict get $o supply_fj]] | [format %.2f [dict get $o input_fj]] | [format %.2f $ot] | [format %.2f [dict get $k supply_fj]] | [format %.2f [dict get $k input_fj]] | [format %.2f $kt] | [format %.2f [expr {$ot / $kt}]] | [format %.1f [dict get $o static_nw]] | [format %.1f [dict get $k static_nw]] |"
    }
    lappend L ""
    return [join $L \n]
}

# Figures of a report: dict "section|case|column" -> number, from the
# ngspice tables (Delay, Energy) and Size.
proc ::gravik::kit::read_report {file} {
    if {![file exists $file]} { error "gravik: no report $file" }
    set sec ""; set cols {}
    set out [dict create]
    foreach line [split [::gravik::util::readfile $file] \n] {
        if {[regexp {^## (\S+)} $line -> sec]} { set cols {}; continue }
        if {![string match "|*" $line]} continue
        set cells [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[lindex $cells 0] eq "---"} continue
        if {![llength $cols]} { set cols $cells; continue }
        foreach col [lrange $cols 1 end] v [lrange $cells 1 end] {
            if {[string is double -strict $v]} { dict set out "$sec|[lindex $cells 0]|$col" $v }
        }
    }
    foreach s {Size Delay Energy} {
        if {![llength [dict keys $out "$s|*"]]} { error "gravik: report $file has no $s table" }
    }
    if {![regexp {Run: (\d{4}-\d\d-\d\d[^,]*), command `([^`]+)`} [::gravik::util::readfile $file] -> d c]} {
        error "gravik: report $file does not name its run (date, command)"
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set t0 [clock milliseconds]
    set dir [::gravik::build_dir liberty kit]
    set nets [::gravik::liberty::fresh_netlists [file join $dir ours] gravik__and3or3_1]
    set r [::gravik::kit::run $dir [dict get $nets $::gravik::kit::corner]]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set f [file join $::gravik::root docs reports kit_comparison.md]
    ::gravik::util::writefile $f [::gravik::kit::report $r $date "tclsh scripts/kit_compare.tcl"]\n
    puts "wrote $f ([format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s)"
}
