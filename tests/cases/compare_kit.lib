/* ------------------------------------------------------------------------
   compare_kit.lib  Kit-style cell groups for the comparison tests
   ------------------------------------------------------------------------ */

library (compare_cases) {

    /* Agrees with the nand2 case netlist; B's arc gives its when */
    cell ("nand2_same") {
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
        pg_pin ("VNB")  { pg_type : "pwell"; }
        pg_pin ("VPB")  { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
        pin ("A") { direction : "input"; clock : "false"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("B") { direction : "input"; clock : "false"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            power_down_function : "(!VPWR + VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () { related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational"; }
            timing () { related_pin : "B"; timing_sense : "negative_unate"; when : "A"; }
        }
    }

    /* A's arc split in two groups, one with when B and one without */
    cell ("nand2_split") {
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
        pg_pin ("VNB")  { pg_type : "pwell"; }
        pg_pin ("VPB")  { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
        pin ("A") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("B") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            function : "(A')+(B')";
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () { related_pin : "A"; timing_sense : "negative_unate"; when : "B"; }
            timing () { related_pin : "A"; timing_sense : "negative_unate"; }
            timing () { related_pin : "B"; timing_sense : "negative_unate"; }
        }
    }

    /* Differs from the netlist in function, a pg_type, a sense, a when,
       a bias pin, a pin direction and an isolation role */
    cell ("nand2_differs") {
        is_isolation_cell : "true";
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB")  { pg_type : "pwell"; }
        pg_pin ("VPB")  { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "backup_power"; related_bias_pin : "VPB"; }
        pin ("A") { direction : "input"; isolation_cell_enable_pin : "true"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("B") { direction : "output"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () { related_pin : "A"; timing_sense : "positive_unate"; }
            timing () { related_pin : "B"; timing_sense : "negative_unate"; when : "A | !A"; }
        }
    }

    /* A when that names a pin the cell does not have */
    cell ("nand2_when_unknown") {
        pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
        pg_pin ("VNB")  { pg_type : "pwell"; }
        pg_pin ("VPB")  { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
        pin ("A") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("B") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () { related_pin : "A"; timing_sense : "negative_unate"; when : "B&C"; }
            timing () { related_pin : "B"; timing_sense : "negative_unate"; }
        }
    }

    /* Garbled groups: each must stop the comparison */
    cell ("garbled_function") {
        pin ("Y") { direction : "output"; function : "(A&"; power_down_function : "(!VPWR+VGND)"; }
    }

    cell ("garbled_timing") {
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            power_down_function : "(!VPWR+VGND)";
            timing () { timing_sense : "negative_unate"; }
        }
    }

    cell ("garbled_twice") {
        pin ("A") { direction : "input"; direction : "output"; }
    }

    cell ("garbled_flag") {
        is_isolation_cell : "maybe";
    }

    cell ("garbled_latch") {
        latch ("IQ") { enable : "G"; data_in : "D"; }
    }
}
