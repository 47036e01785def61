library (zh33__tt_125C_3v30) {
    comment : "zh33 at tt_125C_3v30, characterised with ngspice from build/extracted";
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
    operating_conditions (tt_125C_3v30) {
        process : 1;
        voltage : 3.3;
        temperature : 125;
    }
    default_operating_conditions : tt_125C_3v30;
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
        cell_leakage_power : 0.665325;
        leakage_power () {
            when : "!A";
            value : 1.27948;
        }
        leakage_power () {
            when : "A";
            value : 0.0511744;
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
            capacitance : 0.004438;
            rise_capacitance : 0.004446;
            fall_capacitance : 0.004430;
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
                    values ("0.039085, 0.053549, 0.089154, 0.165824, 0.333929, 0.710990, 1.549390", \
                        "0.056309, 0.071426, 0.105870, 0.182726, 0.351455, 0.728963, 1.566460", \
                        "0.083349, 0.106718, 0.155909, 0.237881, 0.404574, 0.781377, 1.618850", \
                        "0.122149, 0.155186, 0.222468, 0.335617, 0.522979, 0.894652, 1.729040", \
                        "0.179208, 0.224818, 0.317307, 0.468652, 0.717387, 1.133910, 1.958050", \
                        "0.275753, 0.337792, 0.465010, 0.673222, 1.006660, 1.558700, 2.472190", \
                        "0.449388, 0.531582, 0.704236, 0.990498, 1.448350, 2.187470, 3.396060");
                }
                rise_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.030469, 0.049001, 0.098384, 0.209564, 0.456664, 1.012570, 2.247750", \
                        "0.041126, 0.054687, 0.098566, 0.209574, 0.456655, 1.012600, 2.247940", \
                        "0.071100, 0.091373, 0.134067, 0.223547, 0.456669, 1.012570, 2.247960", \
                        "0.120753, 0.146909, 0.201546, 0.301526, 0.498933, 1.014120, 2.247940", \
                        "0.205078, 0.241784, 0.314722, 0.435823, 0.654189, 1.102300, 2.250860", \
                        "0.362090, 0.413661, 0.517399, 0.681384, 0.946768, 1.430660, 2.432960", \
                        "0.676436, 0.739196, 0.881627, 1.114870, 1.475890, 2.064750, 3.125290");
                }
                cell_fall (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.039358, 0.052535, 0.085281, 0.156059, 0.311418, 0.660041, 1.434800", \
                        "0.051113, 0.066445, 0.098820, 0.170060, 0.326017, 0.674934, 1.449210", \
                        "0.062683, 0.086195, 0.134944, 0.215955, 0.370400, 0.718811, 1.492910", \
                        "0.067978, 0.101197, 0.169342, 0.282514, 0.468992, 0.813907, 1.585330", \
                        "0.059541, 0.104682, 0.197351, 0.350551, 0.599726, 1.014410, 1.777960", \
                        "0.017899, 0.078633, 0.204065, 0.412237, 0.749539, 1.302680, 2.211160", \
                        "-0.102168, -0.021714, 0.147195, 0.429278, 0.886735, 1.634600, 2.844520");
                }
                fall_transition (delay_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.024877, 0.040588, 0.082595, 0.177218, 0.387379, 0.860353, 1.911390", \
                        "0.035247, 0.046538, 0.083340, 0.177227, 0.387414, 0.860398, 1.911350", \
                        "0.066613, 0.084123, 0.122031, 0.195141, 0.388202, 0.860451, 1.911550", \
                        "0.120371, 0.145372, 0.194850, 0.281171, 0.442526, 0.866239, 1.911510", \
                        "0.210392, 0.247192, 0.317609, 0.427963, 0.617103, 0.980484, 1.924230", \
                        "0.378128, 0.430982, 0.534731, 0.693386, 0.935419, 1.355270, 2.163440", \
                        "0.707380, 0.776374, 0.925227, 1.158610, 1.506710, 2.042810, 2.963870");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.0391432, 0.0403991, 0.0417828, 0.0425317, 0.0428574, 0.0425706, 0.0423197", \
                        "0.0396737, 0.0399046, 0.0406511, 0.041661, 0.0423952, 0.0426925, 0.0429829", \
                        "0.048153, 0.0469877, 0.0453562, 0.0440779, 0.0435268, 0.0433555, 0.042999", \
                        "0.0693765, 0.066939, 0.0625438, 0.0572236, 0.0521027, 0.0482486, 0.0458032", \
                        "0.114345, 0.11078, 0.103522, 0.092937, 0.080227, 0.0675256, 0.0574144", \
                        "0.212784, 0.208124, 0.198012, 0.181235, 0.157345, 0.128463, 0.0997467", \
                        "0.42464, 0.418957, 0.406044, 0.383046, 0.345748, 0.292562, 0.229492");
                }
                fall_power (energy_7x7) {
                    index_1 ("0.02, 0.08, 0.25, 0.6, 1.3, 2.8, 6");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("-0.0106476, -0.00950976, -0.00827952, -0.00759537, -0.00705266, -0.00679456, -0.006542", \
                        "-0.0112202, -0.0107451, -0.0096712, -0.00852594, -0.00768511, -0.00726956, -0.00697367", \
                        "-0.00388219, -0.0049169, -0.00615071, -0.00685223, -0.00700308, -0.00693555, -0.00688036", \
                        "0.0168779, 0.0143488, 0.00984867, 0.00479633, 0.000411479, -0.0027517, -0.00470568", \
                        "0.0616586, 0.0578371, 0.0500739, 0.0388605, 0.0261903, 0.0144527, 0.00548416", \
                        "0.160013, 0.155023, 0.144114, 0.125997, 0.100364, 0.0710332, 0.0438177", \
                        "0.371843, 0.365784, 0.351927, 0.327054, 0.286619, 0.229247, 0.164831");
                }
            }
        }
    }
}
