library ("ring_case") {
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("udm_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.110000, 0.210000", \
"0.300000, 0.400000");
                }
                cell_fall ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.055000, 0.105000", \
"0.150000, 0.200000");
                }
                rise_transition ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.025000, 0.025000", \
"0.120000, 0.120000");
                }
                fall_transition ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.035000, 0.035000", \
"0.130000, 0.130000");
                }
            }
        }
    }
    cell ("udm_nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.120000, 0.220000", \
"0.310000, 0.410000");
                }
                cell_fall ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.065000, 0.115000", \
"0.160000, 0.210000");
                }
                rise_transition ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.025000, 0.025000", \
"0.120000, 0.120000");
                }
                fall_transition ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.035000, 0.035000", \
"0.130000, 0.130000");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.130000, 0.230000", \
"0.320000, 0.420000");
                }
                cell_fall ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.075000, 0.125000", \
"0.170000, 0.220000");
                }
                rise_transition ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.025000, 0.025000", \
"0.120000, 0.120000");
                }
                fall_transition ("t2") {
                    index_1 ("0.01, 0.2");
                    index_2 ("0.0, 0.01");
                    values ("0.035000, 0.035000", \
"0.130000, 0.130000");
                }
            }
        }
    }
}
