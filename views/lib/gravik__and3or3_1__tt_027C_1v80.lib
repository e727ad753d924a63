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
            value : 0.603866;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&!Ct";
            value : 3.11478;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&!Ct";
            value : 3.11786;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&!Ct";
            value : 1568.7;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&!Ct";
            value : 3.11778;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&!Ct";
            value : 1568.66;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&!Ct";
            value : 1570.21;
        }
        leakage_power () {
            when : "!Dis&A&B&C&!Ct";
            value : 8877.63;
        }
        leakage_power () {
            when : "!Dis&!A&!B&!C&Ct";
            value : 1575.09;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&Ct";
            value : 8868.64;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&Ct";
            value : 8865.8;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&Ct";
            value : 428.825;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&Ct";
            value : 8865.87;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&Ct";
            value : 428.833;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&Ct";
            value : 428.515;
        }
        leakage_power () {
            when : "!Dis&A&B&C&Ct";
            value : 4.27129;
        }
        cell_leakage_power : 2533.04;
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
            capacitance : 0.002604;
            rise_capacitance : 0.002368;
            fall_capacitance : 0.002604;
            max_transition : 0.4000;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002640;
            rise_capacitance : 0.002360;
            fall_capacitance : 0.002640;
            max_transition : 0.4000;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002630;
            rise_capacitance : 0.002350;
            fall_capacitance : 0.002630;
            max_transition : 0.4000;
        }
        pin ("Ct") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.006479;
            rise_capacitance : 0.005264;
            fall_capacitance : 0.006479;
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
                    values("0.175819, 0.219479, 0.321556", \
                           "0.205243, 0.248899, 0.350912", \
                           "0.340709, 0.384960, 0.487170");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059247, 0.094829, 0.192747", \
                           "0.059240, 0.094831, 0.192785", \
                           "0.064643, 0.098874, 0.195016");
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
                    values("0.176049, 0.219752, 0.321934", \
                           "0.205491, 0.249191, 0.351309", \
                           "0.341082, 0.385358, 0.487662");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059313, 0.094943, 0.192910", \
                           "0.059309, 0.094945, 0.192947", \
                           "0.064657, 0.098934, 0.195162");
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
                    values("0.175750, 0.219396, 0.321440", \
                           "0.205173, 0.248815, 0.350795", \
                           "0.340618, 0.384861, 0.487040");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059225, 0.094792, 0.192696", \
                           "0.059217, 0.094794, 0.192733", \
                           "0.064632, 0.098850, 0.194968");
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
                    values("0.176053, 0.219755, 0.321938", \
                           "0.205500, 0.249199, 0.351317", \
                           "0.341109, 0.385384, 0.487687");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059313, 0.094943, 0.192910", \
                           "0.059309, 0.094945, 0.192947", \
                           "0.064653, 0.098930, 0.195160");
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
                    values("0.175752, 0.219398, 0.321443", \
                           "0.205175, 0.248817, 0.350798", \
                           "0.340621, 0.384863, 0.487044");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059226, 0.094793, 0.192697", \
                           "0.059218, 0.094795, 0.192735", \
                           "0.064633, 0.098850, 0.194969");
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
                    values("0.176053, 0.219755, 0.321937", \
                           "0.205500, 0.249199, 0.351317", \
                           "0.341108, 0.385383, 0.487687");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059313, 0.094943, 0.192910", \
                           "0.059309, 0.094945, 0.192947", \
                           "0.064653, 0.098930, 0.195160");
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
                    values("0.184726, 0.228384, 0.330473", \
                           "0.229226, 0.272884, 0.374952", \
                           "0.415021, 0.458615, 0.560457");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.059238, 0.094832, 0.192738", \
                           "0.059240, 0.094828, 0.192751", \
                           "0.059254, 0.094896, 0.192930");
                }
            }
            timing () {
                related_pin : "Dis";
                timing_sense : negative_unate;
                timing_type : combinational_fall;
                cell_fall ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.207671, 0.229740, 0.283088", \
                           "0.238946, 0.261017, 0.314364", \
                           "0.334502, 0.356720, 0.410236");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.026322, 0.042257, 0.092463", \
                           "0.026324, 0.042258, 0.092464", \
                           "0.026792, 0.042691, 0.092713");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "Ct&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006687, 0.006504, 0.006553", \
                           "0.006723, 0.006539, 0.006564", \
                           "0.008488, 0.008121, 0.007787");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!Ct&B&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006687, 0.006503, 0.006551", \
                           "0.006723, 0.006537, 0.006561", \
                           "0.008483, 0.008115, 0.007782");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "Ct&!A&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006705, 0.006522, 0.006572", \
                           "0.006742, 0.006558, 0.006583", \
                           "0.008507, 0.008140, 0.007807");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!Ct&A&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006705, 0.006521, 0.006569", \
                           "0.006740, 0.006555, 0.006579", \
                           "0.008500, 0.008133, 0.007799");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "Ct&!A&!B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006624, 0.006441, 0.006491", \
                           "0.006660, 0.006476, 0.006502", \
                           "0.008426, 0.008059, 0.007725");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!Ct&A&B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006624, 0.006440, 0.006488", \
                           "0.006659, 0.006474, 0.006498", \
                           "0.008419, 0.008052, 0.007718");
                }
            }
            internal_power () {
                related_pin : "Ct";
                when : "A&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.005736, 0.005553, 0.005607", \
                           "0.005305, 0.005122, 0.005168", \
                           "0.004730, 0.004529, 0.004485");
                }
            }
            internal_power () {
                related_pin : "Dis";
                fall_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.012462, 0.012689, 0.013098", \
                           "0.012459, 0.012684, 0.013093", \
                           "0.012491, 0.012688, 0.013085");
                }
            }
        }
    }
}
