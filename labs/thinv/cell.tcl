# Description of the threshold-inverter lab's cell, read by every sign-off
# step and by the lab checker (gravik/cells.tcl gives the keys). The port
# order is also a row of docs/specification.md; tests/format/spec.test
# compares the two.
set cell {
    name gravik__thinv_1
    title "threshold inverter"
    kind combinational
    # every crosstalk gate contains this inverter: it is checked with them
    group central
    files {
        script reference.tcl
        stub stub.tcl
        schematic gravik__thinv_1.spice
        verilog gravik__thinv_1.v
        handout handout.md
    }
    ports {A VGND VNB VPB VPWR Y}
    pins {
        A    {direction input use signal}
        VGND {direction inout use ground}
        VNB  {direction inout use ground}
        VPB  {direction inout use power}
        VPWR {direction inout use power}
        Y    {direction output use signal}
    }
    supply {VPWR power VPB nwell VGND ground VNB pwell}
    devices {nfet_01v8_lvt pfet_01v8_hvt}
    function {Y !A}
    verilog_function {Y !A}
    protocol {kind static}
    case_pins {A}
    arcs {
        {related A out Y when {} sense negative_unate type combinational edges {rise fall} stimulus static}
    }
    # judged by its trip point against the AND3-OR3 reference's victim
    # levels at the same corner and RC style
    margin {kind trip against gravik__and3or3_1 input A output Y}
    corners {tt_027C_1v80 ss_125C_1v60}
    resim {bench resim_thinv_A_rise.sp corner tt_027C_1v80}
    # the fixed faults (patches in tests/cases/faults/thinv): the gates that
    # must fail each, and the gates that must still pass it
    faults {
        {name pfet_plain patch faults/thinv/pfet_plain.patch why {*do not match*} gate lvs passes {}}
        # (the LEF gate fails it too: the committed LEF's antenna gate
        # area follows W; of the circuit's gates LVS alone fails it)
        {name w_past_tolerance patch faults/thinv/w_past_tolerance.patch gate {lvs lef}
         passes {drc_magic drc_klayout function margin xor}}
        {name ports_swapped patch faults/thinv/ports_swapped.patch why {*port order*} gate lvs
         passes {drc_magic drc_klayout function margin lef xor}}
        {name spacing_cut patch faults/thinv/spacing_cut.patch why {*li.3*} gate {drc_magic drc_klayout} passes {}}
        {name y_contact_removed patch faults/thinv/y_contact_removed.patch why {*do not match*} gate lvs passes {}}
        {name pin_a_off_shape patch faults/thinv/pin_a_off_shape.patch why {*pin A * does not lie on*} gate lef passes {}}
        {name cell_fall_halved patch faults/thinv/cell_fall_halved.patch why {*cell_fall*} gate {liberty resim} passes {}}
    }
    # the specification's targets beside the kit cell: trip spread at most
    # this times the kit's, width at most this many sites
    targets {trip_spread_vs_kit 1.0 sites_max 2}
    figures {trip trip_spread margin delay transition input_capacitance leakage energy area transistors}
    kit {sky130_fd_sc_hs__inv_1}
}
