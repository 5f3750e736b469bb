v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 -60 -20 -40 {}
L 4 -10 -60 -10 -40 {}
L 4 -10 40 -10 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=AN dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=BN dir=in}
B 5 -12.5 57.5 -7.5 62.5 {name=VGND dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VMID dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=Y dir=out}
B 5 57.5 17.5 62.5 22.5 {name=YN dir=out}
T {A} -37 -36 0 0 0.15 0.15 {}
T {AN} -37 -16 0 0 0.15 0.15 {}
T {B} -37 4 0 0 0.15 0.15 {}
T {BN} -37 24 0 0 0.15 0.15 {}
T {Y} 37 -26 0 1 0.15 0.15 {}
T {YN} 37 14 0 1 0.15 0.15 {}
T {VPWR} -22.5 -72.5 3 0 0.15 0.15 {}
T {VMID} -12.5 -72.5 3 0 0.15 0.15 {}
T {VGND} -12.5 72.5 1 1 0.15 0.15 {}
T {MUL} -12 -6 0 0 0.2 0.2 {}
T {@symname} 45 40 0 0 0.2 0.2 {}
T {@name} 45 -50 0 0 0.2 0.2 {}
