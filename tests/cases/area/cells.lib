library (cut_down) {
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.001;
        }
        area : 3.75;
        pin ("A") {
            capacitance : 0.002;
        }
    }
}
