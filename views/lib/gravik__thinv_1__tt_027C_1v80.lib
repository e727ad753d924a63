/* gravik__thinv_1__tt_027C_1v80: written by gravik/liberty.tcl (::gravik::liberty::generate).
   ngspice transient of gravik__thinv_1.spice (extracted, RC style nom),
   SKY130 tt models, 27 C, VDD 1.80 V.
   Arcs A -> Y: the `when` inputs held, the related pin rises and
   falls (each edge its own simulation).
   Internal energy: supply energy minus static power of the states before/after
   minus C_load*VDD^2 for an output rise. Pin capacitance: input charge / VDD,
   maximum over the simulated edges. cell_leakage_power: mean of the states. */
library ("gravik__thinv_1__tt_027C_1v80") {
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
    nom_temperature : 27.0;
    nom_voltage : 1.80;
    default_max_transition : 0.4000;
    default_cell_leakage_power : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_fanout_load : 1.0;
    voltage_map (VPWR, 1.80);
    voltage_map (VPB, 1.80);
    voltage_map (VGND, 0.00);
    voltage_map (VNB, 0.00);
    operating_conditions ("tt_027C_1v80") {
        process : 1.0;
        temperature : 27.0;
        voltage : 1.80;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_027C_1v80";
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
            value : 0.00745502;
        }
        leakage_power () {
            when : "A";
            value : 0.00729374;
        }
        cell_leakage_power : 0.00737438;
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
            capacitance : 0.001938;
            rise_capacitance : 0.001938;
            fall_capacitance : 0.001938;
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
                    values("0.054823, 0.128223, 0.393914", \
                           "0.091624, 0.162587, 0.427648", \
                           "0.202065, 0.304550, 0.568626");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.049925, 0.149463, 0.522757", \
                           "0.053687, 0.149467, 0.522757", \
                           "0.103046, 0.181104, 0.522755");
                }
                cell_fall ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.012650, 0.022600, 0.056946", \
                           "0.015323, 0.038057, 0.083371", \
                           "-0.013130, 0.035200, 0.129952");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.008814, 0.018767, 0.063432", \
                           "0.021604, 0.036097, 0.070837", \
                           "0.053265, 0.080801, 0.139149");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.004654, 0.005000, 0.005340", \
                           "0.004503, 0.004622, 0.004901", \
                           "0.004842, 0.004750, 0.004630");
                }
                fall_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("-0.000358, -0.000259, -0.000222", \
                           "-0.000549, -0.000380, -0.000269", \
                           "-0.000261, -0.000317, -0.000262");
                }
            }
        }
    }
}
