* PARK is a port, but a resistor inside ties it to VGND.
.subckt axt8 K KN X[0] XN[0] PARK PARKN SLEEP SLEEPN Y[0] YN[0] VGND VMID VPWR
xu_park_k K KN PARK PARKN SLEEP SLEEPN VGND VMID VGND VPWR VPWR k_parked kn_parked axt_park_1
xu_park_x0 X[0] XN[0] PARK PARKN SLEEP SLEEPN VGND VMID VGND VPWR VPWR Y[0] YN[0] axt_park_1
rtie PARK VGND 10k
.ends
