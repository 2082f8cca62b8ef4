/* A cut-down kit Liberty with one cell, for the grid reader's tests */
library ("nokit__tt_025C_1v80") {
    cell ("nokit_inv_1") {
        pin ("Y") {
            timing () {
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
            }
        }
    }
    cell ("nokit_falling_1") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.1000000000, 0.0100000000");
                    index_2("0.0005000000, 0.0050000000");
                    values("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
}
