/* gravik__and3or3_1__tt_027C_1v80: written by gravik/liberty.tcl (::gravik::liberty::generate).
   ngspice transient of gravik__and3or3_1.spice (extracted, RC style nom),
   SKY130 tt models, 27 C, VDD 1.80 V.
   Rise arcs A,B,C,Ct -> F: Dis falls, the `when` inputs rise, then the
   related pin rises. Dis -> F: worst state, every input high (A B C Ct).
   Internal energy: supply energy minus static power of the states before/after
   minus C_load*VDD^2 for an output rise. Pin capacitance: input charge / VDD,
   maximum over the simulated edges. cell_leakage_power: mean of the states. */
library ("gravik__and3or3_1__tt_027C_1v80") {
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
    cell ("gravik__and3or3_1") {
        area : 36.7632;
        leakage_power () {
            when : "Dis&!A&!B&!C&!Ct";
            value : 0.606178;
        }
        leakage_power () {
            when : "!Dis&!A&!B&!C&!Ct";
            value : 0.603867;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&!Ct";
            value : 3.1233;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&!Ct";
            value : 3.11416;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&!Ct";
            value : 1570.53;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&!Ct";
            value : 3.12622;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&!Ct";
            value : 1576.59;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&!Ct";
            value : 1571.99;
        }
        leakage_power () {
            when : "!Dis&A&B&C&!Ct";
            value : 8861.58;
        }
        leakage_power () {
            when : "!Dis&!A&!B&!C&Ct";
            value : 1572.93;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&Ct";
            value : 8859.86;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&Ct";
            value : 8868.31;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&Ct";
            value : 428.311;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&Ct";
            value : 8857.17;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&Ct";
            value : 427.066;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&Ct";
            value : 428.01;
        }
        leakage_power () {
            when : "!Dis&A&B&C&Ct";
            value : 4.25442;
        }
        cell_leakage_power : 2531.6;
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
            capacitance : 0.002606;
            rise_capacitance : 0.002369;
            fall_capacitance : 0.002606;
            max_transition : 0.4000;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002641;
            rise_capacitance : 0.002361;
            fall_capacitance : 0.002641;
            max_transition : 0.4000;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002632;
            rise_capacitance : 0.002352;
            fall_capacitance : 0.002632;
            max_transition : 0.4000;
        }
        pin ("Ct") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.006482;
            rise_capacitance : 0.005266;
            fall_capacitance : 0.006482;
            max_transition : 0.4000;
        }
        pin ("Dis") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.000983;
            rise_capacitance : 0.000983;
            fall_capacitance : 0.000920;
            max_transition : 0.4000;
        }
        pin ("F") {
            direction : output;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "!Dis&((Ct&(A|B|C))|(!Ct&A&B&C))";
            max_capacitance : 0.0200;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "Ct&!B&!C";
                sdf_cond : "Ct==1'b1&&B==1'b0&&C==1'b0";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.175585, 0.219222, 0.321208", \
                           "0.205013, 0.248647, 0.350569", \
                           "0.340451, 0.384692, 0.486818");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059124, 0.094678, 0.192545", \
                           "0.059118, 0.094678, 0.192583", \
                           "0.064544, 0.098745, 0.194820");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "!Ct&B&C";
                sdf_cond : "Ct==1'b0&&B==1'b1&&C==1'b1";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.175628, 0.219274, 0.321280", \
                           "0.205061, 0.248703, 0.350645", \
                           "0.340522, 0.384768, 0.486911");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059137, 0.094699, 0.192576", \
                           "0.059130, 0.094698, 0.192614", \
                           "0.064544, 0.098758, 0.194848");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "Ct&!A&!C";
                sdf_cond : "Ct==1'b1&&A==1'b0&&C==1'b0";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.175790, 0.219469, 0.321553", \
                           "0.205222, 0.248897, 0.350918", \
                           "0.340719, 0.384988, 0.487204");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059189, 0.094783, 0.192699", \
                           "0.059182, 0.094785, 0.192736", \
                           "0.064569, 0.098817, 0.194962");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "!Ct&A&C";
                sdf_cond : "Ct==1'b0&&A==1'b1&&C==1'b1";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.175618, 0.219264, 0.321270", \
                           "0.205036, 0.248679, 0.350621", \
                           "0.340440, 0.384691, 0.486836");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059137, 0.094699, 0.192576", \
                           "0.059131, 0.094698, 0.192614", \
                           "0.064560, 0.098769, 0.194853");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "Ct&!A&!B";
                sdf_cond : "Ct==1'b1&&A==1'b0&&B==1'b0";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.175519, 0.219144, 0.321098", \
                           "0.204947, 0.248568, 0.350458", \
                           "0.340365, 0.384598, 0.486694");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059102, 0.094646, 0.192496", \
                           "0.059097, 0.094646, 0.192534", \
                           "0.064538, 0.098722, 0.194775");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "!Ct&A&B";
                sdf_cond : "Ct==1'b0&&A==1'b1&&B==1'b1";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.175632, 0.219278, 0.321283", \
                           "0.205069, 0.248711, 0.350653", \
                           "0.340548, 0.384793, 0.486935");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059137, 0.094698, 0.192576", \
                           "0.059130, 0.094698, 0.192614", \
                           "0.064539, 0.098754, 0.194847");
                }
            }
            timing () {
                related_pin : "Ct";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                when : "A&!B&!C";
                sdf_cond : "A==1'b1&&B==1'b0&&C==1'b0";
                cell_rise ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.184479, 0.228115, 0.330114", \
                           "0.228976, 0.272612, 0.374589", \
                           "0.414749, 0.458320, 0.560071");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059116, 0.094680, 0.192539", \
                           "0.059118, 0.094676, 0.192549", \
                           "0.059131, 0.094752, 0.192728");
                }
            }
            timing () {
                related_pin : "Dis";
                timing_sense : negative_unate;
                timing_type : combinational_fall;
                cell_fall ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.207709, 0.229786, 0.283134", \
                           "0.238984, 0.261064, 0.314411", \
                           "0.334587, 0.356813, 0.410330");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.026295, 0.042233, 0.092436", \
                           "0.026296, 0.042235, 0.092438", \
                           "0.026763, 0.042668, 0.092687");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "Ct&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006679, 0.006496, 0.006546", \
                           "0.006715, 0.006531, 0.006557", \
                           "0.008482, 0.008115, 0.007781");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!Ct&B&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006679, 0.006496, 0.006545", \
                           "0.006715, 0.006531, 0.006556", \
                           "0.008481, 0.008114, 0.007780");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "Ct&!A&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006696, 0.006513, 0.006561", \
                           "0.006733, 0.006548, 0.006572", \
                           "0.008496, 0.008129, 0.007795");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!Ct&A&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006696, 0.006513, 0.006563", \
                           "0.006733, 0.006549, 0.006574", \
                           "0.008500, 0.008133, 0.007799");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "Ct&!A&!B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006616, 0.006434, 0.006483", \
                           "0.006652, 0.006469, 0.006495", \
                           "0.008420, 0.008053, 0.007719");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!Ct&A&B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006616, 0.006433, 0.006483", \
                           "0.006652, 0.006468, 0.006493", \
                           "0.008417, 0.008050, 0.007716");
                }
            }
            internal_power () {
                related_pin : "Ct";
                when : "A&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.005727, 0.005544, 0.005599", \
                           "0.005297, 0.005114, 0.005160", \
                           "0.004724, 0.004524, 0.004480");
                }
            }
            internal_power () {
                related_pin : "Dis";
                fall_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.012457, 0.012683, 0.013092", \
                           "0.012454, 0.012679, 0.013087", \
                           "0.012486, 0.012683, 0.013080");
                }
            }
        }
    }
}
