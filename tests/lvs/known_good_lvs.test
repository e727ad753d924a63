# Known-good controls, LVS: each of the kit's hd cells (tests/cases/
# known_good/controls.tcl), extracted by Magic from the kit's GDS with its
# port order from the kit's CDL, against the kit's CDL
# (::gravik::lvs::kit_schematic), through the sign-off's LVS gate
# (::gravik::signoff::lvs: netgen's verdict, the port order, the devices).
# Every one must pass. The kit cells use devices outside the
# specification's list (special_nfet_01v8 in the latch); the specification's
# list binds our cells, so the controls are judged against the devices of
# the kit's netgen setup. The gate must still fail on a kit cell a device W
# just past the tolerance and two ports swapped in the .subckt line, and
# fail when an input is removed or garbled.
source [file join [file dirname [info script]] .. testutil.tcl]
source [file join $::repo tests cases known_good controls.tcl]

set kitdev [::gravik::lvs::setup_devices]
set lim [expr {[::gravik::cfg lvs w_tolerance_pct] / 100.0}]
set B [dict create]
foreach {cell what} $::kg::cells {
    set d [::kg::rundir lvs $cell]
    set setup_err [catch {
        set sch [::kg::schematic $cell $d]
        set ports [::gravik::sim::subckt_ports $sch $cell]
        set gds [::kg::cell_gds $cell $d]
        dict set B $cell [dict create dir $d sch $sch ports $ports \
            b [dict create gds $gds lvs_netlist [::gravik::extract::lvs_netlist $gds $cell [file join $d extract] $sch]]]
    } msg]
    if {$setup_err} { dict set B $cell error $msg }
}
proc ctl {cell} {
    if {[dict exists $::B $cell error]} { error "setting up $cell failed: [dict get $::B $cell error]" }
    return [dict get $::B $cell]
}
proc opts {c} { dict create ports [dict get $c ports] devices $::kitdev }

foreach {cell what} $::kg::cells {
    test kg-lvs-$cell "LVS: the kit's $cell ($what) matches its CDL" -body {
        set c [ctl $cell]
        set r [::gravik::signoff::lvs [dict get $c b] $cell [dict get $c sch] [file join [dict get $c dir] lvs] [opts $c]]
        ::kg::record $cell "LVS (netgen, port order, devices)" [dict get $r pass] [dict get $r detail]
        list [dict get $r pass] [dict get $r detail]
    } -result {1 {Circuits match uniquely., no property error, port order as expected, devices allowed}}

    # the gate is live on the kit's cells: the CDL's first device W just
    # past the tolerance, and its first two ports swapped, each fail
    test kg-lvs-wpast-$cell "LVS fails the kit's $cell with the CDL's first W x (1 + 1.2 x tolerance)" -body {
        set c [ctl $cell]
        set t [::gravik::util::readfile [dict get $c sch]]
        if {![regexp {\mw=([0-9.]+)} $t -> w]} { error "no w= in [dict get $c sch]" }
        regsub {\mw=[0-9.]+} $t "w=[format %.4f [expr {$w * (1 + 1.2 * $lim)}]]" t
        set f [::gravik::util::writefile [file join [dict get $c dir] wpast.spice] $t]
        set r [::gravik::signoff::lvs [dict get $c b] $cell $f [file join [dict get $c dir] lvs_wpast] [opts $c]]
        list [dict get $r pass] [string match "*propert*" [dict get $r detail]]
    } -result {0 1}
    test kg-lvs-swap-$cell "LVS fails the kit's $cell with the first two ports of the CDL's .subckt line swapped" -body {
        set c [ctl $cell]
        set p [dict get $c ports]
        set t [::gravik::util::readfile [dict get $c sch]]
        set sw [lreplace $p 0 1 [lindex $p 1] [lindex $p 0]]
        set t [string map [list ".subckt $cell $p" ".subckt $cell $sw"] $t]
        set f [::gravik::util::writefile [file join [dict get $c dir] swapped.spice] $t]
        set r [::gravik::signoff::lvs [dict get $c b] $cell $f [file join [dict get $c dir] lvs_swap] [opts $c]]
        list [dict get $r pass] [string match "*port order: swapped.spice*" [dict get $r detail]]
    } -result {0 1}
}

