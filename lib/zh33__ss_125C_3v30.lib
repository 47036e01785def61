library (zh33__ss_125C_3v30) {
    comment : "zh33 at ss_125C_3v30, characterised with ngspice from build/extracted";
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);

    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : 125;
    operating_conditions (ss_125C_3v30) {
        process : 1;
        voltage : 3.3;
        temperature : 125;
    }
    default_operating_conditions : ss_125C_3v30;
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
        cell_leakage_power : 0.276469;
        leakage_power () {
            when : "!A";
            value : 0.528119;
        }
        leakage_power () {
            when : "A";
            value : 0.0248183;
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
            capacitance : 0.004348;
            rise_capacitance : 0.004356;
            fall_capacitance : 0.004339;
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
                    values ("0.042852, 0.058946, 0.097908, 0.182038, 0.366742, 0.781279, 1.703080", \
                        "0.061406, 0.076806, 0.115042, 0.199681, 0.385185, 0.800229, 1.720950", \
                        "0.089513, 0.114859, 0.167980, 0.255710, 0.439903, 0.854795, 1.775940", \
                        "0.128998, 0.164456, 0.237126, 0.360128, 0.560090, 0.971110, 1.890240", \
                        "0.185520, 0.234557, 0.334186, 0.497802, 0.768264, 1.214130, 2.125250", \
                        "0.277639, 0.344905, 0.482407, 0.707083, 1.067660, 1.668030, 2.647570", \
                        "0.436628, 0.527132, 0.715231, 1.025160, 1.519920, 2.319430, 3.633380");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.033879, 0.054146, 0.108268, 0.229996, 0.500530, 1.109150, 2.461750", \
                        "0.042629, 0.058142, 0.108277, 0.229999, 0.500528, 1.109160, 2.461850", \
                        "0.074010, 0.096217, 0.140401, 0.240451, 0.500533, 1.109150, 2.461770", \
                        "0.121743, 0.149681, 0.209778, 0.316142, 0.534804, 1.109160, 2.461790", \
                        "0.202356, 0.241571, 0.319290, 0.452107, 0.686073, 1.182270, 2.461860", \
                        "0.350614, 0.405690, 0.515826, 0.690165, 0.981502, 1.500620, 2.611560", \
                        "0.634070, 0.707501, 0.862718, 1.111230, 1.495060, 2.141270, 3.279740");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.043918, 0.058537, 0.094903, 0.173640, 0.346669, 0.735103, 1.598450", \
                        "0.057243, 0.072774, 0.109105, 0.188613, 0.362421, 0.751197, 1.613900", \
                        "0.072643, 0.097804, 0.150264, 0.236328, 0.409295, 0.798069, 1.660930", \
                        "0.083776, 0.119448, 0.192515, 0.314684, 0.512908, 0.898135, 1.759330", \
                        "0.084605, 0.133332, 0.233249, 0.398052, 0.667153, 1.108700, 1.961950", \
                        "0.059310, 0.125571, 0.261714, 0.486783, 0.849894, 1.447570, 2.415390", \
                        "-0.030059, 0.058633, 0.243014, 0.549780, 1.044990, 1.850320, 3.157890");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.028071, 0.045593, 0.092283, 0.197346, 0.430901, 0.956421, 2.124090", \
                        "0.036191, 0.049568, 0.092295, 0.197356, 0.430916, 0.956416, 2.124150", \
                        "0.068122, 0.087251, 0.127673, 0.210542, 0.430950, 0.956401, 2.124230", \
                        "0.120085, 0.146469, 0.199735, 0.293750, 0.474788, 0.957996, 2.124250", \
                        "0.205888, 0.244483, 0.318622, 0.437783, 0.644287, 1.052550, 2.127660", \
                        "0.361743, 0.418090, 0.527460, 0.694787, 0.956540, 1.415190, 2.325690", \
                        "0.659720, 0.737842, 0.896062, 1.142290, 1.509720, 2.089890, 3.095720");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.0389156, 0.0402732, 0.0415521, 0.0421924, 0.0424433, 0.0421187, 0.0418981", \
                        "0.0388509, 0.039263, 0.0402064, 0.0412925, 0.0420143, 0.0422737, 0.0425416", \
                        "0.044825, 0.0439878, 0.0429455, 0.0423655, 0.0423903, 0.0425706, 0.0423797", \
                        "0.060703, 0.0586979, 0.0552298, 0.0512798, 0.047802, 0.045471, 0.0440888", \
                        "0.0949969, 0.0918777, 0.0857363, 0.0772023, 0.0674562, 0.0583304, 0.0515461", \
                        "0.170606, 0.166402, 0.157455, 0.143127, 0.123697, 0.101312, 0.0802548", \
                        "0.333868, 0.328608, 0.31686, 0.296429, 0.264488, 0.221145, 0.172091");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("-0.00980467, -0.00871281, -0.00756462, -0.00697021, -0.00647128, -0.00622066, -0.00597227", \
                        "-0.0110492, -0.0103922, -0.00916184, -0.00795109, -0.00710361, -0.00670902, -0.006417", \
                        "-0.00619673, -0.00683651, -0.00744224, -0.00747334, -0.00711898, -0.00671809, -0.00648589", \
                        "0.00919266, 0.00715236, 0.00374252, 0.000202332, -0.00255615, -0.00430938, -0.00528534", \
                        "0.0432536, 0.0399648, 0.0334752, 0.0246478, 0.0152542, 0.00705967, 0.00119008", \
                        "0.118761, 0.114289, 0.104729, 0.0893967, 0.0689391, 0.0467596, 0.0271291", \
                        "0.281984, 0.276401, 0.263874, 0.241948, 0.207592, 0.161613, 0.112547");
                }
            }
        }
    }
}
