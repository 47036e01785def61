library (zh33__ss_n40C_3v30) {
    comment : "zh33 at ss_n40C_3v30, characterised with ngspice from build/extracted";
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);

    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : -40;
    operating_conditions (ss_n40C_3v30) {
        process : 1;
        voltage : 3.3;
        temperature : -40;
    }
    default_operating_conditions : ss_n40C_3v30;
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
        cell_leakage_power : 0.0108978;
        leakage_power () {
            when : "!A";
            value : 0.0109055;
        }
        leakage_power () {
            when : "A";
            value : 0.0108902;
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
            capacitance : 0.004247;
            rise_capacitance : 0.004258;
            fall_capacitance : 0.004236;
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
                    values ("0.035211, 0.047701, 0.078854, 0.145939, 0.292804, 0.622365, 1.355260", \
                        "0.054860, 0.068682, 0.098931, 0.166366, 0.314174, 0.644256, 1.375730", \
                        "0.086796, 0.109420, 0.155986, 0.229893, 0.376606, 0.706941, 1.439570", \
                        "0.136377, 0.167385, 0.231458, 0.340358, 0.511253, 0.838801, 1.570370", \
                        "0.215730, 0.258925, 0.346019, 0.489923, 0.729740, 1.110110, 1.836310", \
                        "0.358473, 0.419041, 0.540538, 0.736899, 1.053880, 1.586220, 2.419040", \
                        "0.626890, 0.710106, 0.879449, 1.153720, 1.585920, 2.289290, 3.453200");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.024794, 0.040175, 0.081204, 0.173483, 0.378649, 0.840167, 1.865740", \
                        "0.035037, 0.045804, 0.081683, 0.173503, 0.378624, 0.840174, 1.865900", \
                        "0.058891, 0.077908, 0.115490, 0.186837, 0.378630, 0.840113, 1.865930", \
                        "0.093173, 0.117372, 0.170693, 0.260013, 0.419066, 0.841696, 1.865840", \
                        "0.150826, 0.183260, 0.249638, 0.368296, 0.565453, 0.926228, 1.869060", \
                        "0.252930, 0.298976, 0.391018, 0.539837, 0.800239, 1.237740, 2.043560", \
                        "0.440444, 0.505190, 0.635723, 0.842520, 1.170580, 1.748580, 2.703430");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.033419, 0.044471, 0.071916, 0.131169, 0.261085, 0.553035, 1.201900", \
                        "0.044818, 0.058915, 0.087283, 0.147209, 0.277995, 0.570124, 1.218110", \
                        "0.052937, 0.075142, 0.121326, 0.196105, 0.327096, 0.619597, 1.268220", \
                        "0.051055, 0.082530, 0.146906, 0.254934, 0.428084, 0.723528, 1.371360", \
                        "0.027787, 0.071262, 0.159481, 0.304599, 0.542877, 0.928297, 1.581180", \
                        "-0.048125, 0.011855, 0.133800, 0.332746, 0.652604, 1.181900, 2.025700", \
                        "-0.244186, -0.162537, 0.005366, 0.279704, 0.717766, 1.427040, 2.585290");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.019614, 0.031978, 0.064954, 0.139324, 0.304521, 0.676295, 1.502550", \
                        "0.030373, 0.039531, 0.066845, 0.139338, 0.304579, 0.676377, 1.502500", \
                        "0.054936, 0.071329, 0.104739, 0.160942, 0.306951, 0.676387, 1.502520", \
                        "0.092955, 0.115598, 0.162123, 0.241238, 0.368520, 0.687148, 1.502470", \
                        "0.153388, 0.185952, 0.249849, 0.354331, 0.529365, 0.815204, 1.525480", \
                        "0.259714, 0.307096, 0.399198, 0.543289, 0.773363, 1.162550, 1.794880", \
                        "0.454403, 0.520713, 0.654599, 0.863742, 1.180400, 1.691120, 2.542610");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.0372883, 0.0383806, 0.0398132, 0.0406154, 0.0409497, 0.0401939, 0.0399661", \
                        "0.0369653, 0.0372603, 0.0380929, 0.0392954, 0.0402401, 0.0405635, 0.0410716", \
                        "0.0414193, 0.0408117, 0.0400399, 0.039629, 0.0399365, 0.0405008, 0.0404875", \
                        "0.0530857, 0.0515971, 0.049105, 0.0462442, 0.0436688, 0.042164, 0.0415171", \
                        "0.0785413, 0.0760676, 0.0714436, 0.06533, 0.0582878, 0.051536, 0.046698", \
                        "0.134995, 0.131508, 0.124363, 0.113566, 0.0996664, 0.0834964, 0.0679071", \
                        "0.257254, 0.252738, 0.24301, 0.226644, 0.202643, 0.171672, 0.136214");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("-0.0102353, -0.0090202, -0.00781762, -0.00720043, -0.00668516, -0.00631498, -0.00603152", \
                        "-0.0116061, -0.0110197, -0.00975584, -0.00839596, -0.00741258, -0.00693723, -0.00661232", \
                        "-0.00824095, -0.00869787, -0.00904279, -0.00876441, -0.00801206, -0.00725869, -0.00675248", \
                        "0.00292032, 0.00129487, -0.00124225, -0.00369783, -0.00535218, -0.00606925, -0.00626363", \
                        "0.028048, 0.0252813, 0.0200759, 0.0134895, 0.00686971, 0.00142327, -0.00216697", \
                        "0.0842278, 0.0803054, 0.072229, 0.0599388, 0.0446789, 0.0289815, 0.0155451", \
                        "0.206277, 0.201177, 0.190107, 0.1716, 0.144107, 0.109916, 0.0751426");
                }
            }
        }
    }
}
