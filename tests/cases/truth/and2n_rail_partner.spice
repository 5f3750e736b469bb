* axt_and2n_1 from its schematic, with the pfet partner XM10 gated from the rail BN in place of the literal pb (review R8)
.subckt axt_and2n_1 A AN B BN VGND VMID VNB VPB VPWR Y YN
*.PININFO A:I AN:I B:I BN:I VGND:B VMID:B VNB:B VPB:B VPWR:B Y:O YN:O
XM1 na A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=2 W=0.42 nf=1 m=1
XM2 na A VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 m=2
XM3 pa na VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM4 pa na VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM5 nbn BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=2 W=0.42 nf=1 m=1
XM6 nbn BN VGND VNB sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 m=2
XM7 pb nbn VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM8 pb nbn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM9 Y na VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM10 Y BN A VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM11 Y nbn A VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM12 Y pb and_n VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM13 and_n pa B VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM14 Y nbn and_p VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM15 and_p na B VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM16 YN pa VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM17 YN nbn AN VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM18 YN pb AN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM19 nand_p na BN VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM20 YN nbn nand_p VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.9 nf=1 m=1
XM21 nand_n pa BN VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
XM22 YN pb nand_n VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 m=1
.ends
