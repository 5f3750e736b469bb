* A port that is no supply, no input and no lane output.
.subckt axt8 K KN X[0] XN[0] PARK PARKN SLEEP SLEEPN Y[0] YN[0] TEST VGND VMID VPWR
xu_park_x0 X[0] XN[0] PARK PARKN SLEEP SLEEPN VGND VMID VGND VPWR VPWR Y[0] YN[0] axt_park_1
.ends
