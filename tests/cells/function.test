# Function gate (gate 5) of each cell and the transient victim check of
# gravik__and3or3_1. Each cell is built from its lab's reference script
# into build/function/<cell>/cell and extracted with parasitics (nom,
# hrhc) into build/function/<cell>/extract; the Verilog model is the lab's.
# Without any of them every test here fails: nothing is skipped.
source [file join [file dirname [info script]] .. testutil.tcl]
if {[info commands ::gravik::function::run] eq ""} {
    # gravik/pkgIndex.tcl does not list function.tcl (yet)
    source [file join $::repo gravik function.tcl]
}

namespace eval fnt {
    variable cell gravik__and3or3_1
    variable dir [file join $::repo build function]
    variable cases [file join $::repo tests cases function]
    variable vmodel [file join $::repo labs and3or3 gravik__and3or3_1.v]
    variable nl [dict create]
    variable setup_error [dict create]
    variable gate [dict create]
    variable times {}
}
proc fnt::rundir {args} {
    variable dir
    set d [file join $dir test {*}$args]
    file delete -force $d
    file mkdir $d
    return $d
}
proc fnt::timed {what script} {
    variable times
    set t0 [clock milliseconds]
    set r [uplevel 1 $script]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "    \[$what: $dt s\]"
    lappend times $what $dt
    return $r
}
# The extracted netlists (dict rc -> path); the setup's error again if
# the build or the extraction failed.
proc fnt::netlists {{cell gravik__and3or3_1}} {
    variable setup_error; variable nl
    if {![dict exists $nl $cell] && ![dict exists $setup_error $cell]} { setup $cell }
    if {[dict exists $setup_error $cell]} { error "setup failed: [dict get $setup_error $cell]" }
    return [dict get $nl $cell]
}
# The gate's result on the real inputs, run once per cell.
proc fnt::gate {{cell gravik__and3or3_1}} {
    variable gate
    if {![dict exists $gate $cell]} {
        set n [netlists $cell]
        dict set gate $cell [timed "$cell gate: 2 ngspice corners + iverilog" {
            ::gravik::function::gate $cell $n [::gravik::cells::path $cell verilog] [rundir gate_$cell]
        }]
    }
    return [dict get $gate $cell]
}
# build and extraction of a cell, once
proc fnt::setup {cell} {
    variable dir; variable nl; variable setup_error
    timed "$cell build + extraction nom/hrhc" {
        if {[catch {
            set d [::gravik::template::build [::gravik::cells::path $cell script] $cell [file join $dir $cell cell]]
            foreach rc {nom hrhc} {
                dict set nl $cell $rc [::gravik::extract::rc_netlist [file join $d $cell.gds] \
                    $cell $rc [file join $dir $cell extract]]
            }
        } msg]} { dict set setup_error $cell $msg }
    }
}
# A patched copy of $file (patch from tests/cases/function) in $d.
proc fnt::patched {file patch d} {
    variable cases
    set out [file join $d [file tail $file]]
    file copy -force $file $out
    exec patch --batch --fuzz=0 --no-backup-if-mismatch --silent $out [file join $cases $patch]
    return $out
}

# ---------------------------------------------------------------- the gate

foreach cell [cells] {
    set ncase [llength [::gravik::function::cases $cell]]
    test function-1.1-$cell "$cell: all $ncase cases agree (ngspice tt and ss corners, Verilog, the description's function)" -body {
        set g [fnt::gate $cell]
        puts [dict get $g table]
        gate_record $cell "5 function ($ncase cases, 2 corners)" [dict get $g ok] [join [dict get $g failures] "; "]
        ::gravik::signoff::record gates "$cell function table:\n[dict get $g table]"
        list [dict get $g ok] [dict get $g failures]
    } -result {1 {}}

    test function-1.2-$cell "$cell: both liberty corners ran, $ncase decided cases each, the output at the rails" -body {
        set g [fnt::gate $cell]
        set out {}
        foreach cr [dict get $g corners] {
            set n 0
            foreach r [dict get $cr rows] {
                if {[dict get $r f] in {0 1} && [dict get $r fd] eq [dict get $r exp_rest]} { incr n }
            }
            lappend out [dict get $cr corner] $n
        }
        set out
    } -result [list tt_027C_1v80 $ncase ss_125C_1v60 $ncase]
}

if {![project_tests]} { gravik_test_done; cleanupTests; return }

# ---------------------------------------------------------------- victim

