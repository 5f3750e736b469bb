* one NTI literal and its inverter driving a pull-down, for the literal-speed study's netlist rewrite
.subckt axt_and2n_1 A AN B BN VGND VMID VNB VPB VPWR Y YN
XM1 na A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=2 W=0.42 nf=1 m=1
XM2 na A VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 m=2
XM3 pa na VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM4 pa na VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM9 Y na VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM16 YN pa VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
.ends
