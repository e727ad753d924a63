/* gravik__thinv_1__ss_125C_1v60: written by gravik/liberty.tcl (::gravik::liberty::generate).
   ngspice transient of gravik__thinv_1.spice (extracted, RC style hrhc),
   SKY130 ss models, 125 C, VDD 1.60 V.
   Arcs A -> Y: the `when` inputs held, the related pin rises and
   falls (each edge its own simulation).
   Internal energy: supply energy minus static power of the states before/after
   minus C_load*VDD^2 for an output rise. Pin capacitance: input charge / VDD,
   maximum over the simulated edges. cell_leakage_power: mean of the states. */
library ("gravik__thinv_1__ss_125C_1v60") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 125.0;
    nom_voltage : 1.60;
    default_max_transition : 0.4000;
    default_cell_leakage_power : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_fanout_load : 1.0;
    voltage_map (VPWR, 1.60);
    voltage_map (VPB, 1.60);
    voltage_map (VGND, 0.00);
    voltage_map (VNB, 0.00);
    operating_conditions ("ss_125C_1v60") {
        process : 1.0;
        temperature : 125.0;
        voltage : 1.60;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_125C_1v60";
    lu_table_template ("delay_template_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0200, 0.1000, 0.4000");
        index_2("0.0010, 0.0050, 0.0200");
    }
    power_lut_template ("energy_template_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.0200, 0.1000, 0.4000");
        index_2("0.0010, 0.0050, 0.0200");
    }
    cell ("gravik__thinv_1") {
        area : 3.1968;
        leakage_power () {
            when : "!A";
            value : 0.0936696;
        }
        leakage_power () {
            when : "A";
            value : 0.0164337;
        }
        cell_leakage_power : 0.0550517;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : primary_ground;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : primary_power;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002000;
            rise_capacitance : 0.002000;
            fall_capacitance : 0.002000;
            max_transition : 0.4000;
        }
        pin ("Y") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!A";
            max_capacitance : 0.0200;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.088276, 0.202828, 0.615614", \
                           "0.124071, 0.236409, 0.651100", \
                           "0.261689, 0.385466, 0.797015");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.081594, 0.235169, 0.811093", \
                           "0.081590, 0.235169, 0.811094", \
                           "0.128571, 0.245946, 0.811091");
                }
                cell_fall ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.018440, 0.032616, 0.085251", \
                           "0.033561, 0.059342, 0.115761", \
                           "0.039625, 0.097102, 0.207351");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.011150, 0.029127, 0.099595", \
                           "0.025290, 0.042637, 0.101102", \
                           "0.063016, 0.094057, 0.163170");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.004168, 0.004438, 0.004027", \
                           "0.003926, 0.004091, 0.003590", \
                           "0.003929, 0.003962, 0.001765");
                }
                fall_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("-0.000221, -0.000163, -0.000143", \
                           "-0.000389, -0.000247, -0.000174", \
                           "-0.000461, -0.000360, -0.000229");
                }
            }
        }
    }
}
