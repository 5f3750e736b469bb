* a netlist of another cell
.subckt axt_tap_1 VGND VNB VPB VPWR
.ends
