v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -320 0 0 {name=M1
W=1
L=0.15
nf=1
mult=4
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -350 2 0 {name=l2 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -290 2 0 {name=l3 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 220 -320 2 0 {name=l4 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M2
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l6 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l7 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=M3
W=0.5
L=0.15
nf=1
mult=3
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l9 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 220 -110 2 0 {name=l10 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 220 -50 2 0 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -80 2 0 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 440 -320 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l13 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 460 -350 2 0 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 460 -290 2 0 {name=l15 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 460 -320 2 0 {name=l16 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 440 -200 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l17 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 460 -230 2 0 {name=l18 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 460 -170 2 0 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 460 -200 2 0 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -320 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -320 0 0 {name=l21 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 700 -350 2 0 {name=l22 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 700 -290 2 0 {name=l23 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 -320 2 0 {name=l24 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l25 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 700 -230 2 0 {name=l26 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 700 -170 2 0 {name=l27 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 700 -200 2 0 {name=l28 sig_type=std_logic lab=VNB}
C {devices/ipin.sym} 60 -420 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 60 -460 2 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 60 -500 2 0 {name=p3 lab=VMID}
C {devices/iopin.sym} 60 -540 2 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 60 -580 2 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 60 -620 2 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 820 -420 0 0 {name=p7 lab=Y}
T {VMID passes through the cell on the strap and has no device here.} 60 -20 0 0 0.3 0.3 {}
