# LVS gate: netgen against each cell's separately written schematic,
# verdict from the report, port order against the description. The fixed
# LVS faults are in tests/cells/fault_table.test.
source [file join [file dirname [info script]] .. testutil.tcl]
proc rundir {n} { file join $::repo build tests lvs $n }

# W and L on each side of the tolerance, on copies of a cell's schematic:
# its first device line's w= and l= scaled
proc sch_with {cell tag factor what} {
    set t [::gravik::util::readfile [schematic {} $cell]]
    if {![regexp -line {^(X\S+ .* w=)([0-9.]+)( l=)([0-9.]+)(.*)$} $t line pre w mid l post]} {
        error "no device line with w= l= in the schematic of $cell"
    }
    if {$what eq "w"} { set w [format %.4f [expr {$w * $factor}]] } else { set l [format %.4f [expr {$l * $factor}]] }
    set new "$pre$w$mid$l$post"
    ::gravik::util::writefile [file join [rundir sch_$cell] $tag.spice] [string map [list $line $new] $t]
}

foreach cell [cells] {
    test lvs-1.1-$cell "$cell: the reference cell matches its schematic" -body {
        set r [::gravik::signoff::lvs [ref_build $cell] $cell [schematic {} $cell] [rundir ref_$cell]]
        gate_record $cell "3 LVS (netgen)" [dict get $r pass] [dict get $r detail]
        list [dict get $r pass] [dict get $r detail]
    } -result {1 {Circuits match uniquely., no property error, port order as expected, devices allowed}}

    test lvs-1.2-$cell "$cell: the extracted and the schematic port orders equal the description's" -body {
        list [::gravik::lvs::port_order [dict get [ref_build $cell] lvs_netlist] $cell] \
             [::gravik::lvs::port_order [schematic {} $cell] $cell]
    } -result {{} {}}

    set wl [expr {[::gravik::cfg lvs w_tolerance_pct] / 100.0}]
    set ll [expr {[::gravik::cfg lvs l_tolerance_pct] / 100.0}]
    foreach {tag what factor expect} [list \
        w_plus_past  w [expr {1 + $wl * 1.2}] 0 \
        w_minus_past w [expr {1 - $wl * 1.2}] 0 \
        w_plus_in    w [expr {1 + $wl * 0.8}] 1 \
        w_minus_in   w [expr {1 - $wl * 0.8}] 1 \
        l_plus_past  l [expr {1 + $ll * 1.4}] 0 \
        l_minus_past l [expr {1 - $ll * 1.4}] 0 \
    ] {
        test lvs-3.$tag-$cell "$cell: schematic $what x $factor: pass $expect" -body {
            set f [sch_with $cell $tag $factor $what]
            dict get [::gravik::lvs::run [dict get [ref_build $cell] lvs_netlist] $f $cell [rundir ${tag}_$cell]] pass
        } -result $expect
    }
}

if {![project_tests]} { gravik_test_done; cleanupTests; return }
set cell gravik__and3or3_1

test lvs-4.1 {a missing schematic is an error} -body {
    ::gravik::lvs::run [dict get [ref_build] lvs_netlist] /nonexistent.spice $cell [rundir missing]
} -returnCodes error -match glob -result {*missing*}

test lvs-4.2 {a garbled layout netlist is an error (netgen writes no report)} -body {
    set f [::gravik::util::writefile [file join [rundir garbled] lay.spice] "garbage\n.subckt\n@@@\n"]
    dict get [::gravik::lvs::run $f [schematic] $cell [rundir garbled]] pass
} -returnCodes error -match glob -result {*netgen wrote no report*}

test lvs-4.2b {a layout netlist cut short (no .ends) fails} -body {
    set t [::gravik::util::readfile [dict get [ref_build] lvs_netlist]]
    set f [::gravik::util::writefile [file join [rundir cut] lay.spice] [string range $t 0 [expr {[string first X2 $t] - 1}]]]
    dict get [::gravik::lvs::run $f [schematic] $cell [rundir cut]] pass
} -result 0

test lvs-4.3 {verdict: no match line is a failure} -body {
    dict get [::gravik::lvs::verdict "Final result: Netlists do not match.\n"] pass
} -result 0
test lvs-4.4 {verdict: a match with property errors is a failure} -body {
    dict get [::gravik::lvs::verdict "Circuits match uniquely.\nProperty errors were found.\nFinal result: Circuits match uniquely.\n"] pass
} -result 0
test lvs-4.5 {verdict: a placeholder for a cell that is not a kit device is a failure} -body {
    dict get [::gravik::lvs::verdict "Call to undefined subcircuit sky130_fd_sc_hs__inv_1\nCreating placeholder cell definition.\nCircuits match uniquely.\nFinal result: Circuits match uniquely.\n"] pass
} -result 0
test lvs-4.6 {verdict: an empty report is a failure} -body {
    dict get [::gravik::lvs::verdict ""] pass
} -result 0

gravik_test_done
cleanupTests