test function-2.1 "victim levels: k set {A B C} peaks before FI switches; {A B} and {Ct} never switch" -body {
    set g [fnt::gate]
    puts [dict get $g victims]
    set out {}
    foreach cr [dict get $g corners] {
        set k [::gravik::function::row_of_set $fnt::cell $cr {A B C}]
        lappend out [expr {[dict get $k tfi] ne "" && [dict get $k tpk] < [dict get $k tfi]}]
        foreach s {{A B} Ct} {
            set r [::gravik::function::row_of_set $fnt::cell $cr $s]
            lappend out [list [dict get $r tfi] [dict get $r f]]
        }
    }
    set out
} -result {1 {{} 0} {{} 0} 1 {{} 0} {{} 0}}

test function-2.2 "victim check against the margin formula and trip at both corners" -body {
    set g [fnt::gate]
    set nl [fnt::netlists]
    set wts [dict merge [::gravik::cells::get $fnt::cell weights] [dict create k [::gravik::cells::get $fnt::cell k]]]
    set out {}
    foreach cr [dict get $g corners] {
        set cn [dict get $cr corner]
        set c [::gravik::function::corner $cn]
        set n [dict get $nl [dict get $c rc]]
        set s [::gravik::margin::simulate $n $fnt::cell [dict get $c process] [dict get $c temp] \
            [dict get $c vdd] [fnt::rundir margin_$cn]]
        set cc [::gravik::margin::couplings $n [dict keys [dict remove $wts k]] Vi]
        set f [::gravik::margin::formula $cc [dict remove $wts k] [dict get $wts k] \
            [dict get $s cint] [dict get $c vdd] [dict get $s vtrip]]
        lassign [::gravik::function::victim_check [::gravik::function::victims $fnt::cell $cr] $f $wts \
            [dict get $s vtrip]] ok lines
        puts "  $cn (Vtrip [format %.4f [dict get $s vtrip]] V, Cint [format %.3f [expr {[dict get $s cint]*1e15}]] fF):"
        foreach l $lines { puts "    $l" }
        lappend out $cn $ok
    }
    set out
} -result {tt_027C_1v80 1 ss_125C_1v60 1}

# synthetic victim levels just inside / just past each limit
proc fnt::synthetic {dpk1 dpk0 dset1 dset0} {
    # every set of weight 3 settles at vtrip + beyond + dset1, of weight 2 at
    # vtrip - beyond - dset0; the formula's sets peak at vk + dpk1, vk1 + dpk0
    set tol [expr {[::gravik::cfg margin formula_vs_transient_mv] / 1000.0}]
    set beyond [expr {[::gravik::cfg margin settled_beyond_trip_mv] / 1000.0}]
    set wts [dict merge [::gravik::cells::get $fnt::cell weights] [dict create k [::gravik::cells::get $fnt::cell k]]]
    set w [dict remove $wts k]
    set vtrip 0.65
    set formula [dict create vk 0.8 vk1 0.5 set_k {A B C} set_k1 {Ct}]
    set victim [dict create]
    foreach s [::gravik::margin::sets_of_weight $w 3] {
        dict set victim [lsort $s] [dict create vpre -0.03 vpk 0.8 tpk 0.1 vset [expr {$vtrip + $beyond + $dset1}] tfi 0.2]
    }
    foreach s [::gravik::margin::sets_of_weight $w 2] {
        dict set victim [lsort $s] [dict create vpre -0.03 vpk 0.5 tpk 0.1 vset [expr {$vtrip - $beyond - $dset0}] tfi ""]
    }
    dict set victim {A B C} vpk [expr {0.8 + $dpk1}]
    dict set victim Ct vpk [expr {0.5 + $dpk0}]
    return [lindex [::gravik::function::victim_check $victim $formula $wts $vtrip] 0]
}
test function-2.3 "victim check limits: just inside passes, just past fails, on each side" -body {
    set tol [expr {[::gravik::cfg margin formula_vs_transient_mv] / 1000.0}]
    set e 1e-4
    set in [expr {$tol - $e}]; set past [expr {$tol + $e}]
    list [fnt::synthetic 0 0 $e $e] \
        [fnt::synthetic $in 0 $e $e] [fnt::synthetic $past 0 $e $e] \
        [fnt::synthetic -$in 0 $e $e] [fnt::synthetic -$past 0 $e $e] \
        [fnt::synthetic 0 $in $e $e] [fnt::synthetic 0 $past $e $e] \
        [fnt::synthetic 0 -$in $e $e] [fnt::synthetic 0 -$past $e $e] \
        [fnt::synthetic 0 0 -$e $e] [fnt::synthetic 0 0 $e -$e]
} -result {1 1 0 1 0 1 0 1 0 0 0}

