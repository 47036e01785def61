library (zh33__tt_025C_3v30) {
    comment : "zh33_nand2_1 and zh33_buf_2 cut down from lib/zh33__tt_025C_3v30.lib for tests/benches/performance_liberty.sh";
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
    default_max_transition : 10.0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;

    lu_table_template (delay_8x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
        index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
    }

    cell (zh33_nand2_1) {
        area : 9.768;
        cell_leakage_power : 0.0237266;
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004412;
            rise_capacitance : 0.004413;
            fall_capacitance : 0.004412;
        }
        pin (B) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004186;
            rise_capacitance : 0.004196;
            fall_capacitance : 0.004177;
        }
        pin (Y) {
            direction : output;
            function : "!(A & B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.18;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.041832, 0.054701, 0.086498, 0.154788, 0.304351, 0.639704, 1.384410", \
                        "0.062748, 0.076906, 0.107965, 0.176672, 0.326949, 0.662801, 1.407790", \
                        "0.087739, 0.108897, 0.154028, 0.227919, 0.377299, 0.712986, 1.457990", \
                        "0.117943, 0.146285, 0.205518, 0.306424, 0.468757, 0.802322, 1.546160", \
                        "0.159238, 0.197605, 0.276960, 0.408369, 0.625173, 0.979618, 1.719140", \
                        "0.239513, 0.295735, 0.412319, 0.603659, 0.909069, 1.412410, 2.218690", \
                        "0.362791, 0.441906, 0.607601, 0.881075, 1.315560, 2.009560, 3.133010", \
                        "0.514984, 0.615484, 0.829593, 1.186970, 1.757100, 2.664310, 4.094420");
                }
                cell_fall (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.056172, 0.073454, 0.116779, 0.210527, 0.416201, 0.877505, 1.901960", \
                        "0.069010, 0.086312, 0.129378, 0.224088, 0.430916, 0.892981, 1.917850", \
                        "0.084073, 0.108896, 0.163573, 0.259953, 0.465839, 0.927882, 1.952910", \
                        "0.099425, 0.130895, 0.199111, 0.321064, 0.532354, 0.991587, 2.015250", \
                        "0.114124, 0.155151, 0.242243, 0.393098, 0.655921, 1.121910, 2.139670", \
                        "0.122145, 0.180453, 0.303433, 0.511074, 0.857521, 1.463490, 2.509690", \
                        "0.092562, 0.173123, 0.343886, 0.631065, 1.100720, 1.885500, 3.235910", \
                        "0.010644, 0.112309, 0.330548, 0.699632, 1.301020, 2.288990, 3.927630");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.051371, 0.063425, 0.094270, 0.162040, 0.311388, 0.646669, 1.391340", \
                        "0.074009, 0.085777, 0.116523, 0.184526, 0.334164, 0.669661, 1.414460", \
                        "0.107514, 0.125659, 0.166209, 0.236673, 0.385285, 0.720244, 1.464840", \
                        "0.149792, 0.173084, 0.225413, 0.319860, 0.477746, 0.810292, 1.553390", \
                        "0.213237, 0.243945, 0.311871, 0.431892, 0.639655, 0.988933, 1.727130", \
                        "0.352104, 0.396217, 0.493501, 0.662628, 0.945713, 1.432410, 2.229590", \
                        "0.596132, 0.657511, 0.793636, 1.030360, 1.422240, 2.071610, 3.163190", \
                        "0.929191, 1.007140, 1.181520, 1.486870, 1.993060, 2.824370, 4.179300");
                }
                cell_fall (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.064122, 0.081132, 0.123971, 0.217354, 0.422815, 0.884038, 1.908460", \
                        "0.070909, 0.088339, 0.131735, 0.226499, 0.433221, 0.895189, 1.919990", \
                        "0.077582, 0.099664, 0.150145, 0.247327, 0.453779, 0.916033, 1.941120", \
                        "0.082414, 0.110351, 0.171175, 0.282501, 0.494468, 0.954699, 1.978760", \
                        "0.079588, 0.115603, 0.193265, 0.328033, 0.568232, 1.036110, 2.055350", \
                        "0.040138, 0.090981, 0.200470, 0.387259, 0.698073, 1.245720, 2.289350", \
                        "-0.091887, -0.021733, 0.130383, 0.389634, 0.814845, 1.520520, 2.738270", \
                        "-0.333163, -0.244319, -0.049354, 0.284697, 0.831300, 1.727540, 3.196410");
                }
            }
        }
    }

    cell (zh33_buf_2) {
        area : 13.6752;
        cell_leakage_power : 0.0504407;
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004499;
            rise_capacitance : 0.004500;
            fall_capacitance : 0.004499;
        }
        pin (X) {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.18;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.123166, 0.132671, 0.153782, 0.192864, 0.270540, 0.439715, 0.812979", \
                        "0.139945, 0.149429, 0.170440, 0.209329, 0.286922, 0.456138, 0.829501", \
                        "0.176306, 0.185929, 0.207287, 0.246027, 0.323033, 0.492034, 0.865618", \
                        "0.209842, 0.220102, 0.242953, 0.283814, 0.361653, 0.530419, 0.903573", \
                        "0.243190, 0.254523, 0.279138, 0.323447, 0.403024, 0.570920, 0.943909", \
                        "0.266512, 0.279914, 0.308723, 0.359299, 0.448456, 0.620945, 0.994451", \
                        "0.214176, 0.229941, 0.264339, 0.323710, 0.427163, 0.615266, 1.004670", \
                        "0.049539, 0.067192, 0.106929, 0.176099, 0.293453, 0.504074, 0.912581");
                }
                cell_fall (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.133067, 0.142608, 0.163814, 0.201910, 0.272897, 0.421364, 0.746754", \
                        "0.154671, 0.164149, 0.185184, 0.223103, 0.294066, 0.442614, 0.768096", \
                        "0.206578, 0.215983, 0.236652, 0.274174, 0.344923, 0.493463, 0.819042", \
                        "0.271976, 0.282324, 0.304464, 0.344063, 0.416679, 0.565464, 0.890804", \
                        "0.368079, 0.379509, 0.403715, 0.445791, 0.520381, 0.670200, 0.996112", \
                        "0.572201, 0.585661, 0.614446, 0.663585, 0.746914, 0.902231, 1.228330", \
                        "0.907656, 0.923490, 0.958070, 1.017280, 1.116200, 1.289400, 1.633630", \
                        "1.337570, 1.355340, 1.395300, 1.464620, 1.580230, 1.777470, 2.144730");
                }
            }
        }
    }
}
