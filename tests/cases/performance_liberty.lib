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
        cell_leakage_power : 0.0236924;
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003442;
            rise_capacitance : 0.003746;
            fall_capacitance : 0.003137;
        }
        pin (B) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003934;
            rise_capacitance : 0.004327;
            fall_capacitance : 0.003540;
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
                    values ("0.038210, 0.050893, 0.082334, 0.150340, 0.299740, 0.635008, 1.379660", \
                        "0.058225, 0.073280, 0.104317, 0.172643, 0.322576, 0.658199, 1.403050", \
                        "0.080757, 0.102919, 0.149277, 0.224100, 0.373179, 0.708536, 1.453270", \
                        "0.106458, 0.136533, 0.198055, 0.300861, 0.464473, 0.797902, 1.541500", \
                        "0.139436, 0.180174, 0.263104, 0.398371, 0.618278, 0.974492, 1.714140", \
                        "0.197486, 0.257100, 0.378964, 0.577010, 0.890390, 1.400610, 2.211140", \
                        "0.275437, 0.358893, 0.531772, 0.814774, 1.262210, 1.972960, 3.111140", \
                        "0.360286, 0.465826, 0.688581, 1.057880, 1.645010, 2.576770, 4.037380");
                }
                cell_fall (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.054693, 0.073221, 0.119571, 0.219852, 0.439933, 0.933674, 2.030180", \
                        "0.068308, 0.086760, 0.132777, 0.234067, 0.455334, 0.949856, 2.046790", \
                        "0.085060, 0.111658, 0.169411, 0.271232, 0.491566, 0.986083, 2.083180", \
                        "0.103324, 0.136950, 0.209222, 0.337393, 0.560371, 1.052060, 2.147830", \
                        "0.124047, 0.167885, 0.259700, 0.418338, 0.693623, 1.186780, 2.276640", \
                        "0.149847, 0.212079, 0.341578, 0.558435, 0.920791, 1.555560, 2.659050", \
                        "0.159309, 0.245298, 0.425160, 0.724869, 1.213130, 2.032020, 3.446160", \
                        "0.138607, 0.246952, 0.476799, 0.862056, 1.486690, 2.512180, 4.225050");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.048048, 0.060314, 0.091338, 0.159187, 0.308573, 0.643857, 1.388490", \
                        "0.070463, 0.082762, 0.113570, 0.181612, 0.331279, 0.666759, 1.411500", \
                        "0.103336, 0.121859, 0.163066, 0.234028, 0.382526, 0.717424, 1.461880", \
                        "0.146962, 0.170513, 0.222880, 0.317380, 0.475462, 0.807712, 1.550590", \
                        "0.215118, 0.245982, 0.313388, 0.431933, 0.638457, 0.987232, 1.724840", \
                        "0.371890, 0.415930, 0.511778, 0.677032, 0.953972, 1.435200, 2.229650", \
                        "0.661314, 0.722210, 0.855554, 1.085430, 1.465070, 2.097460, 3.174560", \
                        "1.069980, 1.146810, 1.316810, 1.612050, 2.100050, 2.903450, 4.224470");
                }
                cell_fall (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.062377, 0.080720, 0.126692, 0.226668, 0.446582, 0.940245, 2.036730", \
                        "0.065253, 0.084350, 0.130744, 0.232135, 0.453354, 0.947811, 2.044700", \
                        "0.066196, 0.088453, 0.140261, 0.243759, 0.464418, 0.958979, 2.056070", \
                        "0.063460, 0.091446, 0.151899, 0.264645, 0.489275, 0.981180, 2.076810", \
                        "0.047904, 0.083882, 0.160425, 0.293098, 0.536065, 1.032190, 2.121700", \
                        "-0.023420, 0.027289, 0.134755, 0.316621, 0.620159, 1.169390, 2.271060", \
                        "-0.218291, -0.148621, 0.000391, 0.251971, 0.663424, 1.350330, 2.568960", \
                        "-0.551138, -0.463135, -0.272635, 0.050994, 0.578443, 1.444080, 2.877780");
                }
            }
        }
    }

    cell (zh33_buf_2) {
        area : 13.6752;
        cell_leakage_power : 0.0503341;
        pin (A) {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003588;
            rise_capacitance : 0.003970;
            fall_capacitance : 0.003206;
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
                    values ("0.125999, 0.135571, 0.156881, 0.196249, 0.274093, 0.443296, 0.816692", \
                        "0.142780, 0.152334, 0.173556, 0.212754, 0.290518, 0.459810, 0.833254", \
                        "0.179791, 0.189451, 0.210951, 0.249896, 0.327050, 0.496048, 0.869677", \
                        "0.214432, 0.224752, 0.247701, 0.288876, 0.366881, 0.535601, 0.908746", \
                        "0.249082, 0.260496, 0.285192, 0.329795, 0.409652, 0.577516, 0.950365", \
                        "0.274618, 0.288070, 0.316962, 0.367784, 0.457416, 0.629914, 1.003090", \
                        "0.224677, 0.240428, 0.274935, 0.334608, 0.438423, 0.626984, 1.015810", \
                        "0.061755, 0.079348, 0.119027, 0.188557, 0.306308, 0.517682, 0.925922");
                }
                cell_fall (delay_8x7) {
                    index_1 ("0.02, 0.09, 0.24, 0.5, 1, 2.4, 5.4, 10");
                    index_2 ("0.0005, 0.002, 0.006, 0.015, 0.035, 0.08, 0.18");
                    values ("0.136828, 0.146474, 0.167857, 0.206342, 0.277697, 0.426360, 0.751861", \
                        "0.158411, 0.167999, 0.189229, 0.227544, 0.298881, 0.447563, 0.773103", \
                        "0.210685, 0.220148, 0.240972, 0.278842, 0.349936, 0.498645, 0.824317", \
                        "0.277564, 0.287959, 0.310267, 0.350157, 0.423067, 0.571910, 0.897255", \
                        "0.375342, 0.386825, 0.411233, 0.453567, 0.528527, 0.678553, 1.004360", \
                        "0.583114, 0.596649, 0.625575, 0.674874, 0.758630, 0.914146, 1.240020", \
                        "0.924081, 0.939888, 0.974537, 1.034160, 1.133440, 1.307070, 1.651010", \
                        "1.360240, 1.377980, 1.417870, 1.487540, 1.603580, 1.801620, 2.168870");
                }
            }
        }
    }
}