test function-2.4 "victim check fails when a weight-k peak comes after FI switched, or FI never switched" -body {
    set wts [dict merge [::gravik::cells::get $fnt::cell weights] [dict create k [::gravik::cells::get $fnt::cell k]]]
    set w [dict remove $wts k]
    set beyond [expr {[::gravik::cfg margin settled_beyond_trip_mv] / 1000.0}]
    set formula [dict create vk 0.8 vk1 0.5 set_k {A B C} set_k1 {Ct}]
    set out {}
    foreach {tpk tfi} {0.19 0.2  0.21 0.2  0.1 {}} {
        set victim [dict create]
        foreach s [::gravik::margin::sets_of_weight $w 3] {
            dict set victim [lsort $s] [dict create vpre 0 vpk 0.8 tpk 0.1 vset [expr {0.65 + $beyond + 0.01}] tfi 0.2]
        }
        foreach s [::gravik::margin::sets_of_weight $w 2] {
            dict set victim [lsort $s] [dict create vpre 0 vpk 0.5 tpk 0.1 vset [expr {0.65 - $beyond - 0.01}] tfi ""]
        }
        dict set victim {A B C} tpk $tpk
        dict set victim {A B C} tfi $tfi
        lappend out [lindex [::gravik::function::victim_check $victim $formula $wts 0.65] 0]
    }
    set out
} -result {1 0 0}

# ---------------------------------------------------------------- inputs

test function-3.1 "missing netlist fails" -body {
    ::gravik::function::run $fnt::cell [file join $fnt::dir nonexistent.spice] tt_027C_1v80 [fnt::rundir missing]
} -returnCodes error -match glob -result {*no netlist*}

test function-3.2 "netlist without the cell's .subckt fails" -body {
    set d [fnt::rundir garbled_subckt]
    set t [::gravik::util::readfile [dict get [fnt::netlists] nom]]
    regsub -line {^\.subckt .*$} $t "* header cut" t
    set f [::gravik::util::writefile [file join $d $fnt::cell.spice] $t]
    ::gravik::function::run $fnt::cell $f tt_027C_1v80 $d
} -returnCodes error -match glob -result {*has no .subckt gravik__and3or3_1*}

test function-3.3 "netlist with a cut device line fails in ngspice" -body {
    set d [fnt::rundir garbled_device]
    set t [::gravik::util::readfile [dict get [fnt::netlists] nom]]
    # the first transistor loses its model and sizes
    if {![regsub -line {^(X\S+ \S+ \S+ \S+ \S+) sky130_fd_pr__\S+ .*$} $t {\1} t]} { error "no device line to cut" }
    set f [::gravik::util::writefile [file join $d $fnt::cell.spice] $t]
    ::gravik::function::run $fnt::cell $f tt_027C_1v80 $d
} -returnCodes error -match glob -result {*ngspice*}

test function-3.4 "netlist with the ports in another order fails" -body {
    set d [fnt::rundir garbled_ports]
    set t [::gravik::util::readfile [dict get [fnt::netlists] nom]]
    if {![regsub -line {^(\.subckt gravik__and3or3_1) A B } $t {\1 B A } t]} { error "no header to change" }
    set f [::gravik::util::writefile [file join $d $fnt::cell.spice] $t]
    ::gravik::function::run $fnt::cell $f tt_027C_1v80 $d
} -returnCodes error -match glob -result {*ports*B A C*expected*A B C*}

test function-3.5 "an unknown corner fails" -body {
    ::gravik::function::run $fnt::cell [dict get [fnt::netlists] nom] nokit_027C_1v80 [fnt::rundir badcorner]
} -returnCodes error -match glob -result {*no configuration value*}

test function-3.6 "missing Verilog model fails" -body {
    ::gravik::function::verilog $fnt::cell [file join $fnt::dir nonexistent.v] [fnt::rundir vmissing]
} -returnCodes error -match glob -result {*no Verilog model*}

test function-3.7 "garbled Verilog model (cut after the port list) fails" -body {
    set d [fnt::rundir vgarbled]
    set t [::gravik::util::readfile $fnt::vmodel]
    set i [string first "input" $t]
    if {$i < 0} { error "no input declaration in $fnt::vmodel" }
    set f [::gravik::util::writefile [file join $d $fnt::cell.v] [string range $t 0 [expr {$i - 1}]]]
    ::gravik::function::verilog $fnt::cell $f $d
} -returnCodes error -match glob -result {*iverilog failed*}

# ---------------------------------------------------------------- planted faults

