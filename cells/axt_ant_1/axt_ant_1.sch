v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/diode.sym} 200 -300 0 0 {name=D1
model=diode_pw2nd_05v5
area=4.2575e11
perim=2.61e6
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l1 sig_type=std_logic lab=DIODE}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l2 sig_type=std_logic lab=VNB}
C {devices/ipin.sym} 400 -400 0 0 {name=p1 lab=DIODE}
C {devices/iopin.sym} 400 -370 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 400 -340 0 0 {name=p3 lab=VMID}
C {devices/iopin.sym} 400 -310 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 400 -280 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 400 -250 0 0 {name=p6 lab=VPWR}
T {The diode is 0.65 x 0.655 um of n+ diffusion in the p-well. It conducts when DIODE falls below VNB, which drains a charge that plasma etching left on the gates of its net.} 150 -200 0 0 0.3 0.3 {}
