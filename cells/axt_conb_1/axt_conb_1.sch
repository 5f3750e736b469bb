v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -400 0 0 {name=M3
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 700 -440 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 700 -410 0 0 {name=p2 lab=VMID}
C {devices/iopin.sym} 700 -380 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 700 -350 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 700 -320 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 700 -290 0 0 {name=p6 lab=HI}
C {devices/opin.sym} 700 -260 0 0 {name=p7 lab=LO}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l5 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l7 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l8 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l9 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l10 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l12 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l13 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l14 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l16 sig_type=std_logic lab=VNB}
T {The core pull-up M2 has its gate held near VGND by the diode M1, so HI comes up with VPWR. M3 is off with VPWR across it, which the leakage row of the tie reads.} 150 -120 0 0 0.3 0.3 {}
T {VMID passes through the cell on the strap and has no device here.} 150 -80 0 0 0.3 0.3 {}
