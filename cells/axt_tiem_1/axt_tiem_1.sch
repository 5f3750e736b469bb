v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -320 400 -290 {lab=VMID}
N 400 -230 400 -200 {lab=TM}
C {devices/iopin.sym} 300 -120 2 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 400 -320 3 0 {name=p2 lab=VMID}
C {devices/iopin.sym} 300 -100 2 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 300 -80 2 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 300 -60 2 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 400 -200 1 0 {name=p6 lab=TM}
C {sky130_fd_pr/res_generic_m1.sym} 400 -260 2 0 {name=R1
W=0.14
L=0.14
model=res_generic_m1
mult=1
}
T {R1 stands for the met1 piece from the strap via to TM. It keeps TM a net of its own, so LVS can match the rmetal1 resistor that Magic extracts.} 300 -160 0 0 0.3 0.3 {}
