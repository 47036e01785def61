library (zh33__tt_025C_3v30) {
    comment : "zh33 at tt_025C_3v30, characterised with ngspice from build/extracted";
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);

    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : 25;
    operating_conditions (tt_025C_3v30) {
        process : 1;
        voltage : 3.3;
        temperature : 25;
    }
    default_operating_conditions : tt_025C_3v30;
    voltage_map (VPWR, 3.3);
    voltage_map (VGND, 0);
    voltage_map (VPB, 3.3);
    voltage_map (VNB, 0);

    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1.0;
    default_max_transition : 6.0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;

    lu_table_template (delay_7x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
    }
    power_lut_template (energy_7x7) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
    }
    power_lut_template (energy_7) {
        variable_1 : input_transition_time;
        index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
    }

    cell (zh33_inv_1) {
        area : 5.8608;
        cell_leakage_power : 0.0168137;
        leakage_power () {
            when : "!A";
            value : 0.0227168;
        }
        leakage_power () {
            when : "A";
            value : 0.0109106;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin (VPB) {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin (VNB) {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004376;
            rise_capacitance : 0.004385;
            fall_capacitance : 0.004368;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.18;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.035265, 0.048020, 0.079754, 0.147967, 0.297289, 0.632192, 1.376980", \
                        "0.053331, 0.067667, 0.098201, 0.166562, 0.316646, 0.652059, 1.395620", \
                        "0.083204, 0.104951, 0.150905, 0.226176, 0.374426, 0.709442, 1.453600", \
                        "0.129400, 0.160043, 0.222281, 0.328122, 0.501420, 0.832187, 1.573860", \
                        "0.202321, 0.244822, 0.330664, 0.470677, 0.703275, 1.088320, 1.821620", \
                        "0.333271, 0.392078, 0.511027, 0.704304, 1.012640, 1.529000, 2.371690", \
                        "0.580679, 0.659659, 0.823123, 1.091040, 1.516100, 2.199670, 3.330330");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.025828, 0.041870, 0.084654, 0.180870, 0.394663, 0.875730, 1.944870", \
                        "0.037165, 0.048332, 0.085359, 0.180849, 0.394709, 0.875833, 1.944890", \
                        "0.061692, 0.080678, 0.120633, 0.196109, 0.394817, 0.875812, 1.944810", \
                        "0.102581, 0.126316, 0.177509, 0.269844, 0.439364, 0.878621, 1.944900", \
                        "0.170825, 0.204115, 0.270682, 0.383862, 0.585964, 0.970716, 1.950240", \
                        "0.294884, 0.342604, 0.436423, 0.586165, 0.834415, 1.282330, 2.141140", \
                        "0.535675, 0.596853, 0.729366, 0.941737, 1.270350, 1.821910, 2.803510");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.033393, 0.044448, 0.071934, 0.131243, 0.261326, 0.553346, 1.202370", \
                        "0.043863, 0.057925, 0.086283, 0.146042, 0.276765, 0.569052, 1.217480", \
                        "0.050924, 0.072680, 0.117695, 0.192164, 0.322761, 0.614814, 1.263290", \
                        "0.047900, 0.078823, 0.141826, 0.246456, 0.417946, 0.712680, 1.359290", \
                        "0.023575, 0.065864, 0.152123, 0.293919, 0.524320, 0.905732, 1.557090", \
                        "-0.052070, 0.005552, 0.123513, 0.317482, 0.629606, 1.141180, 1.976540", \
                        "-0.243714, -0.166783, -0.006134, 0.258887, 0.684920, 1.376790, 2.496220");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.019980, 0.032660, 0.066620, 0.143039, 0.312887, 0.694969, 1.544370", \
                        "0.031212, 0.040741, 0.068760, 0.143017, 0.312882, 0.695052, 1.544360", \
                        "0.058172, 0.074024, 0.107632, 0.166213, 0.315967, 0.695052, 1.544390", \
                        "0.102603, 0.125478, 0.170543, 0.248285, 0.380692, 0.708288, 1.544420", \
                        "0.174976, 0.208667, 0.272846, 0.374046, 0.544866, 0.842074, 1.571910", \
                        "0.306339, 0.355298, 0.450024, 0.594552, 0.816879, 1.196760, 1.854120", \
                        "0.557270, 0.625307, 0.761763, 0.974523, 1.292190, 1.784070, 2.617370");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.0381087, 0.0392729, 0.0407556, 0.0415839, 0.0419891, 0.0416524, 0.0414015", \
                        "0.038471, 0.0386496, 0.0393521, 0.0404477, 0.0413357, 0.0416887, 0.0421341", \
                        "0.0458129, 0.0448202, 0.0434157, 0.0423069, 0.0419759, 0.0420781, 0.0418008", \
                        "0.0641216, 0.0619954, 0.0582492, 0.0537269, 0.0492986, 0.0460711, 0.0441371", \
                        "0.103071, 0.0998721, 0.0935084, 0.084502, 0.0737153, 0.0627592, 0.05408", \
                        "0.188484, 0.184245, 0.175157, 0.160455, 0.140138, 0.115651, 0.0908716", \
                        "0.372517, 0.367273, 0.355453, 0.334834, 0.302177, 0.256987, 0.20351");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("-0.0107762, -0.00961371, -0.00833827, -0.0076707, -0.00709353, -0.00677707, -0.00647631", \
                        "-0.0115137, -0.0110237, -0.00992887, -0.00870333, -0.0077767, -0.00733358, -0.00700286", \
                        "-0.0052866, -0.00618905, -0.00720642, -0.00765064, -0.00751614, -0.00722443, -0.00698135", \
                        "0.0125535, 0.0102592, 0.00630532, 0.00201971, -0.0015334, -0.00392524, -0.0052856", \
                        "0.0512298, 0.0477153, 0.0406767, 0.0308284, 0.0200656, 0.010342, 0.00308881", \
                        "0.136485, 0.131779, 0.121686, 0.105287, 0.0827981, 0.0578833, 0.0351719", \
                        "0.320444, 0.314599, 0.301486, 0.278478, 0.241911, 0.191668, 0.136989");
                }
            }
        }
    }
}
