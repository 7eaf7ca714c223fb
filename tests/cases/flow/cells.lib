library ("cells") {
    cell ("sky130_fd_sc_hd__nand2_1") {
        leakage_power () {
            value : 0.0002796000;
            when : "!A&B";
        }
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023940000;
        }
    }
    cell ("sky130_fd_sc_hd__nand2_2") {
        area : 6.2560000000;
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        pin ("A") {
            capacitance : 0.0023940000;
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024000000;
    }
}
