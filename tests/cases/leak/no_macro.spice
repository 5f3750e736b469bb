* A lane netlist under another name.
.subckt axt_lane K KN X[0] XN[0] PARK PARKN SLEEP SLEEPN Y[0] YN[0] VGND VMID VPWR
.ends
