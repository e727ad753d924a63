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
            value : 8.66106;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&!Ct";
            value : 14.5743;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&!Ct";
            value : 14.8638;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&!Ct";
            value : 536.168;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&!Ct";
            value : 14.5773;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&!Ct";
            value : 514.827;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&!Ct";
            value : 536.4;
        }
        leakage_power () {
            when : "!Dis&A&B&C&!Ct";
            value : 3049.4;
        }
        leakage_power () {
            when : "!Dis&!A&!B&!C&Ct";
            value : 560.196;
        }
        leakage_power () {
            when : "!Dis&A&!B&!C&Ct";
            value : 2986.87;
        }
        leakage_power () {
            when : "!Dis&!A&B&!C&Ct";
            value : 2928.21;
        }
        leakage_power () {
            when : "!Dis&A&B&!C&Ct";
            value : 186.965;
        }
        leakage_power () {
            when : "!Dis&!A&!B&C&Ct";
            value : 2986.25;
        }
        leakage_power () {
            when : "!Dis&A&!B&C&Ct";
            value : 193.273;
        }
        leakage_power () {
            when : "!Dis&!A&B&C&Ct";
            value : 186.899;
        }
        leakage_power () {
            when : "!Dis&A&B&C&Ct";
            value : 4.16826;
        }
        cell_leakage_power : 866.53;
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
            capacitance : 0.003295;
            rise_capacitance : 0.002979;
            fall_capacitance : 0.003295;
            max_transition : 0.4000;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003354;
            rise_capacitance : 0.002986;
            fall_capacitance : 0.003354;
            max_transition : 0.4000;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003322;
            rise_capacitance : 0.002961;
            fall_capacitance : 0.003322;
            max_transition : 0.4000;
        }
        pin ("Ct") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.008125;
            rise_capacitance : 0.006560;
            fall_capacitance : 0.008125;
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
                    values("0.494587, 0.582675, 0.792053", \
                           "0.524958, 0.613046, 0.822422", \
                           "0.661145, 0.749234, 0.958562");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.146963, 0.218422, 0.388648", \
                           "0.146961, 0.218427, 0.388649", \
                           "0.146965, 0.218427, 0.388696");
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
                    values("0.512446, 0.602313, 0.817143", \
                           "0.542967, 0.632834, 0.847661", \
                           "0.680136, 0.770005, 0.984794");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.151801, 0.224928, 0.400141", \
                           "0.151799, 0.224927, 0.400144", \
                           "0.151800, 0.224929, 0.400180");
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
                    values("0.479029, 0.565494, 0.769957", \
                           "0.509487, 0.595954, 0.800414", \
                           "0.645588, 0.732055, 0.936460");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.142692, 0.212621, 0.378429", \
                           "0.142690, 0.212625, 0.378432", \
                           "0.142685, 0.212626, 0.378483");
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
                    values("0.512788, 0.602655, 0.817484", \
                           "0.543538, 0.633406, 0.848233", \
                           "0.681540, 0.771409, 0.986199");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.151799, 0.224928, 0.400141", \
                           "0.151802, 0.224929, 0.400144", \
                           "0.151799, 0.224929, 0.400179");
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
                    values("0.494419, 0.582489, 0.791814", \
                           "0.524791, 0.612861, 0.822184", \
                           "0.660976, 0.749048, 0.958324");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.146917, 0.218360, 0.388538", \
                           "0.146916, 0.218364, 0.388539", \
                           "0.146920, 0.218364, 0.388585");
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
                    values("0.512450, 0.602317, 0.817146", \
                           "0.542973, 0.632840, 0.847668", \
                           "0.680151, 0.770020, 0.984809");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.151801, 0.224928, 0.400141", \
                           "0.151799, 0.224927, 0.400144", \
                           "0.151800, 0.224929, 0.400180");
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
                    values("0.511909, 0.599998, 0.809380", \
                           "0.554669, 0.642755, 0.852133", \
                           "0.736480, 0.824570, 1.033939");
                }
                rise_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.146963, 0.218425, 0.388643", \
                           "0.146964, 0.218426, 0.388645", \
                           "0.146966, 0.218427, 0.388659");
                }
            }
            timing () {
                related_pin : "Dis";
                timing_sense : negative_unate;
                timing_type : combinational_fall;
                cell_fall ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.401697, 0.436135, 0.520507", \
                           "0.437100, 0.471539, 0.555911", \
                           "0.568462, 0.602910, 0.687288");
                }
                fall_transition ("delay_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.044511, 0.069610, 0.149035", \
                           "0.044512, 0.069610, 0.149036", \
                           "0.044554, 0.069670, 0.149068");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "Ct&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006903, 0.006161, 0.005522", \
                           "0.006833, 0.006091, 0.005451", \
                           "0.006918, 0.006176, 0.005520");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!Ct&B&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.007018, 0.006224, 0.005527", \
                           "0.006944, 0.006150, 0.005451", \
                           "0.007006, 0.006210, 0.005489");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "Ct&!A&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006823, 0.006127, 0.005539", \
                           "0.006755, 0.006059, 0.005470", \
                           "0.006854, 0.006158, 0.005555");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!Ct&A&C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.007037, 0.006243, 0.005546", \
                           "0.006961, 0.006167, 0.005468", \
                           "0.007017, 0.006221, 0.005499");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "Ct&!A&!B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006848, 0.006107, 0.005468", \
                           "0.006778, 0.006037, 0.005397", \
                           "0.006863, 0.006121, 0.005466");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "!Ct&A&B";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.006964, 0.006171, 0.005473", \
                           "0.006890, 0.006096, 0.005397", \
                           "0.006952, 0.006156, 0.005435");
                }
            }
            internal_power () {
                related_pin : "Ct";
                when : "A&!B&!C";
                rise_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.005915, 0.005174, 0.004535", \
                           "0.005690, 0.004948, 0.004309", \
                           "0.005259, 0.004516, 0.003861");
                }
            }
            internal_power () {
                related_pin : "Dis";
                fall_power ("energy_template_3x3") {
                    index_1("0.0200, 0.1000, 0.4000");
                    index_2("0.0010, 0.0050, 0.0200");
                    values("0.010818, 0.010913, 0.011225", \
                           "0.010818, 0.010913, 0.011224", \
                           "0.010804, 0.010897, 0.011204");
                }
            }
        }
    }
}
