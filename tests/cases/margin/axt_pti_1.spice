* axt_pti_1 as the schematic draws it
.subckt axt_pti_1 A VGND VMID VNB VPB VPWR Y
XM1 stage A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=4
XM2 stage A stack VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
XM3 stack stack VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=3
XM4 inner stage VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM5 inner stage VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM6 Y inner VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM7 Y inner VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
