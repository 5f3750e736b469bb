* One lane with no multiplier: the park cells of K and X, whose X outputs are the lane outputs.
.subckt axt8 K KN X[0] XN[0] PARK PARKN SLEEP SLEEPN Y[0] YN[0] VGND VMID VPWR
xu_park_k K KN PARK PARKN SLEEP SLEEPN VGND VMID VGND VPWR VPWR k_parked kn_parked axt_park_1
xu_park_x0 X[0] XN[0] PARK PARKN SLEEP SLEEPN VGND VMID VGND VPWR VPWR Y[0] YN[0] axt_park_1
.ends