test kg-lvs-latch-devices "the kit's latch uses a device outside the specification's list: the specification's list fails it" -body {
    set cell sky130_fd_sc_hd__dlxtp_1
    set c [ctl $cell]
    set r [::gravik::signoff::lvs [dict get $c b] $cell [dict get $c sch] [file join [dict get $c dir] lvs_spec] \
        [dict create ports [dict get $c ports]]]
    list [dict get $r pass] [string match "*uses sky130_fd_pr__special_nfet_01v8, not one the cell may use*" [dict get $r detail]]
} -result {0 1}

test kg-lvs-cdl-devices "the CDL's devices are written as the kit's devices, W and L kept (inverter)" -body {
    set c [ctl sky130_fd_sc_hd__inv_1]
    lmap l [::gravik::extract::logical_lines [dict get $c sch]] {
        if {![string match X* $l]} continue
        set w [regexp -all -inline {\S+} $l]
        list [lrange $w 0 5] {*}[regexp -all -inline {\m[wl]=\S+} $l]
    }
} -result {{{XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8} w=0.65 l=0.15} {{XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt} w=1.0 l=0.15}}

# inputs removed or garbled
set cell sky130_fd_sc_hd__inv_1
set ed [::kg::rundir lvs errors]
set cdl [::kg::view cdl]
test kg-lvs-err-nocdl "the kit's CDL removed is an error" -body {
    ::gravik::lvs::kit_schematic [file join $ed nokit.cdl] $cell [file join $ed x.spice]
} -returnCodes error -match glob -result {*no CDL file*}
test kg-lvs-err-nocell "a CDL without the cell is an error" -body {
    ::gravik::lvs::kit_schematic $cdl nokit__inv_1 [file join $ed x.spice]
} -returnCodes error -match glob -result {*no .SUBCKT nokit__inv_1*}
test kg-lvs-err-noends "a CDL whose subcircuit has no .ENDS is an error" -body {
    set t [::gravik::util::readfile $cdl]
    set i [string first ".SUBCKT $cell " $t]
    set f [::gravik::util::writefile [file join $ed cut.cdl] [string range $t 0 [expr {[string first ".ENDS" $t $i] - 1}]]]
    ::gravik::lvs::kit_schematic $f $cell [file join $ed x.spice]
} -returnCodes error -match glob -result {*has no .ENDS*}
test kg-lvs-err-garbled "a CDL device line garbled (no model) is an error" -body {
    set f [::gravik::util::writefile [file join $ed garbled.cdl] ".SUBCKT $cell A VGND VNB VPB VPWR Y\nMMIN1 Y A\n.ENDS\n"]
    ::gravik::lvs::kit_schematic $f $cell [file join $ed x.spice]
} -returnCodes error -match glob -result {*not a MOS device line*}
test kg-lvs-err-nokitdevice "a CDL device the kit's netgen setup does not list is an error" -body {
    set f [::gravik::util::writefile [file join $ed nokit.cdl] ".SUBCKT $cell A VGND VNB VPB VPWR Y\nMMIN1 Y A VGND VNB nokit_nfet w=0.65 l=0.15\n.ENDS\n"]
    ::gravik::lvs::kit_schematic $f $cell [file join $ed x.spice]
} -returnCodes error -match glob -result {*sky130_fd_pr__nokit_nfet is not in the kit's netgen setup*}
test kg-lvs-err-nolayout "the layout netlist removed is an error" -body {
    set c [ctl $cell]
    ::gravik::signoff::lvs [dict create lvs_netlist [file join $ed none.spice]] $cell [dict get $c sch] [file join $ed nolay] [opts $c]
} -returnCodes error -match glob -result {*LVS input * is missing*}
test kg-lvs-err-cut-layout "the layout netlist cut before its devices fails" -body {
    set c [ctl $cell]
    set t [::gravik::util::readfile [dict get $c b lvs_netlist]]
    set f [::gravik::util::writefile [file join $ed cut.spice] "[string range $t 0 [expr {[string first "\nX0 " $t] - 1}]]\n.ends\n"]
    dict get [::gravik::signoff::lvs [dict create lvs_netlist $f] $cell [dict get $c sch] [file join $ed cutlay] [opts $c]] pass
} -result 0
test kg-lvs-err-portsrc "a port-order file that does not have the cell is an error" -body {
    set c [ctl sky130_fd_sc_hd__nand2_1]
    ::gravik::extract::lvs_netlist [dict get [ctl $cell] b gds] $cell [file join $ed portsrc] [dict get $c sch]
} -returnCodes error -match glob -result {*does not annotate cell sky130_fd_sc_hd__inv_1*}

gravik_test_done
cleanupTests
