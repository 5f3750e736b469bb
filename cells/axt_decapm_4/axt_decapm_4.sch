v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=M2
W=0.87
L=1
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1
W=0.54
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 400 -440 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 400 -410 0 0 {name=p2 lab=VMID}
C {devices/iopin.sym} 400 -380 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 400 -350 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 400 -320 0 0 {name=p5 lab=VPWR}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=VNB}
T {Both gates sit on VMID, so every gate capacitance lies between VMID and a rail whether the channel is inverted or not.} 150 -120 0 0 0.3 0.3 {}