test function-4.1 "planted fault: Verilog model with Ct=1 as AND3 fails on cases 9..14" -body {
    set g [fnt::gate]
    set d [fnt::rundir vfault]
    set v [fnt::patched $fnt::vmodel verilog_ct_and3.patch $d]
    set vr [::gravik::function::verilog $fnt::cell $v $d]
    lassign [::gravik::function::compare $fnt::cell [dict get $g corners] $vr] ok fails
    set bad {}
    foreach l $fails {
        if {![regexp {^case ([0-9]+) .*: Verilog F=0, expected 1$} $l -> i]} { error "unexpected failure line: $l" }
        lappend bad $i
    }
    list $ok $bad
} -result {0 {9 10 11 12 13 14}}

test function-4.2 "planted fault: undriven F in the Verilog model is undecided in every case and fails" -body {
    set g [fnt::gate]
    set d [fnt::rundir vundriven]
    set v [fnt::patched $fnt::vmodel verilog_f_undriven.patch $d]
    set vr [::gravik::function::verilog $fnt::cell $v $d]
    set und 0
    foreach r $vr { if {[dict get $r f] eq "undecided" && [dict get $r fd] eq "undecided"} { incr und } }
    lassign [::gravik::function::compare $fnt::cell [dict get $g corners] $vr] ok fails
    list $ok $und [llength $fails]
} -result {0 16 32}

test function-4.3 "planted fault: ngspice F of case 9 held mid-rail is undecided and fails" -body {
    set d [fnt::rundir fundecided]
    set fn [fnt::patched [file join $::repo gravik function.tcl] spice_f_undecided.patch $d]
    set nl [dict get [fnt::netlists] nom]
    # the patched copy runs in its own interpreter
    set ip [interp create]
    try {
        $ip eval [list lappend auto_path $::repo]
        $ip eval {package require gravik}
        $ip eval [list source $fn]
        set cr [fnt::timed "ngspice tt with the planted fault" {
            $ip eval [list ::gravik::function::run $fnt::cell $nl tt_027C_1v80 $d]
        }]
    } finally { interp delete $ip }
    set und {}
    foreach r [dict get $cr rows] {
        if {[dict get $r f] eq "undecided"} {
            lappend und [dict get $r case] [format %.2f [expr {[dict get $r fv] / [dict get $cr vdd]}]]
        }
    }
    set vr {}
    foreach case [::gravik::function::cases $fnt::cell] {
        lappend vr [dict create f [::gravik::function::expected $fnt::cell $case] fd 0]
    }
    lassign [::gravik::function::compare $fnt::cell [list $cr] $vr] ok fails
    list $ok $und [llength $fails] [string match "case 9 *F=undecided*" [lindex $fails 0]]
} -result {0 {9 0.50} 1 1}

# ---------------------------------------------------------------- thresholds

# a corner result with every F at its expected rail but case $i at $v volts
proc fnt::corner_with {i v} {
    set vdd 1.8
    set rows {}
    set k 0
    foreach case [::gravik::function::cases $fnt::cell] {
        set e [::gravik::function::expected $fnt::cell $case]
        set fv [expr {$k == $i ? $v : $e * $vdd}]
        lappend rows [dict create case $k f [::gravik::function::classify $fv $vdd] fv $fv \
            fd 0 fdv 0.0 vpre 0.0 vpk 0.0 tpk 0.0 vset 0.0 tfi ""]
        incr k
    }
    set vr {}
    foreach case [::gravik::function::cases $fnt::cell] {
        lappend vr [dict create f [::gravik::function::expected $fnt::cell $case] fd 0]
    }
    return [lindex [::gravik::function::compare $fnt::cell [list [dict create corner synthetic vdd $vdd rows $rows]] $vr] 0]
}
test function-5.1 "F thresholds: just inside passes, just past fails, for a 0 case and a 1 case" -body {
    set lo [expr {$::gravik::function::low_frac * 1.8}]
    set hi [expr {$::gravik::function::high_frac * 1.8}]
    set e 1e-4
    # case 0 expects 0, case 15 expects 1
    list [fnt::corner_with 0 [expr {$lo - $e}]] [fnt::corner_with 0 [expr {$lo + $e}]] \
        [fnt::corner_with 15 [expr {$hi + $e}]] [fnt::corner_with 15 [expr {$hi - $e}]] \
        [::gravik::function::classify [expr {$lo + $e}] 1.8] [::gravik::function::classify [expr {$hi - $e}] 1.8]
} -result {1 0 1 0 undecided undecided}

puts "function.test run times: $fnt::times"
gravik_test_done
cleanupTests
