v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 300 -260 380 -260 {lab=A}
N 380 -320 380 -260 {lab=A}
N 380 -260 380 -200 {lab=A}
N 420 -380 420 -350 {lab=VPWR}
N 420 -320 480 -320 {lab=VPB}
N 420 -290 420 -260 {lab=Y}
N 420 -260 420 -230 {lab=Y}
N 420 -260 540 -260 {lab=Y}
N 420 -200 480 -200 {lab=VNB}
N 420 -170 420 -140 {lab=VGND}
C {devices/ipin.sym} 300 -260 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 420 -140 1 0 {name=p2 lab=VGND}
C {devices/iopin.sym} 300 -120 2 0 {name=p3 lab=VMID}
C {devices/iopin.sym} 480 -200 0 0 {name=p4 lab=VNB}
C {devices/iopin.sym} 480 -320 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} 420 -380 3 0 {name=p6 lab=VPWR}
C {devices/opin.sym} 540 -260 0 0 {name=p7 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -320 0 0 {name=M2
W=0.42
L=2
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M1
W=0.5
L=0.35
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
T {VMID passes through the cell on the strap and has no device here.} 300 -100 0 0 0.3 0.3 {}
