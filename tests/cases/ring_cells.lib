/* ------------------------------------------------------------------------
   ring_cells.lib  Hand-made cells for the ring tests
   ------------------------------------------------------------------------
   hand_inv has 2 by 2 tables whose corners all differ, so the fixed point,
   the delays and the energies can be worked out by hand. The other cells
   each break one rule of a ring. */
library ("ring_cells") {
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
    power_lut_template ("energy_2_2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.11");
        index_2 ("0.001, 0.011");
    }
    cell ("hand_inv") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.003;
            rise_capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                fall_power ("energy_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.002, 0.003", "0.0025, 0.004");
                }
                rise_power ("energy_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.010, 0.012", "0.011, 0.014");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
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
        }
    }
    cell ("hand_two_outputs") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.003;
            rise_capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("hand_buffer") {
        pin ("A") {
            direction : "input";
            fall_capacitance : 0.003;
            rise_capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_fall ("grid_2_2") {
                    index_1 ("0.01, 0.11");
                    index_2 ("0.001, 0.011");
                    values ("0.025, 0.070", "0.045, 0.095");
                }
            }
        }
    }
    cell ("hand_inv_no_capacitance") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.002;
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
        }
    }
}
