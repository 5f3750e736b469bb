* axt_nti_1 as the schematic draws it
.subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=2 W=0.42 nf=1 m=1
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 m=2
.ends
