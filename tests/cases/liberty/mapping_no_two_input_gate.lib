/* Test library for the mapping check. Its cells and numbers are made up and describe no silicon. It has no two-input AND, NAND, OR or NOR, only a NAND3 and an XOR2. */
library ("case_no_two_input_gate") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("case_inv_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
        }
    }
    cell ("case_buf_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
        }
    }
    cell ("case_nand3_1") {
        area : 6.25;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
        }
    }
    cell ("case_xor2_1") {
        area : 8.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                cell_rise ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.5", "0.3, 0.8");
                }
                cell_fall ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.4", "0.25, 0.7");
                }
                rise_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.02, 0.9", "0.4, 1.2");
                }
                fall_transition ("delay_2_2") {
                    index_1 ("0.01, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.015, 0.7", "0.3, 1.0");
                }
            }
        }
    }
}
