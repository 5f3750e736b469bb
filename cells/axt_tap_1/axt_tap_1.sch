v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 300 -120 2 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 300 -100 2 0 {name=p2 lab=VMID}
C {devices/iopin.sym} 300 -80 2 0 {name=p3 lab=VPWR}
T {The ptap and ntap are wires to LVS, so the cell holds no device.} 300 -40 0 0 0.3 0.3 {}
