/* gravik__and3or3_1__ss_125C_1v60: written by gravik/liberty.tcl (::gravik::liberty::generate).
   ngspice transient of gravik__and3or3_1.spice (extracted, RC style hrhc),
   SKY130 ss models, 125 C, VDD 1.60 V.
   Rise arcs A,B,C,Ct -> F: Dis falls, the `when` inputs rise, then the
   related pin rises. Dis -> F: worst state, every input high (A B C Ct).
   Internal energy: supply energy minus static power of the states before/after
   minus C_load*VDD^2 for an output rise. Pin capacitance: input charge / VDD,
   maximum over the simulated edges. cell_leakage_power: mean of the states. */
library ("gravik__and3or3_1__ss_125C_1v60") {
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
    cell ("gravik__and3or3_1") {
        area : 36.7632;
        leakage_power () {
            when : "Dis&!A&!B&!C&!Ct";
            value : 8.69333;
        }
        leakage_power () {
            when : "!Dis&!A&!B&!C&!Ct";
            value : 8.66109;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&!Ct";
            value : 14.585;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&!Ct";
            value : 14.8635;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&!Ct";
            value : 536.742;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&!Ct";
            value : 14.5879;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&!Ct";
            value : 516.187;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&!Ct";
            value : 536.965;
        }
        leakage_power () {
            when : "!Dis&A&B&C&!Ct";
            value : 3044.72;
        }
        leakage_power () {
            when : "!Dis&!A&!B&!C&Ct";
            value : 559.486;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&Ct";
            value : 2985.54;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&Ct";
            value : 2929.14;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&Ct";
            value : 186.884;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&Ct";
            value : 2984.94;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&Ct";
            value : 192.943;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&Ct";
            value : 186.82;
        }
        leakage_power () {
            when : "!Dis&A&B&C&Ct";
            value : 4.16069;
        }
        cell_leakage_power : 866.23;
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
            capacitance : 0.003297;
            rise_capacitance : 0.002981;
            fall_capacitance : 0.003297;
            max_transition : 0.4000;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003357;
            rise_capacitance : 0.002988;
            fall_capacitance : 0.003357;
            max_transition : 0.4000;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003325;
            rise_capacitance : 0.002963;
            fall_capacitance : 0.003325;
            max_transition : 0.4000;
        }
        pin ("Ct") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.008131;
            rise_capacitance : 0.006563;
            fall_capacitance : 0.008131;
            max_transition : 0.4000;
        }
        pin ("Dis") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001059;
            rise_capacitance : 0.001059;
            fall_capacitance : 0.000989;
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
                    values("0.494253, 0.582359, 0.791685", \
                           "0.524631, 0.612738, 0.822061", \
                           "0.660843, 0.748950, 0.958226");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.146710, 0.218182, 0.388337", \
                           "0.146711, 0.218184, 0.388338", \
                           "0.146714, 0.218185, 0.388384");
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
                    values("0.511117, 0.600905, 0.815381", \
                           "0.541636, 0.631425, 0.845899", \
                           "0.678777, 0.768568, 0.983004");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.151268, 0.224320, 0.399183", \
                           "0.151270, 0.224316, 0.399184", \
                           "0.151270, 0.224320, 0.399221");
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
                    values("0.479290, 0.565835, 0.770433", \
                           "0.509752, 0.596298, 0.800893", \
                           "0.645881, 0.732427, 0.936967");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.142608, 0.212607, 0.378513", \
                           "0.142606, 0.212609, 0.378514", \
                           "0.142602, 0.212611, 0.378568");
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
                    values("0.511445, 0.601233, 0.815709", \
                           "0.542186, 0.631975, 0.846449", \
                           "0.680127, 0.769918, 0.984355");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.151267, 0.224319, 0.399183", \
                           "0.151267, 0.224320, 0.399185", \
                           "0.151267, 0.224320, 0.399221");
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
                    values("0.494091, 0.582180, 0.791455", \
                           "0.524470, 0.612560, 0.821832", \
                           "0.660681, 0.748771, 0.957996");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.146665, 0.218123, 0.388231", \
                           "0.146667, 0.218123, 0.388233", \
                           "0.146669, 0.218124, 0.388277");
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
                    values("0.511120, 0.600909, 0.815385", \
                           "0.541641, 0.631431, 0.845905", \
                           "0.678792, 0.768583, 0.983018");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.151268, 0.224320, 0.399183", \
                           "0.151270, 0.224316, 0.399184", \
                           "0.151270, 0.224320, 0.399221");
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
                    values("0.511558, 0.599664, 0.808995", \
                           "0.554317, 0.642421, 0.851746", \
                           "0.736121, 0.824229, 1.033546");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.146710, 0.218183, 0.388332", \
                           "0.146712, 0.218182, 0.388335", \
                           "0.146710, 0.218183, 0.388346");
                }
            }
            timing () {
                related_pin : "Dis";
                timing_sense : negative_unate;
                timing_type : combinational_fall;
                cell_fall ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.401869, 0.436325, 0.520705", \
                           "0.437272, 0.471729, 0.556109", \
                           "0.568643, 0.603109, 0.687496");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.044463, 0.069567, 0.148992", \
                           "0.044463, 0.069567, 0.148992", \
                           "0.044503, 0.069624, 0.149023");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "Ct&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006894, 0.006153, 0.005515", \
                           "0.006824, 0.006083, 0.005444", \
                           "0.006910, 0.006168, 0.005513");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!Ct&B&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.007003, 0.006213, 0.005519", \
                           "0.006929, 0.006139, 0.005444", \
                           "0.006992, 0.006200, 0.005484");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "Ct&!A&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006817, 0.006120, 0.005531", \
                           "0.006749, 0.006052, 0.005462", \
                           "0.006848, 0.006150, 0.005547");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!Ct&A&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.007021, 0.006231, 0.005537", \
                           "0.006945, 0.006155, 0.005460", \
                           "0.007003, 0.006211, 0.005494");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "Ct&!A&!B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006839, 0.006099, 0.005461", \
                           "0.006769, 0.006029, 0.005390", \
                           "0.006855, 0.006113, 0.005459");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!Ct&A&B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006949, 0.006159, 0.005465", \
                           "0.006875, 0.006085, 0.005390", \
                           "0.006938, 0.006146, 0.005430");
                }
            }
            internal_power () {
                related_pin : "Ct";
                when : "A&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.005905, 0.005164, 0.004526", \
                           "0.005680, 0.004939, 0.004300", \
                           "0.005249, 0.004507, 0.003853");
                }
            }
            internal_power () {
                related_pin : "Dis";
                fall_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.010817, 0.010911, 0.011222", \
                           "0.010817, 0.010911, 0.011222", \
                           "0.010803, 0.010895, 0.011202");
                }
            }
        }
    }
}
