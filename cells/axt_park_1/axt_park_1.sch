v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -500 180 -500 {lab=SLEEPN}
N 220 -550 220 -530 {lab=A}
N 220 -470 220 -450 {lab=Y}
N 220 -500 260 -500 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M1
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 400 -500 440 -500 {lab=SLEEP}
N 480 -550 480 -530 {lab=A}
N 480 -470 480 -450 {lab=Y}
N 480 -500 520 -500 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -500 0 0 {name=M2
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 660 -500 700 -500 {lab=SLEEP}
N 740 -550 740 -530 {lab=P}
N 740 -470 740 -450 {lab=Y}
N 740 -500 780 -500 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=M3
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -500 960 -500 {lab=SLEEPN}
N 1000 -550 1000 -530 {lab=P}
N 1000 -470 1000 -450 {lab=Y}
N 1000 -500 1040 -500 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -500 0 0 {name=M4
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 140 -300 180 -300 {lab=SLEEPN}
N 220 -350 220 -330 {lab=AN}
N 220 -270 220 -250 {lab=YN}
N 220 -300 260 -300 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M5
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 400 -300 440 -300 {lab=SLEEP}
N 480 -350 480 -330 {lab=AN}
N 480 -270 480 -250 {lab=YN}
N 480 -300 520 -300 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -300 0 0 {name=M6
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 660 -300 700 -300 {lab=SLEEP}
N 740 -350 740 -330 {lab=PN}
N 740 -270 740 -250 {lab=YN}
N 740 -300 780 -300 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M7
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -300 960 -300 {lab=SLEEPN}
N 1000 -350 1000 -330 {lab=PN}
N 1000 -270 1000 -250 {lab=YN}
N 1000 -300 1040 -300 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -300 0 0 {name=M8
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/ipin.sym} -200 -700 0 0 {name=p1 lab=A}
N -200 -700 -140 -700 {lab=A}
C {devices/ipin.sym} -200 -640 0 0 {name=p2 lab=AN}
N -200 -640 -140 -640 {lab=AN}
C {devices/ipin.sym} -200 -580 0 0 {name=p3 lab=P}
N -200 -580 -140 -580 {lab=P}
C {devices/ipin.sym} -200 -520 0 0 {name=p4 lab=PN}
N -200 -520 -140 -520 {lab=PN}
C {devices/ipin.sym} -200 -460 0 0 {name=p5 lab=SLEEP}
N -200 -460 -140 -460 {lab=SLEEP}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=SLEEPN}
N -200 -400 -140 -400 {lab=SLEEPN}
C {devices/iopin.sym} -200 -340 0 0 {name=p7 lab=VGND}
N -200 -340 -140 -340 {lab=VGND}
C {devices/iopin.sym} -200 -280 0 0 {name=p8 lab=VMID}
N -200 -280 -140 -280 {lab=VMID}
C {devices/iopin.sym} -200 -220 0 0 {name=p9 lab=VNB}
N -200 -220 -140 -220 {lab=VNB}
C {devices/iopin.sym} -200 -160 0 0 {name=p10 lab=VPB}
N -200 -160 -140 -160 {lab=VPB}
C {devices/iopin.sym} -200 -100 0 0 {name=p11 lab=VPWR}
N -200 -100 -140 -100 {lab=VPWR}
C {devices/opin.sym} -200 -40 0 0 {name=p12 lab=Y}
N -200 -40 -140 -40 {lab=Y}
C {devices/opin.sym} -200 20 0 0 {name=p13 lab=YN}
N -200 20 -140 20 {lab=YN}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l0 sig_type=std_logic lab=SLEEPN}
C {devices/lab_pin.sym} 220 -550 3 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -450 1 0 {name=l2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 260 -500 2 0 {name=l3 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l4 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 480 -550 3 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -450 1 0 {name=l6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l7 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l8 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 740 -550 3 0 {name=l9 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 740 -450 1 0 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 -500 2 0 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l12 sig_type=std_logic lab=SLEEPN}
C {devices/lab_pin.sym} 1000 -550 3 0 {name=l13 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 1000 -450 1 0 {name=l14 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1040 -500 2 0 {name=l15 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l16 sig_type=std_logic lab=SLEEPN}
C {devices/lab_pin.sym} 220 -350 3 0 {name=l17 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 220 -250 1 0 {name=l18 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 260 -300 2 0 {name=l19 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l20 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 480 -350 3 0 {name=l21 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 480 -250 1 0 {name=l22 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l23 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l24 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 740 -350 3 0 {name=l25 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l26 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l27 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l28 sig_type=std_logic lab=SLEEPN}
C {devices/lab_pin.sym} 1000 -350 3 0 {name=l29 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 1000 -250 1 0 {name=l30 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1040 -300 2 0 {name=l31 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -140 -700 2 0 {name=l32 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -140 -640 2 0 {name=l33 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -140 -580 2 0 {name=l34 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} -140 -520 2 0 {name=l35 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} -140 -460 2 0 {name=l36 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} -140 -400 2 0 {name=l37 sig_type=std_logic lab=SLEEPN}
C {devices/lab_pin.sym} -140 -340 2 0 {name=l38 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -140 -280 2 0 {name=l39 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} -140 -220 2 0 {name=l40 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} -140 -160 2 0 {name=l41 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -140 -100 2 0 {name=l42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -140 -40 2 0 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -140 20 2 0 {name=l44 sig_type=std_logic lab=YN}
T {VMID passes through the cell on the strap and has no device here.} -200 120 0 0 0.3 0.3 {}
