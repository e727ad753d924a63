# LVS gate: netgen against the separately written schematic, verdict from the
# report, port order against the specification.
source [file join [file dirname [info script]] .. testutil.tcl]
set cell gravik__and3or3_1
proc rundir {n} { file join $::repo build tests lvs $n }

test lvs-1.1 {the reference cell matches its schematic} -body {
    set r [::gravik::signoff::lvs [ref_build] $cell [schematic] [rundir ref]]
    gate_record "3 LVS (netgen)" [dict get $r pass] [dict get $r detail]
    list [dict get $r pass] [dict get $r detail]
} -result {1 {Circuits match uniquely., no property error, port order as expected, devices allowed}}

test lvs-1.2 {the extracted and the schematic port orders equal the specification's} -body {
    list [::gravik::lvs::port_order [dict get [ref_build] lvs_netlist] $cell] \
         [::gravik::lvs::port_order [schematic] $cell]
} -result {{} {}}

# faults of the fixed list that LVS must catch
foreach {name what} {
    vi_contact_removed {the only contact of a node (Vi's gate contact) removed}
    fi_cut             {the inner node FI cut}
    w_past_tolerance   {a device W just past netgen's tolerance (LVS alone)}
    ports_swapped      {two ports swapped in the .subckt line (LVS alone)}
} {
    test lvs-2.$name "LVS fails: $what" -body {
        set b [fault_build $name]
        set r [::gravik::signoff::lvs $b $cell [schematic $b] [rundir $name]]
        ::gravik::signoff::record faults "$name\tLVS\t[expr {[dict get $r pass] ? "MISSED" : "caught"}]\t[dict get $r detail]"
        dict get $r pass
    } -result 0
}

# W and L on each side of the tolerance, on copies of the schematic
proc sch_with {from to} {
    set t [::gravik::util::readfile [schematic]]
    if {[string first $from $t] < 0} { error "no '$from' in the schematic" }
    ::gravik::util::writefile [file join [rundir sch] [string map {" " _ = _} $to].spice] [string map [list $from $to] $t]
}
set lim [expr {[::gravik::cfg lvs w_tolerance_pct] / 100.0}]
foreach {tag from factor expect} [list \
    w_plus_past  "w=0.84 l=0.15" [expr {1 + $lim * 1.2}] 0 \
    w_minus_past "w=0.84 l=0.15" [expr {1 - $lim * 1.2}] 0 \
    w_plus_in    "w=0.84 l=0.15" [expr {1 + $lim * 0.8}] 1 \
    w_minus_in   "w=0.84 l=0.15" [expr {1 - $lim * 0.8}] 1 \
] {
    test lvs-3.$tag "schematic W x $factor: pass $expect" -body {
        set w [format %.4f [expr {0.84 * $factor}]]
        set f [sch_with $from "w=$w l=0.15"]
        dict get [::gravik::lvs::run [dict get [ref_build] lvs_netlist] $f $cell [rundir $tag]] pass
    } -result $expect
}
set lim [expr {[::gravik::cfg lvs l_tolerance_pct] / 100.0}]
foreach {tag factor expect} [list l_plus_past [expr {1 + $lim * 1.4}] 0 l_minus_past [expr {1 - $lim * 1.4}] 0] {
    test lvs-3.$tag "schematic L x $factor: pass $expect" -body {
        set l [format %.4f [expr {0.15 * $factor}]]
        set f [sch_with "XMtn FI Vi VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15" \
                        "XMtn FI Vi VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=$l"]
        dict get [::gravik::lvs::run [dict get [ref_build] lvs_netlist] $f $cell [rundir $tag]] pass
    } -result $expect
}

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
