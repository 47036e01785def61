library (zh33__tt_n40C_3v30) {
    comment : "zh33 at tt_n40C_3v30, characterised with ngspice from build/extracted";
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
    operating_conditions (tt_n40C_3v30) {
        process : 1;
        voltage : 3.3;
        temperature : -40;
    }
    default_operating_conditions : tt_n40C_3v30;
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
        cell_leakage_power : 0.0109233;
        leakage_power () {
            when : "!A";
            value : 0.0109564;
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
            capacitance : 0.004338;
            rise_capacitance : 0.004348;
            fall_capacitance : 0.004327;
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
                    values ("0.032127, 0.043521, 0.072026, 0.133300, 0.267225, 0.567577, 1.235490", \
                        "0.050505, 0.063988, 0.091644, 0.152941, 0.287625, 0.588433, 1.255060", \
                        "0.081358, 0.101828, 0.145102, 0.215327, 0.348268, 0.648848, 1.316220", \
                        "0.130596, 0.159376, 0.217754, 0.317600, 0.479736, 0.777219, 1.442550", \
                        "0.210371, 0.250688, 0.331297, 0.462593, 0.682016, 1.042350, 1.701390", \
                        "0.356957, 0.412856, 0.525637, 0.707145, 0.996215, 1.483450, 2.271730", \
                        "0.637846, 0.713881, 0.870017, 1.123370, 1.522940, 2.163670, 3.230570");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.022339, 0.036445, 0.073955, 0.158486, 0.346246, 0.768659, 1.707460", \
                        "0.034390, 0.043704, 0.075337, 0.158451, 0.346245, 0.768680, 1.707430", \
                        "0.055482, 0.073232, 0.110049, 0.175422, 0.346994, 0.768617, 1.707470", \
                        "0.091352, 0.113186, 0.161352, 0.246794, 0.394831, 0.773658, 1.707470", \
                        "0.150397, 0.181363, 0.242651, 0.349004, 0.536585, 0.871538, 1.717210", \
                        "0.257302, 0.300606, 0.387277, 0.525374, 0.759395, 1.174800, 1.920350", \
                        "0.461221, 0.519141, 0.640178, 0.836783, 1.139620, 1.659270, 2.568210");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.030223, 0.040222, 0.065078, 0.118663, 0.236012, 0.499537, 1.085300", \
                        "0.039624, 0.053060, 0.079696, 0.133696, 0.251736, 0.515515, 1.100530", \
                        "0.044202, 0.064834, 0.107713, 0.178712, 0.298217, 0.561911, 1.147220", \
                        "0.037108, 0.066375, 0.126094, 0.225720, 0.389118, 0.660538, 1.244330", \
                        "0.005205, 0.045572, 0.127372, 0.261635, 0.481025, 0.844513, 1.443500", \
                        "-0.085791, -0.030569, 0.081838, 0.265729, 0.561410, 1.048640, 1.844670", \
                        "-0.310532, -0.236044, -0.082247, 0.170517, 0.575028, 1.230360, 2.296850");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.017455, 0.028642, 0.058509, 0.125739, 0.275205, 0.611470, 1.358770", \
                        "0.028852, 0.038111, 0.061632, 0.125743, 0.275187, 0.611459, 1.358700", \
                        "0.053206, 0.068254, 0.099931, 0.152329, 0.280185, 0.611378, 1.358680", \
                        "0.092141, 0.113576, 0.156438, 0.230147, 0.350617, 0.629938, 1.358840", \
                        "0.154712, 0.185924, 0.246451, 0.342628, 0.505092, 0.774637, 1.397570", \
                        "0.266541, 0.312346, 0.400324, 0.536799, 0.748092, 1.109270, 1.702690", \
                        "0.477553, 0.540719, 0.667544, 0.866709, 1.165740, 1.634260, 2.426500");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.037357, 0.0384734, 0.0400125, 0.040919, 0.0413754, 0.0407648, 0.04057", \
                        "0.0377734, 0.0378978, 0.0385116, 0.0396062, 0.0405734, 0.0409628, 0.0415402", \
                        "0.0445193, 0.0436263, 0.0423413, 0.0412754, 0.0409925, 0.0412136, 0.0410122", \
                        "0.0611975, 0.0592699, 0.0559244, 0.0518657, 0.0477806, 0.044804, 0.0430978", \
                        "0.0967223, 0.0937813, 0.0879981, 0.0799827, 0.0703328, 0.0603074, 0.0522915", \
                        "0.174695, 0.170743, 0.162381, 0.149034, 0.13098, 0.109101, 0.0864927", \
                        "0.342787, 0.337817, 0.326878, 0.307873, 0.278266, 0.238144, 0.19035");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("-0.0110512, -0.00979095, -0.00850745, -0.00781614, -0.00722263, -0.00684882, -0.006532", \
                        "-0.0117939, -0.0113537, -0.0102568, -0.00897072, -0.0079682, -0.00747071, -0.00711874", \
                        "-0.00618455, -0.00701272, -0.00793775, -0.00827621, -0.00798408, -0.00752285, -0.007143", \
                        "0.00997867, 0.00782004, 0.00418627, 0.000333353, -0.0027916, -0.00476479, -0.00579645", \
                        "0.0451552, 0.0417931, 0.0351908, 0.0261685, 0.0165109, 0.0078761, 0.00155726", \
                        "0.122852, 0.118301, 0.108673, 0.0933047, 0.0727318, 0.0504132, 0.0301884", \
                        "0.290767, 0.285006, 0.272302, 0.250377, 0.216153, 0.170274, 0.121334");
                }
            }
        }
    }
}
