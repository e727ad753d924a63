# Margin step: the victim margin of a crosstalk gate, recomputed from the
# extraction with parasitics (docs/specification.md, "Victim margin").
#
#   V(S)    = sum_{p in S} Cc_p / (Cint + CL) * VDD
#   V(k)    = least V(S) over the pin sets S of weight k   (must turn on)
#   V(k-1)  = greatest V(S) over the pin sets of weight k-1 (must stay off)
#   margin  = min(V(k) - Vtrip, Vtrip - V(k-1))
#
# Cc_p is read per aggressor pin from the extracted netlist (capacitors
# between the pin and the victim net); Cint is the charge into the victim
# from 0 to Vtrip divided by Vtrip, simulated on the extracted netlist with
# every input at 0 V; Vtrip is the DC input of the extracted threshold
# inverter at which its output crosses VDD/2, at the same corner. The
# victim and threshold-output nets, the weights and k come from the cell's
# description (gravik/cells.tcl).
#
# A threshold cell (a lab whose description has margin kind trip) is
# judged by its own trip point against another cell's victim levels:
# margin = min(V(k) - Vtrip, Vtrip - V(k-1)) with that cell's V(k) and
# V(k-1) at the same process, temperature and RC style (trip_table).
namespace eval ::gravik::margin {
    namespace export *

    # Copy of the subcircuit $cell with the internal nets $extra appended
    # to its ports, as subcircuit ${cell}_probe, written to $out.
    proc probe_netlist {netlist cell extra out} {
        set lines [::gravik::extract::logical_lines $netlist]
        set body {}
        set inside 0
        set found 0
        foreach l $lines {
            set w [regexp -all -inline {\S+} $l]
            set kw [string tolower [lindex $w 0]]
            if {$kw eq ".subckt" && [lindex $w 1] eq $cell} {
                set inside 1; set found 1
                lappend body ".subckt ${cell}_probe [lrange $w 2 end] $extra"
                continue
            }
            if {$inside} {
                lappend body $l
                if {$kw eq ".ends"} { set inside 0 }
            }
        }
        if {!$found} { error "gravik: no .subckt $cell in $netlist" }
        if {$inside} { error "gravik: .subckt $cell in $netlist has no .ends" }
        foreach n $extra {
            if {![regexp "\[ \t\]${n}(\[ \t\]|\$)" [join [lrange $body 1 end] \n]]} {
                error "gravik: net $n is not in the subcircuit $cell of $netlist"
            }
        }
        ::gravik::util::writefile $out "* probe copy of $cell from $netlist\n[join $body \n]\n"
        return $out
    }

    # Device lines (X...) of a subcircuit whose gate is one of $gates.
    proc stage_devices {netlist cell gates} {
        set out {}
        set inside 0
        foreach l [::gravik::extract::logical_lines $netlist] {
            set w [regexp -all -inline {\S+} $l]
            set kw [string tolower [lindex $w 0]]
            if {$kw eq ".subckt" && [lindex $w 1] eq $cell} { set inside 1; continue }
            if {$inside && $kw eq ".ends"} break
            if {$inside && [string match -nocase x* [lindex $w 0]] && [lindex $w 2] in $gates} {
                lappend out $l
            }
        }
        if {![llength $out]} { error "gravik: no device with gate in {$gates} in $cell of $netlist" }
        return $out
    }

    proc header {process temp vdd} {
        return "* gravik margin bench\n[::gravik::sim::model_line $process]\n.temp $temp\n.option reltol=1e-4\n"
    }

