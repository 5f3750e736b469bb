library ("nokit_tt") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000");
                    index_2("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values("0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07");
                }
            }
        }
    }
}
