/* ------------------------------------------------------------------------
   chain_cells.lib  Hand-made cells for the timed-path tests
   ------------------------------------------------------------------------
   hand_iso and hand_inv have 2 by 2 tables whose corners all differ, so a
   chain's path delay can be summed by hand. The other cells each break one
   rule of a stage. */
library ("chain_cells") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("grid_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.11");
        index_2 ("0.001, 0.011");
    }
    cell ("hand_iso") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.003;
            rise_capacitance : 0.002;
        }
        pin ("SLEEP") {
            direction : "input";
            fall_capacitance : 0.005;
            rise_capacitance : 0.004;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.025, 0.070", "0.045, 0.095");
                }
                cell_rise ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.030, 0.080", "0.050, 0.110");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.015, 0.050", "0.030, 0.075");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.020, 0.060", "0.040, 0.090");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.021, 0.061", "0.041, 0.091");
                }
                cell_rise ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.022, 0.062", "0.042, 0.092");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.011, 0.051", "0.031, 0.071");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.012, 0.052", "0.032, 0.072");
                }
            }
        }
    }
    cell ("hand_inv") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.0035;
            rise_capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.018, 0.050", "0.032, 0.072");
                }
                cell_rise ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.020, 0.060", "0.035, 0.085");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.010, 0.045", "0.026, 0.070");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.012, 0.052", "0.030, 0.080");
                }
            }
        }
    }
    cell ("hand_inv_wrong_sense") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.0035;
            rise_capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.018, 0.050", "0.032, 0.072");
                }
                cell_rise ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.020, 0.060", "0.035, 0.085");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.010, 0.045", "0.026, 0.070");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.012, 0.052", "0.030, 0.080");
                }
            }
        }
    }
    cell ("hand_iso_two_whens") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.003;
            rise_capacitance : 0.002;
        }
        pin ("SLEEP") {
            direction : "input";
            fall_capacitance : 0.005;
            rise_capacitance : 0.004;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            timing () {
                related_pin : "A";
                when : "!SLEEP";
                timing_sense : "positive_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.025, 0.070", "0.045, 0.095");
                }
                cell_rise ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.030, 0.080", "0.050, 0.110");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.015, 0.050", "0.030, 0.075");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.020, 0.060", "0.040, 0.090");
                }
            }
            timing () {
                related_pin : "A";
                when : "!SLEEP";
                timing_sense : "positive_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.018, 0.050", "0.032, 0.072");
                }
                cell_rise ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.020, 0.060", "0.035, 0.085");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.010, 0.045", "0.026, 0.070");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.012, 0.052", "0.030, 0.080");
                }
            }
        }
    }
}