    # The instance and sources common to the benches: every input at 0 V,
    # the victim driven by Vvi. Supply pins by their role in the cell's
    # description; the probe's extra ports are the victim and threshold nets.
    proc bench_body {probe cell ports vdd} {
        set d ".include $probe\n"
        append d "Vvpwr vpwr 0 $vdd\nVvgnd vgnd 0 0\n"
        set conn [::gravik::cells::bench_nodes $cell $ports vgnd]
        foreach p [::gravik::cells::inputs $cell] {
            append d "V[string tolower $p] [string tolower $p] 0 0\n"
        }
        append d "Xdut $conn [string tolower [join [internal $cell] { }]] ${cell}_probe\n"
        return $d
    }
    # The victim and threshold-output nets of a crosstalk cell.
    proc internal {cell} {
        return [list [::gravik::cells::get $cell internal victim] [::gravik::cells::get $cell internal threshold]]
    }

    # Simulated DC trip, Cint, and the threshold inverter's input
    # capacitance at one corner on one extracted netlist. Returns a dict.
    proc simulate {netlist cell process temp vdd rundir} {
        set rundir [file normalize $rundir]
        file mkdir $rundir
        set ports [::gravik::sim::subckt_ports $netlist $cell]
        set nets [internal $cell]
        set probe [probe_netlist $netlist $cell $nets [file join $rundir probe.spice]]
        set half [expr {$vdd / 2.0}]
        # DC trip
        set dc [header $process $temp $vdd]
        append dc [bench_body $probe $cell $ports $vdd]
        append dc "Vvi vi 0 0\n.dc Vvi 0 $vdd 0.0005\n"
        append dc ".meas dc vtrip find v(vi) when v(fi)=$half\n.end\n"
        set r [::gravik::sim::run $rundir trip $dc]
        set vtrip [dict get $r vtrip]
        if {$vtrip <= 0 || $vtrip >= $vdd} { error "gravik: trip $vtrip outside the supply" }
        # Cint: charge into Vi while it is driven from 0 to Vtrip
        set tr [header $process $temp $vdd]
        append tr [bench_body $probe $cell $ports $vdd]
        append tr "Vvi vi 0 pwl(0 0 1n 0 21n $vtrip 40n $vtrip)\n"
        append tr ".tran 10p 22n\n"
        append tr ".meas tran qin integ i(Vvi) from=1n to=21n\n.end\n"
        set r [::gravik::sim::run $rundir cint $tr]
        set cint [expr {-[dict get $r qin] / $vtrip}]
        # input capacitance of the threshold inverter with its load stage
        set devs [stage_devices $netlist $cell $nets]
        set ci [header $process $temp $vdd]
        append ci "Vvpwr vpwr 0 $vdd\n"
        foreach l $devs {
            set w [regexp -all -inline {\S+} $l]
            set m {}
            foreach t [lrange $w 1 4] {
                set sn [::gravik::cells::supply_node $cell $t]
                if {$sn eq "vdd"} {
                    lappend m vpwr
                } elseif {$sn eq "0"} {
                    lappend m 0
                } elseif {$t in $nets || $t in [::gravik::cells::outputs $cell]} {
                    lappend m [string tolower $t]
                } else {
                    error "gravik: stage device on unexpected net $t: $l"
                }
            }
            append ci "[lindex $w 0] $m [lrange $w 5 end]\n"
        }
        append ci "Vvi vi 0 pwl(0 0 1n 0 21n $vtrip 40n $vtrip)\n.tran 10p 22n\n"
        append ci ".meas tran qin integ i(Vvi) from=1n to=21n\n.end\n"
        set r [::gravik::sim::run $rundir cin $ci]
        set cin [expr {-[dict get $r qin] / $vtrip}]
        return [dict create vtrip $vtrip cint $cint cin $cin]
    }

    # Coupling per aggressor pin to the victim net, in farads, from an RC
    # netlist.
    proc couplings {netlist pins victim} {
        set caps [::gravik::extract::read_caps $netlist]
        set out [dict create]
        foreach p $pins {
            set c [::gravik::extract::coupling $caps $victim $p]
            if {$c <= 0} { error "gravik: no coupling from $p to $victim in $netlist" }
            dict set out $p $c
        }
        return $out
    }

