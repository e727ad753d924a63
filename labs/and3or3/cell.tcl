# Description of the AND3-OR3 lab's cell, read by every sign-off step and
# by the lab checker (gravik/cells.tcl gives the keys). The port order and
# the weights are also rows of docs/specification.md; tests/format/spec.test
# compares the two.
set cell {
    name gravik__and3or3_1
    title AND3-OR3
    kind crosstalk
    group central
    files {
        script reference.tcl
        stub stub.tcl
        schematic gravik__and3or3_1.spice
        verilog gravik__and3or3_1.v
        handout handout.md
    }
    ports {A B C Ct Dis VGND VNB VPB VPWR F}
    pins {
        A    {direction input use signal}
        B    {direction input use signal}
        C    {direction input use signal}
        Ct   {direction input use signal}
        Dis  {direction input use signal}
        VGND {direction inout use ground}
        VNB  {direction inout use ground}
        VPB  {direction inout use power}
        VPWR {direction inout use power}
        F    {direction output use signal}
    }
    supply {VPWR power VPB nwell VGND ground VNB pwell}
    # the devices it draws (of the specification's devices)
    devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_hvt}
    function {F {!Dis&((Ct&(A|B|C))|(!Ct&A&B&C))}}
    verilog_function {F {!Dis & (Ct ? (A | B | C) : (A & B & C))}}
    # Dis high discharges the victim; the data inputs are low while Dis is
    # high and rise at most once per evaluation
    protocol {kind discharge pin Dis}
    case_pins {Ct A B C}
    # rise arcs: Dis falls, the `when` inputs rise, then the related pin
    # rises; the Dis -> F fall arc from the state with every input high
    # (the victim at its highest, the slowest discharge)
    arcs {
        {related A  out F when Ct&!B&!C  sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related A  out F when !Ct&B&C   sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related B  out F when Ct&!A&!C  sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related B  out F when !Ct&A&C   sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related C  out F when Ct&!A&!B  sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related C  out F when !Ct&A&B   sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related Ct out F when A&!B&!C   sense positive_unate type combinational_rise edges rise stimulus evaluate}
        {related Dis out F when {} sense negative_unate type combinational_fall edges rise stimulus reset state {A B C Ct}}
    }
    internal {victim Vi threshold FI}
    weights {A 1 B 1 C 1 Ct 2}
    k 3
    # the coupling fixture of its finger kind: stacked met1+met2 fingers,
    # 0.14 um wide at 0.14 um
    fingers met1met2_array
    margin {kind victim}
    corners {tt_027C_1v80 ss_125C_1v60}
    # the separately written re-simulation bench (tests/cases/liberty) and
    # the arc it re-measures
    resim {bench resim_A_rise.sp corner tt_027C_1v80}
    # the fixed faults (patches in tests/cases/faults): the gate that must
    # catch each, and the gates that must still pass it
    # (its LEF and Liberty faults are run by tests/cells/lef.test and
    # tests/cells/liberty.test)
    faults {
        {name finger_shortened patch faults/finger_shortened.patch why {*rows below the limit*} gate margin passes lvs}
        {name ct_a_swapped patch faults/ct_a_swapped.patch why {*OUT*} gate weights passes lvs}
        {name spacing_cut patch faults/spacing_cut.patch why {*li.3*} gate {drc_magic drc_klayout} passes {}}
        {name diffusion_at_edge patch faults/diffusion_at_edge.patch why {*tap.3*} gate {drc_magic drc_klayout} passes {}}
        {name w_past_tolerance patch faults/w_past_tolerance.patch why {*property errors*} gate lvs passes {}}
        {name ports_swapped patch faults/ports_swapped.patch why {*port order*} gate lvs passes {}}
        {name vi_contact_removed patch faults/vi_contact_removed.patch why {*do not match*} gate lvs passes {}}
        {name fi_cut patch faults/fi_cut.patch why {*do not match*} gate lvs passes {}}
    }
    figures {margin weights trip delay energy area}
    kit {sky130_fd_sc_hs__and3_1 sky130_fd_sc_hs__or3_1 sky130_fd_sc_hs__mux2_1}
}
