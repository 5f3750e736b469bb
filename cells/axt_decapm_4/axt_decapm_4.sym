v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 -10 -40 -10 -20 {}
L 4 0 -40 0 -20 {}
L 4 10 -40 10 -20 {}
L 4 -10 20 -10 40 {}
L 4 10 20 10 40 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -12.5 37.5 -7.5 42.5 {name=VGND dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=VMID dir=inout}
B 5 7.5 37.5 12.5 42.5 {name=VNB dir=inout}
B 5 7.5 -42.5 12.5 -37.5 {name=VPB dir=inout}
B 5 -12.5 -42.5 -7.5 -37.5 {name=VPWR dir=inout}
T {VPWR} -12.5 -52.5 3 0 0.15 0.15 {}
T {VMID} -2.5 -52.5 3 0 0.15 0.15 {}
T {VPB} 7.5 -52.5 3 0 0.15 0.15 {}
T {VGND} -12.5 52.5 1 1 0.15 0.15 {}
T {VNB} 7.5 52.5 1 1 0.15 0.15 {}
T {@symname} 25 20 0 0 0.2 0.2 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