    # All pin sets (lists) whose weights add up to k.
    proc sets_of_weight {weights k} {
        set pins [dict keys $weights]
        set out {}
        set n [llength $pins]
        for {set mask 1} {$mask < (1 << $n)} {incr mask} {
            set s {}; set w 0
            for {set i 0} {$i < $n} {incr i} {
                if {$mask & (1 << $i)} {
                    lappend s [lindex $pins $i]
                    incr w [dict get $weights [lindex $pins $i]]
                }
            }
            if {$w == $k} { lappend out $s }
        }
        return $out
    }

    # The formula. cc: dict pin -> F; weights: dict pin -> weight; k: the
    # margin function's order; ctot = Cint + CL. Returns a dict with
    # vk (least V over sets of weight k), vk1 (greatest over weight k-1),
    # their sets, and the margin.
    proc formula {cc weights k ctot vdd vtrip} {
        if {$ctot <= 0} { error "gravik: total capacitance $ctot is not positive" }
        set vk {}; set vk1 {}
        foreach s [sets_of_weight $weights $k] {
            set c 0.0
            foreach p $s { set c [expr {$c + [dict get $cc $p]}] }
            set v [expr {$c / $ctot * $vdd}]
            if {$vk eq "" || $v < $vk} { set vk $v; set sk $s }
        }
        foreach s [sets_of_weight $weights [expr {$k - 1}]] {
            set c 0.0
            foreach p $s { set c [expr {$c + [dict get $cc $p]}] }
            set v [expr {$c / $ctot * $vdd}]
            if {$vk1 eq "" || $v > $vk1} { set vk1 $v; set sk1 $s }
        }
        if {$vk eq "" || $vk1 eq ""} { error "gravik: no pin set of weight $k or [expr {$k-1}]" }
        set m [expr {min($vk - $vtrip, $vtrip - $vk1)}]
        return [dict create vk $vk vk1 $vk1 set_k $sk set_k1 $sk1 margin $m \
                    term [expr {($vk - $vtrip) <= ($vtrip - $vk1) ? "V(k) low" : "V(k-1) high"}]]
    }

    # The whole table for one cell: rows over processes x temperatures x RC
    # styles x fanouts. netlists: dict rc -> extracted netlist. Returns a
    # list of row dicts.
    proc table {cell netlists rundir} {
        set vdd [::gravik::cfg margin vdd]
        set weights [::gravik::cells::get $cell weights]
        set k [::gravik::cells::get $cell k]
        set victim [::gravik::cells::get $cell internal victim]
        set rows {}
        foreach rc [::gravik::cfg margin rc_styles] {
            if {![dict exists $netlists $rc]} { error "gravik: no netlist for RC style $rc" }
            set nl [dict get $netlists $rc]
            set cc [couplings $nl [dict keys $weights] $victim]
            foreach process [::gravik::cfg margin processes] {
                foreach temp [::gravik::cfg margin temperatures] {
                    set d [file join $rundir $rc ${process}_$temp]
                    set s [simulate $nl $cell $process $temp $vdd $d]
                    foreach fo [::gravik::cfg margin fanouts] {
                        set cl [expr {($fo - 1) * [dict get $s cin]}]
                        set f [formula $cc $weights $k [expr {[dict get $s cint] + $cl}] $vdd [dict get $s vtrip]]
                        lappend rows [dict merge [dict create cell $cell rc $rc process $process \
                            temp $temp fanout $fo cl $cl cc $cc] $s $f]
                    }
                }
            }
        }
        return $rows
    }

