/* Test library for the arrival of the mapping check. Its cells and numbers are made up and describe no silicon.
   The inverter tables differ at every entry, and the check's point (0.1 ns, 0.005 pF) lies inside the last
   interval of both axes. */
library ("case_arrival") {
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
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.04, 0.28");
        index_2 ("0.001, 0.002, 0.006");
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
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.05, 0.08, 0.45", "0.09, 0.12, 0.60", "0.15, 0.20, 0.80");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.04, 0.06, 0.30", "0.07, 0.09, 0.40", "0.11, 0.14, 0.52");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.03, 0.05, 0.30", "0.06, 0.08, 0.40", "0.12, 0.15, 0.55");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.02, 0.04, 0.22", "0.05, 0.07, 0.30", "0.10, 0.12, 0.42");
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
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.05, 0.08, 0.45", "0.09, 0.12, 0.60", "0.15, 0.20, 0.80");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.04, 0.06, 0.30", "0.07, 0.09, 0.40", "0.11, 0.14, 0.52");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.03, 0.05, 0.30", "0.06, 0.08, 0.40", "0.12, 0.15, 0.55");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.02, 0.04, 0.22", "0.05, 0.07, 0.30", "0.10, 0.12, 0.42");
                }
            }
        }
    }
    cell ("case_nand2_1") {
        area : 5;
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
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.05, 0.08, 0.45", "0.09, 0.12, 0.60", "0.15, 0.20, 0.80");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.04, 0.06, 0.30", "0.07, 0.09, 0.40", "0.11, 0.14, 0.52");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.03, 0.05, 0.30", "0.06, 0.08, 0.40", "0.12, 0.15, 0.55");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.02, 0.04, 0.22", "0.05, 0.07, 0.30", "0.10, 0.12, 0.42");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.05, 0.08, 0.45", "0.09, 0.12, 0.60", "0.15, 0.20, 0.80");
                }
                cell_fall ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.04, 0.06, 0.30", "0.07, 0.09, 0.40", "0.11, 0.14, 0.52");
                }
                rise_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.03, 0.05, 0.30", "0.06, 0.08, 0.40", "0.12, 0.15, 0.55");
                }
                fall_transition ("delay_3_3") {
                    index_1 ("0.01, 0.04, 0.28");
                    index_2 ("0.001, 0.002, 0.006");
                    values ("0.02, 0.04, 0.22", "0.05, 0.07, 0.30", "0.10, 0.12, 0.42");
                }
            }
        }
    }
}
