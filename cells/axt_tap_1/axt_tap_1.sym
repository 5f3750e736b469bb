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
L 4 0 20 0 40 {}
L 4 -40 0 -20 0 {}
L 4 0 -40 0 -20 {}
B 5 -2.5 37.5 2.5 42.5 {name=VGND dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=VMID dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout}
T {VPWR} -2.5 -52.5 3 0 0.15 0.15 {}
T {VMID} -35 -14 0 0 0.15 0.15 {}
T {VGND} -2.5 52.5 1 1 0.15 0.15 {}
T {@symname} 25 20 0 0 0.2 0.2 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {tap} -10 -5 0 0 0.15 0.15 {}