    # Rows at the field-solved coupling (docs/specification.md, "Coupling
    # against the field solve"): each row of the nominal RC style with
    # every aggressor's Cc multiplied by $factor (the field solve over
    # Magic's nominal coupling for the cell's finger kind) and Cint raised
    # by the coupling added, the formula recomputed; rc "field". Reported,
    # never judged (::verdict reads the RC styles of the margin only).
    proc field_rows {cell rows factor} {
        if {![string is double -strict $factor] || $factor <= 0} { error "gravik: field factor '$factor'" }
        set vdd [::gravik::cfg margin vdd]
        set weights [::gravik::cells::get $cell weights]
        set k [::gravik::cells::get $cell k]
        set out {}
        foreach r $rows {
            if {[dict get $r rc] ne "nom"} continue
            set cc [dict create]
            set sum 0.0
            dict for {p c} [dict get $r cc] {
                dict set cc $p [expr {$c * $factor}]
                set sum [expr {$sum + $c}]
            }
            set cint [expr {[dict get $r cint] + ($factor - 1.0) * $sum}]
            set f [formula $cc $weights $k [expr {$cint + [dict get $r cl]}] $vdd [dict get $r vtrip]]
            lappend out [dict merge $r [dict create rc field cc $cc cint $cint factor $factor] $f]
        }
        if {![llength $out]} { error "gravik: no row of the nominal RC style to scale" }
        return $out
    }

    # The row of least margin at fanout $fo among $rows (every row given,
    # of whatever RC style or kind); none at that fanout is an error.
    proc least_row {rows fo} {
        set worst {}
        foreach r $rows {
            if {[dict get $r fanout] != $fo} continue
            if {$worst eq "" || [dict get $r margin] < [dict get $worst margin]} { set worst $r }
        }
        if {$worst eq ""} { error "gravik: no row at fanout $fo" }
        return $worst
    }

    # Verdict over a table: the least margin at the judged fanout against
    # the limit, over the rows of the margin's RC styles (a row of another
    # kind, such as the field rows, is not judged). Returns {ok worst_row
    # failing_rows}.
    proc verdict {rows} {
        set limit [expr {[::gravik::cfg margin limit_mv] / 1000.0}]
        set fo [::gravik::cfg margin judged_fanout]
        set worst {}
        set fails {}
        set n 0
        foreach r $rows {
            if {[dict get $r fanout] != $fo} continue
            if {[dict get $r rc] ni [::gravik::cfg margin rc_styles]} continue
            incr n
            if {$worst eq "" || [dict get $r margin] < [dict get $worst margin]} { set worst $r }
            if {[dict get $r margin] < $limit} { lappend fails $r }
        }
        if {$n == 0} { error "gravik: margin table has no row at fanout $fo" }
        return [list [expr {[llength $fails] == 0}] $worst $fails]
    }

    proc format_table {rows} {
        set p0 [lindex [dict keys [dict get [lindex $rows 0] cc]] 0]
        set out [format "%-5s %-3s %5s %3s %8s %8s %8s %8s %8s %8s %9s  %s\n" rc proc temp fo \
            Cc_$p0/fF Cint/fF Vtrip/V V(k)/V V(k-1)/V margin/mV CL/fF term]
        foreach r $rows {
            append out [format "%-5s %-3s %5s %3s %8.3f %8.3f %8.4f %8.4f %8.4f %9.1f %8.3f  %s\n" \
                [dict get $r rc] [dict get $r process] [dict get $r temp] [dict get $r fanout] \
                [expr {[dict get $r cc $p0] * 1e15}] [expr {[dict get $r cint] * 1e15}] \
                [dict get $r vtrip] [dict get $r vk] [dict get $r vk1] \
                [expr {[dict get $r margin] * 1000}] [expr {[dict get $r cl] * 1e15}] [dict get $r term]]
        }
        return $out
    }

    # DC trip of a cell with one input and one output at one corner: the
    # input at which the output crosses VDD/2 (the other inputs at 0 V).
    proc trip {netlist cell input output process temp vdd rundir} {
        set rundir [file normalize $rundir]
        file mkdir $rundir
        set ports [::gravik::sim::subckt_ports $netlist $cell]
        set conn [::gravik::cells::bench_nodes $cell $ports 0]
        set half [expr {$vdd / 2.0}]
        set dc [header $process $temp $vdd]
        append dc ".include [file normalize $netlist]\nVvpwr vpwr 0 $vdd\n"
        foreach p [::gravik::cells::inputs $cell] {
            if {$p ne $input} { append dc "V[string tolower $p] [string tolower $p] 0 0\n" }
        }
        append dc "Xdut $conn $cell\n"
        append dc "Vin [string tolower $input] 0 0\n.dc Vin 0 $vdd 0.0005\n"
        append dc ".meas dc vtrip find v([string tolower $input]) when v([string tolower $output])=$half\n.end\n"
        set r [::gravik::sim::run $rundir trip $dc]
        set vtrip [dict get $r vtrip]
        if {$vtrip <= 0 || $vtrip >= $vdd} { error "gravik: trip $vtrip outside the supply" }
        return $vtrip
    }

