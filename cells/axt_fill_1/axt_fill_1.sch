v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 -120 2 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 300 -100 2 0 {name=p2 lab=VMID}
C {devices/iopin.sym} 300 -80 2 0 {name=p3 lab=VNB}
C {devices/iopin.sym} 300 -60 2 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 300 -40 2 0 {name=p5 lab=VPWR}
