v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 140 -1500 180 -1500 {lab=A}
N 220 -1550 220 -1530 {lab=VPWR}
N 220 -1470 220 -1450 {lab=na}
N 220 -1500 260 -1500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1500 0 0 {name=M1
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -1500 440 -1500 {lab=A}
N 480 -1550 480 -1530 {lab=na}
N 480 -1470 480 -1450 {lab=VGND}
N 480 -1500 520 -1500 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 460 -1500 0 0 {name=M2
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 660 -1500 700 -1500 {lab=na}
N 740 -1550 740 -1530 {lab=VPWR}
N 740 -1470 740 -1450 {lab=pa}
N 740 -1500 780 -1500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1500 0 0 {name=M3
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -1500 960 -1500 {lab=na}
N 1000 -1550 1000 -1530 {lab=pa}
N 1000 -1470 1000 -1450 {lab=VGND}
N 1000 -1500 1040 -1500 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1500 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -1500 1220 -1500 {lab=AN}
N 1260 -1550 1260 -1530 {lab=VPWR}
N 1260 -1470 1260 -1450 {lab=nan}
N 1260 -1500 1300 -1500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -1500 0 0 {name=M5
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1440 -1500 1480 -1500 {lab=AN}
N 1520 -1550 1520 -1530 {lab=nan}
N 1520 -1470 1520 -1450 {lab=VGND}
N 1520 -1500 1560 -1500 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1500 0 0 {name=M6
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 140 -1300 180 -1300 {lab=nan}
N 220 -1350 220 -1330 {lab=VPWR}
N 220 -1270 220 -1250 {lab=pan}
N 220 -1300 260 -1300 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1300 0 0 {name=M7
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -1300 440 -1300 {lab=nan}
N 480 -1350 480 -1330 {lab=pan}
N 480 -1270 480 -1250 {lab=VGND}
N 480 -1300 520 -1300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 460 -1300 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -1300 700 -1300 {lab=B}
N 740 -1350 740 -1330 {lab=VPWR}
N 740 -1270 740 -1250 {lab=nb}
N 740 -1300 780 -1300 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1300 0 0 {name=M9
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -1300 960 -1300 {lab=B}
N 1000 -1350 1000 -1330 {lab=nb}
N 1000 -1270 1000 -1250 {lab=VGND}
N 1000 -1300 1040 -1300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1300 0 0 {name=M10
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 1180 -1300 1220 -1300 {lab=nb}
N 1260 -1350 1260 -1330 {lab=VPWR}
N 1260 -1270 1260 -1250 {lab=pb}
N 1260 -1300 1300 -1300 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -1300 0 0 {name=M11
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1440 -1300 1480 -1300 {lab=nb}
N 1520 -1350 1520 -1330 {lab=pb}
N 1520 -1270 1520 -1250 {lab=VGND}
N 1520 -1300 1560 -1300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1300 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 140 -1100 180 -1100 {lab=BN}
N 220 -1150 220 -1130 {lab=VPWR}
N 220 -1070 220 -1050 {lab=nbn}
N 220 -1100 260 -1100 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -1100 0 0 {name=M13
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -1100 440 -1100 {lab=BN}
N 480 -1150 480 -1130 {lab=nbn}
N 480 -1070 480 -1050 {lab=VGND}
N 480 -1100 520 -1100 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 460 -1100 0 0 {name=M14
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 660 -1100 700 -1100 {lab=nbn}
N 740 -1150 740 -1130 {lab=VPWR}
N 740 -1070 740 -1050 {lab=pbn}
N 740 -1100 780 -1100 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -1100 0 0 {name=M15
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -1100 960 -1100 {lab=nbn}
N 1000 -1150 1000 -1130 {lab=pbn}
N 1000 -1070 1000 -1050 {lab=VGND}
N 1000 -1100 1040 -1100 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1100 0 0 {name=M16
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -1100 1220 -1100 {lab=nb}
N 1260 -1150 1260 -1130 {lab=Y}
N 1260 -1070 1260 -1050 {lab=VGND}
N 1260 -1100 1300 -1100 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -1100 0 0 {name=M17
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1440 -1100 1480 -1100 {lab=pb}
N 1520 -1150 1520 -1130 {lab=ya_n}
N 1520 -1070 1520 -1050 {lab=A}
N 1520 -1100 1560 -1100 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -1100 0 0 {name=M18
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 140 -900 180 -900 {lab=pbn}
N 220 -950 220 -930 {lab=Y}
N 220 -870 220 -850 {lab=ya_n}
N 220 -900 260 -900 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 200 -900 0 0 {name=M19
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 400 -900 440 -900 {lab=nb}
N 480 -950 480 -930 {lab=A}
N 480 -870 480 -850 {lab=ya_p}
N 480 -900 520 -900 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -900 0 0 {name=M20
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 660 -900 700 -900 {lab=nbn}
N 740 -950 740 -930 {lab=ya_p}
N 740 -870 740 -850 {lab=Y}
N 740 -900 780 -900 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 -900 0 0 {name=M21
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 920 -900 960 -900 {lab=na}
N 1000 -950 1000 -930 {lab=yz}
N 1000 -870 1000 -850 {lab=VGND}
N 1000 -900 1040 -900 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 980 -900 0 0 {name=M22
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -900 1220 -900 {lab=nbn}
N 1260 -950 1260 -930 {lab=Y}
N 1260 -870 1260 -850 {lab=yz}
N 1260 -900 1300 -900 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -900 0 0 {name=M23
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1440 -900 1480 -900 {lab=pbn}
N 1520 -950 1520 -930 {lab=VPWR}
N 1520 -870 1520 -850 {lab=yt1}
N 1520 -900 1560 -900 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -900 0 0 {name=M24
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 140 -700 180 -700 {lab=na}
N 220 -750 220 -730 {lab=yt1}
N 220 -670 220 -650 {lab=yt2}
N 220 -700 260 -700 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -700 0 0 {name=M25
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -700 440 -700 {lab=nan}
N 480 -750 480 -730 {lab=yt2}
N 480 -670 480 -650 {lab=Y}
N 480 -700 520 -700 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -700 0 0 {name=M26
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 660 -700 700 -700 {lab=nan}
N 740 -750 740 -730 {lab=ym_n}
N 740 -670 740 -650 {lab=VMID}
N 740 -700 780 -700 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 720 -700 0 0 {name=M27
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -700 960 -700 {lab=nbn}
N 1000 -750 1000 -730 {lab=Y}
N 1000 -670 1000 -650 {lab=ym_n}
N 1000 -700 1040 -700 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 980 -700 0 0 {name=M28
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -700 1220 -700 {lab=pan}
N 1260 -750 1260 -730 {lab=VMID}
N 1260 -670 1260 -650 {lab=ym_p}
N 1260 -700 1300 -700 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -700 0 0 {name=M29
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1440 -700 1480 -700 {lab=pbn}
N 1520 -750 1520 -730 {lab=ym_p}
N 1520 -670 1520 -650 {lab=Y}
N 1520 -700 1560 -700 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -700 0 0 {name=M30
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 140 -500 180 -500 {lab=pb}
N 220 -550 220 -530 {lab=VPWR}
N 220 -470 220 -450 {lab=YN}
N 220 -500 260 -500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -500 0 0 {name=M31
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -500 440 -500 {lab=pb}
N 480 -550 480 -530 {lab=yna_n}
N 480 -470 480 -450 {lab=AN}
N 480 -500 520 -500 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 460 -500 0 0 {name=M32
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -500 700 -500 {lab=pbn}
N 740 -550 740 -530 {lab=YN}
N 740 -470 740 -450 {lab=yna_n}
N 740 -500 780 -500 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 720 -500 0 0 {name=M33
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -500 960 -500 {lab=nb}
N 1000 -550 1000 -530 {lab=AN}
N 1000 -470 1000 -450 {lab=yna_p}
N 1000 -500 1040 -500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 -500 0 0 {name=M34
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1180 -500 1220 -500 {lab=nbn}
N 1260 -550 1260 -530 {lab=yna_p}
N 1260 -470 1260 -450 {lab=YN}
N 1260 -500 1300 -500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 -500 0 0 {name=M35
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 1440 -500 1480 -500 {lab=pa}
N 1520 -550 1520 -530 {lab=VPWR}
N 1520 -470 1520 -450 {lab=ynz}
N 1520 -500 1560 -500 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -500 0 0 {name=M36
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 140 -300 180 -300 {lab=pbn}
N 220 -350 220 -330 {lab=ynz}
N 220 -270 220 -250 {lab=YN}
N 220 -300 260 -300 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=M37
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -300 440 -300 {lab=pan}
N 480 -350 480 -330 {lab=ynt1}
N 480 -270 480 -250 {lab=VGND}
N 480 -300 520 -300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 460 -300 0 0 {name=M38
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 660 -300 700 -300 {lab=pa}
N 740 -350 740 -330 {lab=ynt2}
N 740 -270 740 -250 {lab=ynt1}
N 740 -300 780 -300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=M39
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -300 960 -300 {lab=nbn}
N 1000 -350 1000 -330 {lab=YN}
N 1000 -270 1000 -250 {lab=ynt2}
N 1000 -300 1040 -300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 980 -300 0 0 {name=M40
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1180 -300 1220 -300 {lab=nan}
N 1260 -350 1260 -330 {lab=ynm_n}
N 1260 -270 1260 -250 {lab=VMID}
N 1260 -300 1300 -300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=M41
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1440 -300 1480 -300 {lab=nbn}
N 1520 -350 1520 -330 {lab=YN}
N 1520 -270 1520 -250 {lab=ynm_n}
N 1520 -300 1560 -300 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M42
W=0.6
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 140 -100 180 -100 {lab=pan}
N 220 -150 220 -130 {lab=VMID}
N 220 -70 220 -50 {lab=ynm_p}
N 220 -100 260 -100 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=M43
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
N 400 -100 440 -100 {lab=pbn}
N 480 -150 480 -130 {lab=ynm_p}
N 480 -70 480 -50 {lab=YN}
N 480 -100 520 -100 {lab=VPWR}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 -100 0 0 {name=M44
W=0.9
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/ipin.sym} -200 -1700 0 0 {name=p1 lab=A}
N -200 -1700 -140 -1700 {lab=A}
C {devices/ipin.sym} -200 -1640 0 0 {name=p2 lab=AN}
N -200 -1640 -140 -1640 {lab=AN}
C {devices/ipin.sym} -200 -1580 0 0 {name=p3 lab=B}
N -200 -1580 -140 -1580 {lab=B}
C {devices/ipin.sym} -200 -1520 0 0 {name=p4 lab=BN}
N -200 -1520 -140 -1520 {lab=BN}
C {devices/iopin.sym} -200 -1460 0 0 {name=p5 lab=VGND}
N -200 -1460 -140 -1460 {lab=VGND}
C {devices/iopin.sym} -200 -1400 0 0 {name=p6 lab=VMID}
N -200 -1400 -140 -1400 {lab=VMID}
C {devices/iopin.sym} -200 -1340 0 0 {name=p7 lab=VPWR}
N -200 -1340 -140 -1340 {lab=VPWR}
C {devices/opin.sym} -200 -1280 0 0 {name=p8 lab=Y}
N -200 -1280 -140 -1280 {lab=Y}
C {devices/opin.sym} -200 -1220 0 0 {name=p9 lab=YN}
N -200 -1220 -140 -1220 {lab=YN}
C {devices/lab_pin.sym} 140 -1500 0 0 {name=l0 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 220 -1550 3 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -1450 1 0 {name=l2 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 260 -1500 2 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -1500 0 0 {name=l4 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -1550 3 0 {name=l5 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 480 -1450 1 0 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -1500 2 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 -1500 0 0 {name=l8 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 740 -1550 3 0 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -1450 1 0 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 780 -1500 2 0 {name=l11 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -1500 0 0 {name=l12 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1000 -1550 3 0 {name=l13 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1000 -1450 1 0 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1040 -1500 2 0 {name=l15 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 -1500 0 0 {name=l16 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1260 -1550 3 0 {name=l17 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1260 -1450 1 0 {name=l18 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 1300 -1500 2 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1440 -1500 0 0 {name=l20 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1520 -1550 3 0 {name=l21 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 1520 -1450 1 0 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1560 -1500 2 0 {name=l23 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 -1300 0 0 {name=l24 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 220 -1350 3 0 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -1250 1 0 {name=l26 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 260 -1300 2 0 {name=l27 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -1300 0 0 {name=l28 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 480 -1350 3 0 {name=l29 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 480 -1250 1 0 {name=l30 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -1300 2 0 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 -1300 0 0 {name=l32 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 740 -1350 3 0 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -1250 1 0 {name=l34 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 -1300 2 0 {name=l35 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -1300 0 0 {name=l36 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1000 -1350 3 0 {name=l37 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 -1250 1 0 {name=l38 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1040 -1300 2 0 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 -1300 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1260 -1350 3 0 {name=l41 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1260 -1250 1 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1300 -1300 2 0 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1440 -1300 0 0 {name=l44 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 -1350 3 0 {name=l45 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 -1250 1 0 {name=l46 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1560 -1300 2 0 {name=l47 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 -1100 0 0 {name=l48 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 220 -1150 3 0 {name=l49 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -1050 1 0 {name=l50 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 260 -1100 2 0 {name=l51 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -1100 0 0 {name=l52 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 480 -1150 3 0 {name=l53 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 480 -1050 1 0 {name=l54 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -1100 2 0 {name=l55 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 -1100 0 0 {name=l56 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 740 -1150 3 0 {name=l57 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -1050 1 0 {name=l58 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 780 -1100 2 0 {name=l59 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -1100 0 0 {name=l60 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 1000 -1150 3 0 {name=l61 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 1000 -1050 1 0 {name=l62 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1040 -1100 2 0 {name=l63 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l64 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1260 -1150 3 0 {name=l65 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1260 -1050 1 0 {name=l66 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1300 -1100 2 0 {name=l67 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1440 -1100 0 0 {name=l68 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 -1150 3 0 {name=l69 sig_type=std_logic lab=ya_n}
C {devices/lab_pin.sym} 1520 -1050 1 0 {name=l70 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1560 -1100 2 0 {name=l71 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 -900 0 0 {name=l72 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 220 -950 3 0 {name=l73 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 -850 1 0 {name=l74 sig_type=std_logic lab=ya_n}
C {devices/lab_pin.sym} 260 -900 2 0 {name=l75 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 400 -900 0 0 {name=l76 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 480 -950 3 0 {name=l77 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 480 -850 1 0 {name=l78 sig_type=std_logic lab=ya_p}
C {devices/lab_pin.sym} 520 -900 2 0 {name=l79 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 660 -900 0 0 {name=l80 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 740 -950 3 0 {name=l81 sig_type=std_logic lab=ya_p}
C {devices/lab_pin.sym} 740 -850 1 0 {name=l82 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 780 -900 2 0 {name=l83 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 920 -900 0 0 {name=l84 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1000 -950 3 0 {name=l85 sig_type=std_logic lab=yz}
C {devices/lab_pin.sym} 1000 -850 1 0 {name=l86 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1040 -900 2 0 {name=l87 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l88 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 1260 -950 3 0 {name=l89 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1260 -850 1 0 {name=l90 sig_type=std_logic lab=yz}
C {devices/lab_pin.sym} 1300 -900 2 0 {name=l91 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1440 -900 0 0 {name=l92 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 1520 -950 3 0 {name=l93 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 -850 1 0 {name=l94 sig_type=std_logic lab=yt1}
C {devices/lab_pin.sym} 1560 -900 2 0 {name=l95 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 140 -700 0 0 {name=l96 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 220 -750 3 0 {name=l97 sig_type=std_logic lab=yt1}
C {devices/lab_pin.sym} 220 -650 1 0 {name=l98 sig_type=std_logic lab=yt2}
C {devices/lab_pin.sym} 260 -700 2 0 {name=l99 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -700 0 0 {name=l100 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 480 -750 3 0 {name=l101 sig_type=std_logic lab=yt2}
C {devices/lab_pin.sym} 480 -650 1 0 {name=l102 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 520 -700 2 0 {name=l103 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 660 -700 0 0 {name=l104 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 740 -750 3 0 {name=l105 sig_type=std_logic lab=ym_n}
C {devices/lab_pin.sym} 740 -650 1 0 {name=l106 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 780 -700 2 0 {name=l107 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 -700 0 0 {name=l108 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 1000 -750 3 0 {name=l109 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1000 -650 1 0 {name=l110 sig_type=std_logic lab=ym_n}
C {devices/lab_pin.sym} 1040 -700 2 0 {name=l111 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l112 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 1260 -750 3 0 {name=l113 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1260 -650 1 0 {name=l114 sig_type=std_logic lab=ym_p}
C {devices/lab_pin.sym} 1300 -700 2 0 {name=l115 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l116 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 1520 -750 3 0 {name=l117 sig_type=std_logic lab=ym_p}
C {devices/lab_pin.sym} 1520 -650 1 0 {name=l118 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1560 -700 2 0 {name=l119 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l120 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -550 3 0 {name=l121 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -450 1 0 {name=l122 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 260 -500 2 0 {name=l123 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l124 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 -550 3 0 {name=l125 sig_type=std_logic lab=yna_n}
C {devices/lab_pin.sym} 480 -450 1 0 {name=l126 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 520 -500 2 0 {name=l127 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l128 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 740 -550 3 0 {name=l129 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 740 -450 1 0 {name=l130 sig_type=std_logic lab=yna_n}
C {devices/lab_pin.sym} 780 -500 2 0 {name=l131 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l132 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1000 -550 3 0 {name=l133 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1000 -450 1 0 {name=l134 sig_type=std_logic lab=yna_p}
C {devices/lab_pin.sym} 1040 -500 2 0 {name=l135 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l136 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 1260 -550 3 0 {name=l137 sig_type=std_logic lab=yna_p}
C {devices/lab_pin.sym} 1260 -450 1 0 {name=l138 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1300 -500 2 0 {name=l139 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1440 -500 0 0 {name=l140 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1520 -550 3 0 {name=l141 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1520 -450 1 0 {name=l142 sig_type=std_logic lab=ynz}
C {devices/lab_pin.sym} 1560 -500 2 0 {name=l143 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l144 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 220 -350 3 0 {name=l145 sig_type=std_logic lab=ynz}
C {devices/lab_pin.sym} 220 -250 1 0 {name=l146 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 260 -300 2 0 {name=l147 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l148 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 480 -350 3 0 {name=l149 sig_type=std_logic lab=ynt1}
C {devices/lab_pin.sym} 480 -250 1 0 {name=l150 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 520 -300 2 0 {name=l151 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l152 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 740 -350 3 0 {name=l153 sig_type=std_logic lab=ynt2}
C {devices/lab_pin.sym} 740 -250 1 0 {name=l154 sig_type=std_logic lab=ynt1}
C {devices/lab_pin.sym} 780 -300 2 0 {name=l155 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l156 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 1000 -350 3 0 {name=l157 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1000 -250 1 0 {name=l158 sig_type=std_logic lab=ynt2}
C {devices/lab_pin.sym} 1040 -300 2 0 {name=l159 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l160 sig_type=std_logic lab=nan}
C {devices/lab_pin.sym} 1260 -350 3 0 {name=l161 sig_type=std_logic lab=ynm_n}
C {devices/lab_pin.sym} 1260 -250 1 0 {name=l162 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1300 -300 2 0 {name=l163 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1440 -300 0 0 {name=l164 sig_type=std_logic lab=nbn}
C {devices/lab_pin.sym} 1520 -350 3 0 {name=l165 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 1520 -250 1 0 {name=l166 sig_type=std_logic lab=ynm_n}
C {devices/lab_pin.sym} 1560 -300 2 0 {name=l167 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l168 sig_type=std_logic lab=pan}
C {devices/lab_pin.sym} 220 -150 3 0 {name=l169 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 -50 1 0 {name=l170 sig_type=std_logic lab=ynm_p}
C {devices/lab_pin.sym} 260 -100 2 0 {name=l171 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l172 sig_type=std_logic lab=pbn}
C {devices/lab_pin.sym} 480 -150 3 0 {name=l173 sig_type=std_logic lab=ynm_p}
C {devices/lab_pin.sym} 480 -50 1 0 {name=l174 sig_type=std_logic lab=YN}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l175 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -140 -1700 2 0 {name=l176 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -140 -1640 2 0 {name=l177 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} -140 -1580 2 0 {name=l178 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -140 -1520 2 0 {name=l179 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} -140 -1460 2 0 {name=l180 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} -140 -1400 2 0 {name=l181 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} -140 -1340 2 0 {name=l182 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -140 -1280 2 0 {name=l183 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -140 -1220 2 0 {name=l184 sig_type=std_logic lab=YN}
T {The cell carries its own taps, so the wells are on VPWR and VGND. Each literal is an NTI and one inverter.} -200 200 0 0 0.3 0.3 {}
