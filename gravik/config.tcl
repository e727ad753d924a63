# Values the code uses. Each one is also written in docs/specification.md;
# tests/format/spec.test compares the two, so change both together. The
# values of one cell (port order, weights) are in its lab's description
# (labs/<lab>/cell.tcl), which the same test compares with the
# specification's rows ports.<cell> and weights.<cell>.
namespace eval ::gravik {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cfg [dict create]

    proc cfg {args} {
        variable cfg
        if {![dict exists $cfg {*}$args]} {
            error "gravik: no configuration value [join $args /]"
        }
        return [dict get $cfg {*}$args]
    }
    proc build_dir {args} {
        variable root
        set d [file join $root build {*}$args]
        file mkdir $d
        return $d
    }
}

set ::gravik::cfg [dict create \
    template [dict create \
        row_height 3.33 \
        site unit \
        site_width 0.48 \
        met1_pitch 0.37 \
        li1_track_x_offset 0.24 \
        li1_track_x_pitch 0.48 \
        li1_track_y_offset 0.185 \
        li1_track_y_pitch 0.37 \
        vgnd_met1 {-0.245 0.245} \
        vpwr_met1 {3.085 3.575} \
        vgnd_li1 {-0.085 0.085} \
        vpwr_li1 {3.245 3.415} \
        nwell_y {1.66 3.52} \
        nwell_x_overhang 0.19 \
        nsdm_y {-0.19 1.66} \
        psdm_y {1.66 3.52} \
        tap_cell sky130_fd_sc_hs__tapvpwrvgnd_1 \
        fill_cells {sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_8} \
        tie_cell sky130_fd_sc_hs__conb_1 \
    ] \
    devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_hvt} \
    margin [dict create \
        vdd 1.80 \
        processes {tt ss} \
        temperatures {-40 27 125} \
        rc_styles {nom hrhc lrlc} \
        limit_mv 100.0 \
        fanouts {1 4} \
        judged_fanout 1 \
        formula_vs_transient_mv 60.0 \
        settled_beyond_trip_mv 50.0 \
    ] \
    weights [dict create \
        tolerance_pct 5.0 \
    ] \
    field [dict create \
        metals {poly allpoly li1 allli met1 allm1 met2 allm2 met3 allm3 met4 allm4 met5 allm5} \
        ground_z 0.0 \
        planar [dict create \
            fox {4.632 ground poly} \
            psg {3.9 poly li1} \
            nild2 {4.05 li1 met1} \
            nild3 {4.5 met1 met2} \
            nild4 {4.2 met2 met3} \
            nild5 {4.1 met3 met4} \
            nild6 {4.0 met4 met5} \
            air {2.94 met5 top} \
        ] \
        conformal [dict create \
            iox {3.9 poly 0 0.006 0} \
            spnit {7.5 iox 0.121 0.0431 0} \
            lint {7.3 li1 0.075 0.075 0.075} \
            nild3c {3.5 met1 0 0.03 0} \
            nild4c {3.5 met2 0 0.03 0} \
            topox {3.9 met5 0.09 0.07 0} \
            topnit {7.5 topox 0.54 0.3777 0.4223} \
        ] \
        domain_um {30 30} \
        h_um 0.01 \
        grade 0.25 \
        refine 8 \
        analytic_tolerance_pct 0.5 \
        convergence_pct 0.2 \
    ] \
    coupling [dict create \
        lengths_um {10 20} \
        tolerance_pct 15.0 \
    ] \
    rc_styles [dict create \
        nom ngspice() \
        hrhc ngspice(hrhc) \
        lrlc ngspice(lrlc) \
    ] \
    liberty [dict create \
        corners [dict create \
            tt_027C_1v80 [dict create process tt temp 27 vdd 1.80 rc nom] \
            ss_125C_1v60 [dict create process ss temp 125 vdd 1.60 rc hrhc] \
        ] \
        slew_lower_pct 20.0 \
        slew_upper_pct 80.0 \
        delay_pct 50.0 \
        index_1_ns {0.02 0.1 0.4} \
        index_2_pf {0.001 0.005 0.02} \
        regen_rel_pct 1.0 \
        regen_abs_ps 0.5 \
        resim_rel_pct 5.0 \
        resim_abs_ps 2.0 \
    ] \
    function [dict create \
        low_pct 30.0 \
        high_pct 70.0 \
        load_ff 5.0 \
    ] \
    lab [dict create \
        command_limit 1000000 \
        recursion_limit 200 \
    ] \
    lvs [dict create \
        w_tolerance_pct 1.0 \
        l_tolerance_pct 1.0 \
    ] \
    block [dict create \
        clock_period_ns 10.0 \
        input_delay_ns 1.0 \
        output_delay_ns 1.0 \
        derate_early 0.95 \
        derate_late 1.05 \
        max_transition_ns 1.5 \
        max_capacitance_pf 0.1 \
        corners [dict create tt_027C_1v80 nom ss_125C_1v60 hrhc] \
    ] \
]