    # Margin rows of a threshold cell: its trip at every process,
    # temperature and RC style against the victim levels V(k), V(k-1) of
    # the rows $against (a margin table of the crosstalk cell, ::table) at
    # the same process, temperature, RC style and fanout. netlists: dict
    # rc -> this cell's extracted netlist. Returns rows like ::table's.
    proc trip_table {cell netlists against rundir} {
        set vdd [::gravik::cfg margin vdd]
        set m [::gravik::cells::get $cell margin]
        set in [dict get $m input]; set out [dict get $m output]
        set rows {}
        foreach rc [::gravik::cfg margin rc_styles] {
            if {![dict exists $netlists $rc]} { error "gravik: no netlist for RC style $rc" }
            foreach process [::gravik::cfg margin processes] {
                foreach temp [::gravik::cfg margin temperatures] {
                    set vt [trip [dict get $netlists $rc] $cell $in $out $process $temp $vdd \
                                [file join $rundir $rc ${process}_$temp]]
                    foreach fo [::gravik::cfg margin fanouts] {
                        set a [lindex [pair_rows $against $rc $process $temp $fo] 0]
                        lappend rows [dict merge [trip_row $vt [dict get $a vk] [dict get $a vk1]] \
                            [dict create cell $cell rc $rc process $process temp $temp fanout $fo \
                                 against [dict get $a cell] cl [dict get $a cl] cc [dict get $a cc] cint [dict get $a cint]]]
                    }
                }
            }
        }
        return $rows
    }
    # The rows of $against at one RC style, process, temperature and
    # fanout: exactly one, or an error.
    proc pair_rows {against rc process temp fo} {
        set out {}
        foreach r $against {
            if {[dict get $r rc] eq $rc && [dict get $r process] eq $process
                && [dict get $r temp] == $temp && [dict get $r fanout] == $fo} { lappend out $r }
        }
        if {![llength $out]} { error "gravik: no victim levels for $rc $process $temp C fanout $fo" }
        if {[llength $out] > 1} { error "gravik: [llength $out] rows of victim levels for $rc $process $temp C fanout $fo" }
        return $out
    }
    proc format_trip_table {rows} {
        set out [format "%-5s %-3s %5s %3s %8s %8s %8s %9s  %s\n" rc proc temp fo Vtrip/V V(k)/V V(k-1)/V margin/mV term]
        foreach r $rows {
            append out [format "%-5s %-3s %5s %3s %8.4f %8.4f %8.4f %9.1f  %s\n" \
                [dict get $r rc] [dict get $r process] [dict get $r temp] [dict get $r fanout] \
                [dict get $r vtrip] [dict get $r vk] [dict get $r vk1] [expr {[dict get $r margin] * 1000}] [dict get $r term]]
        }
        append out "(V(k), V(k-1): the victim levels of [dict get [lindex $rows 0] against]'s reference at the same corner, RC style and fanout)\n"
        return $out
    }
    # One row: a trip against two victim levels.
    proc trip_row {vtrip vk vk1} {
        set a [expr {$vk - $vtrip}]; set b [expr {$vtrip - $vk1}]
        return [dict create vtrip $vtrip vk $vk vk1 $vk1 margin [expr {min($a, $b)}] \
                    term [expr {$a <= $b ? "V(k) low" : "V(k-1) high"}]]
    }
}
