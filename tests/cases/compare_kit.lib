library ("compare_kit_tt") {
    nom_voltage : 1.8000000000;
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5.0;
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0020000000, 0.0020000000", \
                        "0.0020000000, 0.0020000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0100000000, 0.0100000000", \
                        "0.0100000000, 0.0100000000");
                }
            }
            timing () {
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0200000000, 0.0200000000", \
                        "0.0200000000, 0.0200000000");
                }
                related_pin : "A";
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0005000000, 0.0100000000");
                    values("0.0100000000, 0.1000000000", \
                        "0.0300000000, 0.3000000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__and2_1") {
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("0.0030000000, 0.0030000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    values("-0.0020000000, -0.0020000000");
                }
            }
        }
        pin ("B") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0010000000, 0.0010000000", \
                        "0.0010000000, 0.0010000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0120000000, 0.0120000000", \
                        "0.0120000000, 0.0120000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0030000000, 0.0030000000", \
                        "0.0030000000, 0.0030000000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0140000000, 0.0140000000", \
                        "0.0140000000, 0.0140000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("A") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A^B)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0050000000, 0.0050000000", \
                        "0.0050000000, 0.0050000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0200000000, 0.0200000000", \
                        "0.0200000000, 0.0200000000");
                }
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0040000000, 0.0040000000", \
                        "0.0040000000, 0.0040000000");
                }
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000");
                    index_2("0.0010000000, 0.0200000000");
                    values("0.0180000000, 0.0180000000", \
                        "0.0180000000, 0.0180000000");
                }
            }
        }
    }
}
