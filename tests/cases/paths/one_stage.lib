/* Two cells for the paths check's own tests. Every table differs from a plane, so a wrong interval or fraction shows in the delay. */
library ("paths_case") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_max_transition : 1.5;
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
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608;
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
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0152, 0.0231, 0.0528", \
                        "0.0208, 0.0297, 0.0619", \
                        "0.0371, 0.0482, 0.0843");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0121, 0.0187, 0.0433", \
                        "0.0169, 0.0246, 0.0512", \
                        "0.0298, 0.0391, 0.0687");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0102, 0.0219, 0.0664", \
                        "0.0147, 0.0261, 0.0702", \
                        "0.0355, 0.0448, 0.0836");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0087, 0.0164, 0.0452", \
                        "0.0128, 0.0203, 0.0491", \
                        "0.0296, 0.0367, 0.0611");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0346, 0.0489, 0.0921", \
                        "0.0402, 0.0547, 0.0983", \
                        "0.0588, 0.0741, 0.1192");
                }
                cell_fall ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0443, 0.0561, 0.0874", \
                        "0.0507, 0.0628, 0.0946", \
                        "0.0731, 0.0862, 0.1189");
                }
                rise_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0191, 0.0362, 0.0948", \
                        "0.0223, 0.0389, 0.0971", \
                        "0.0367, 0.0501, 0.1043");
                }
                fall_transition ("del_1_3_3") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.001, 0.004, 0.016");
                    values ("0.0154, 0.0259, 0.0603", \
                        "0.0198, 0.0297, 0.0637", \
                        "0.0352, 0.0433, 0.0742");
                }
            }
        }
    }
}
