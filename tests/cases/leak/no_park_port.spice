* PARK and PARKN are nets inside the macro, tied to the rails.
.subckt axt8 K KN X[0] XN[0] SLEEP SLEEPN Y[0] YN[0] VGND VMID VPWR
xu_park_x0 X[0] XN[0] VGND VPWR SLEEP SLEEPN VGND VMID VGND VPWR VPWR Y[0] YN[0] axt_park_1
.ends
