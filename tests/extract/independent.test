# Reported figures against separately written simulations: the trip point
# of the AND3-OR3's threshold inverter and of the threshold-inverter cell
# (a slow transient ramp instead of the DC sweep) and each pin's coupling
# (the charge an aggressor step pushes into Vi held at 0 V, instead of the
# extracted capacitors). Tight enough to catch a factor of 2, a swapped
# sense and one pin for another.
source [file join [file dirname [info script]] .. testutil.tcl]
set cell gravik__and3or3_1
proc rundir {n} { file join $::repo build tests independent $n }

proc probe {rc} {
    set b [ref_build]
    ::gravik::margin::probe_netlist [dict get $b netlists $rc] $::cell {Vi FI} [file join [rundir $rc] probe.spice]
}
# A bench written here, not by gravik/margin.tcl: every port tied by name.
proc bench {rc process temp vdd body} {
    set d "* independent bench\n.lib [::gravik::sim::model_lib] $process\n.temp $temp\n"
    append d ".include [probe $rc]\nVp vpwr 0 $vdd\n"
    append d "Xdut a b c ct dis 0 0 vpwr vpwr f vi fi ${::cell}_probe\n"
    append d "$body\n.end\n"
    return $d
}

foreach {rc process temp} {nom tt 27 hrhc ss 125 nom tt -40} {
    test indep-1.$rc.$process.$temp "trip by a slow ramp equals the DC trip within 5 mV ($rc $process $temp C)" -body {
        set vdd [::gravik::cfg margin vdd]
        set s [::gravik::margin::simulate [dict get [ref_build] netlists $rc] $cell $process $temp $vdd [rundir trip_$rc$process$temp]]
        set body "Va a 0 0\nVb b 0 0\nVc c 0 0\nVct ct 0 0\nVdis dis 0 0\nVvi vi 0 pwl(0 0 2000n $vdd)\n.tran 1n 2000n\n"
        append body ".meas tran t_half when v(fi)=[expr {$vdd/2}] fall=1\n"
        set r [::gravik::sim::run [rundir ramp_$rc$process$temp] ramp [bench $rc $process $temp $vdd $body]]
        set vramp [expr {[dict get $r t_half] / 2000e-9 * $vdd}]
        set d [expr {abs($vramp - [dict get $s vtrip]) * 1000}]
        puts [format "trip DC %.4f V, ramp %.4f V, diff %.2f mV" [dict get $s vtrip] $vramp $d]
        expr {$d <= 5.0}
    } -result 1
}

foreach rc {nom hrhc lrlc} {
    test indep-2.$rc "each pin's coupling: aggressor step charge into Vi equals the extracted Cc within 5 % ($rc)" -body {
        set vdd [::gravik::cfg margin vdd]
        set cc [::gravik::margin::couplings [dict get [ref_build] netlists $rc] {A B C Ct} Vi]
        set out {}
        foreach p {A B C Ct} {
            set body ""
            foreach q {a b c ct} {
                if {$q eq [string tolower $p]} {
                    append body "V$q $q 0 pwl(0 0 1n 0 1.1n $vdd)\n"
                } else { append body "V$q $q 0 0\n" }
            }
            append body "Vdis dis 0 0\nVvi vi 0 0\n.tran 1p 3n\n.meas tran q integ i(Vvi) from=0.5n to=3n\n"
            set r [::gravik::sim::run [rundir cc_$rc$p] cc [bench $rc tt 27 $vdd $body]]
            # current into the source's + terminal: the coupled charge leaves Vi
            set csim [expr {[dict get $r q] / $vdd}]
            set rel [expr {($csim - [dict get $cc $p]) / [dict get $cc $p] * 100}]
            puts [format "%s %s: extracted %.3f fF, simulated %.3f fF (%+.1f %%)" $rc $p [expr {[dict get $cc $p]*1e15}] [expr {$csim*1e15}] $rel]
            lappend out $p [expr {abs($rel) <= 5.0}]
        }
        set out
    } -result {A 1 B 1 C 1 Ct 1}
}

# the threshold inverter's trip (its margin's only figure of its own): a
# slow ramp on A in a bench written here, against the DC sweep of
# ::gravik::margin::trip
foreach {rc process temp} {nom tt 27 hrhc ss 125 lrlc tt -40} {
    test indep-3.$rc.$process.$temp "gravik__thinv_1: trip by a slow ramp equals the DC trip within 5 mV ($rc $process $temp C)" -body {
        set vdd [::gravik::cfg margin vdd]
        set nl [dict get [ref_build gravik__thinv_1] netlists $rc]
        set vt [::gravik::margin::trip $nl gravik__thinv_1 A Y $process $temp $vdd [rundir thinv_trip_$rc$process$temp]]
        set d "* independent bench\n.lib [::gravik::sim::model_lib] $process\n.temp $temp\n.include $nl\n"
        append d "Vp vpwr 0 $vdd\nXdut a 0 0 vpwr vpwr y gravik__thinv_1\nVa a 0 pwl(0 0 2000n $vdd)\n.tran 1n 2000n\n"
        append d ".meas tran t_half when v(y)=[expr {$vdd/2}] fall=1\n.end\n"
        set r [::gravik::sim::run [rundir thinv_ramp_$rc$process$temp] ramp $d]
        set vramp [expr {[dict get $r t_half] / 2000e-9 * $vdd}]
        set dmv [expr {abs($vramp - $vt) * 1000}]
        puts [format "thinv trip DC %.4f V, ramp %.4f V, diff %.2f mV" $vt $vramp $dmv]
        expr {$dmv <= 5.0}
    } -result 1
}

gravik_test_done
cleanupTests
