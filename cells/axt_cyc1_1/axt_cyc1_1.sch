v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -700 180 -700 {lab=A}
N 220 -750 220 -730 {lab=VPWR}
N 220 -670 220 -650 {lab=n0}
N 220 -700 260 -700 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -700 0 0 {name=M1
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -700 440 -700 {lab=A}
N 480 -750 480 -730 {lab=n0}
N 480 -670 480 -650 {lab=VGND}
N 480 -700 520 -700 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 460 -700 0 0 {name=M2
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 660 -700 700 -700 {lab=n0}
N 740 -750 740 -730 {lab=VPWR}
N 740 -670 740 -650 {lab=p0}
N 740 -700 780 -700 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -700 0 0 {name=M3
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -700 960 -700 {lab=n0}
N 1000 -750 1000 -730 {lab=p0}
N 1000 -670 1000 -650 {lab=VGND}
N 1000 -700 1040 -700 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 980 -700 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -700 1220 -700 {lab=AN}
N 1260 -750 1260 -730 {lab=VPWR}
N 1260 -670 1260 -650 {lab=n2}
N 1260 -700 1300 -700 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -700 0 0 {name=M5
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1440 -700 1480 -700 {lab=AN}
N 1520 -750 1520 -730 {lab=n2}
N 1520 -670 1520 -650 {lab=VGND}
N 1520 -700 1560 -700 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=M6
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 140 -500 180 -500 {lab=n2}
N 220 -550 220 -530 {lab=VPWR}
N 220 -470 220 -450 {lab=p2}
N 220 -500 260 -500 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -500 0 0 {name=M7
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -500 440 -500 {lab=n2}
N 480 -550 480 -530 {lab=p2}
N 480 -470 480 -450 {lab=VGND}
N 480 -500 520 -500 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 460 -500 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -500 700 -500 {lab=n0}
N 740 -550 740 -530 {lab=VMID}
N 740 -470 740 -450 {lab=Y}
N 740 -500 780 -500 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=M9
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -500 960 -500 {lab=p0}
N 1000 -550 1000 -530 {lab=VMID}
N 1000 -470 1000 -450 {lab=Y}
N 1000 -500 1040 -500 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -500 0 0 {name=M10
W=0.6
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1180 -500 1220 -500 {lab=n0}
N 1260 -550 1260 -530 {lab=VPWR}
N 1260 -470 1260 -450 {lab=cyc_up}
N 1260 -500 1300 -500 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -500 0 0 {name=M11
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1440 -500 1480 -500 {lab=n2}
N 1520 -550 1520 -530 {lab=cyc_up}
N 1520 -470 1520 -450 {lab=Y}
N 1520 -500 1560 -500 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -500 0 0 {name=M12
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 140 -300 180 -300 {lab=n2}
N 220 -350 220 -330 {lab=Y}
N 220 -270 220 -250 {lab=VGND}
N 220 -300 260 -300 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M13
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 400 -300 440 -300 {lab=n0}
N 480 -350 480 -330 {lab=VMID}
N 480 -270 480 -250 {lab=YN}
N 480 -300 520 -300 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 0 {name=M14
W=0.5
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -300 700 -300 {lab=p0}
N 740 -350 740 -330 {lab=VMID}
N 740 -270 740 -250 {lab=YN}
N 740 -300 780 -300 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -300 0 0 {name=M15
W=0.6
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -300 960 -300 {lab=p0}
N 1000 -350 1000 -330 {lab=cyc_dn}
N 1000 -270 1000 -250 {lab=VGND}
N 1000 -300 1040 -300 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=M16
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -300 1220 -300 {lab=p2}
N 1260 -350 1260 -330 {lab=YN}
N 1260 -270 1260 -250 {lab=cyc_dn}
N 1260 -300 1300 -300 {lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=M17
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1440 -300 1480 -300 {lab=p2}
N 1520 -350 1520 -330 {lab=VPWR}
N 1520 -270 1520 -250 {lab=YN}
N 1520 -300 1560 -300 {lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -300 0 0 {name=M18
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
C {devices/iopin.sym} -200 -580 0 0 {name=p3 lab=VGND}
N -200 -580 -140 -580 {lab=VGND}
C {devices/iopin.sym} -200 -520 0 0 {name=p4 lab=VMID}
N -200 -520 -140 -520 {lab=VMID}
C {devices/iopin.sym} -200 -460 0 0 {name=p5 lab=VNB}
N -200 -460 -140 -460 {lab=VNB}
C {devices/iopin.sym} -200 -400 0 0 {name=p6 lab=VPB}
N -200 -400 -140 -400 {lab=VPB}
C {devices/iopin.sym} -200 -340 0 0 {name=p7 lab=VPWR}
N -200 -340 -140 -340 {lab=VPWR}
C {devices/opin.sym} -200 -280 0 0 {name=p8 lab=Y}
N -200 -280 -140 -280 {lab=Y}
C {devices/opin.sym} -200 -220 0 0 {name=p9 lab=YN}
N -200 -220 -140 -220 {lab=YN}
C {devices/lab_pin.sym} 140 -700 0 0 {name=l0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -750 3 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -650 1 0 {name=l2 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 260 -700 2 0 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 400 -700 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -750 3 0 {name=l5 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 480 -650 1 0 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -700 2 0 {name=l7 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 -700 0 0 {name=l8 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 740 -750 3 0 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -650 1 0 {name=l10 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 780 -700 2 0 {name=l11 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l12 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1000 -750 3 0 {name=l13 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1000 -650 1 0 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1040 -700 2 0 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l16 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1260 -750 3 0 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1260 -650 1 0 {name=l18 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1300 -700 2 0 {name=l19 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l20 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1520 -750 3 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 -650 1 0 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1560 -700 2 0 {name=l23 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l24 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 220 -550 3 0 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -450 1 0 {name=l26 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 260 -500 2 0 {name=l27 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l28 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 -550 3 0 {name=l29 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 480 -450 1 0 {name=l30 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l31 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l32 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 740 -550 3 0 {name=l33 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 740 -450 1 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 -500 2 0 {name=l35 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l36 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1000 -550 3 0 {name=l37 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1000 -450 1 0 {name=l38 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1040 -500 2 0 {name=l39 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l40 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1260 -550 3 0 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1260 -450 1 0 {name=l42 sig_type=std_logic lab=cyc_up}
C {devices/lab_pin.sym} 1300 -500 2 0 {name=l43 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1440 -500 0 0 {name=l44 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1520 -550 3 0 {name=l45 sig_type=std_logic lab=cyc_up}
C {devices/lab_pin.sym} 1520 -450 1 0 {name=l46 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1560 -500 2 0 {name=l47 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l48 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 220 -350 3 0 {name=l49 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 -250 1 0 {name=l50 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 -300 2 0 {name=l51 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l52 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 480 -350 3 0 {name=l53 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 480 -250 1 0 {name=l54 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l55 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l56 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 740 -350 3 0 {name=l57 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l58 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l59 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l60 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1000 -350 3 0 {name=l61 sig_type=std_logic lab=cyc_dn}
C {devices/lab_pin.sym} 1000 -250 1 0 {name=l62 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1040 -300 2 0 {name=l63 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l64 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1260 -350 3 0 {name=l65 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1260 -250 1 0 {name=l66 sig_type=std_logic lab=cyc_dn}
C {devices/lab_pin.sym} 1300 -300 2 0 {name=l67 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l68 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1520 -350 3 0 {name=l69 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 -250 1 0 {name=l70 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1560 -300 2 0 {name=l71 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -140 -700 2 0 {name=l72 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -140 -640 2 0 {name=l73 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -140 -580 2 0 {name=l74 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -140 -520 2 0 {name=l75 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} -140 -460 2 0 {name=l76 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} -140 -400 2 0 {name=l77 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} -140 -340 2 0 {name=l78 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -140 -280 2 0 {name=l79 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -140 -220 2 0 {name=l80 sig_type=std_logic lab=YN}
T {Level 1 of Y and YN comes from VMID through the pairs M9/M10 and M14/M15.} -200 -100 0 0 0.3 0.3 {}
