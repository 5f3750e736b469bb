v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -40 20 -40 {}
L 4 20 -40 20 40 {}
L 4 20 40 -20 40 {}
L 4 -20 40 -20 -40 {}
L 4 20 -30 40 -30 {}
L 4 20 -10 40 -10 {}
L 4 20 10 40 10 {}
L 4 20 30 40 30 {}
L 4 -10 -60 -10 -40 {}
L 4 0 -60 0 -40 {}
L 4 -10 40 -10 60 {}
B 5 -12.5 57.5 -7.5 62.5 {name=VGND dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VMID dir=inout}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VPWR dir=inout}
B 5 37.5 -32.5 42.5 -27.5 {name=NY dir=out}
B 5 37.5 -12.5 42.5 -7.5 {name=PY dir=out}
B 5 37.5 7.5 42.5 12.5 {name=Y dir=out}
B 5 37.5 27.5 42.5 32.5 {name=YN dir=out}
T {NY} 36.25 -44 0 1 0.2 0.2 {}
T {PY} 36.25 -24 0 1 0.2 0.2 {}
T {Y} 36.25 -4 0 1 0.2 0.2 {}
T {YN} 36.25 16 0 1 0.2 0.2 {}
T {VPWR} -12.5 -72.5 3 0 0.15 0.15 {}
T {VMID} -2.5 -72.5 3 0 0.15 0.15 {}
T {VGND} -12.5 72.5 1 1 0.15 0.15 {}
T {@symname} 25 40 0 0 0.2 0.2 {}
T {@name} 25 -50 0 0 0.2 0.2 {}
T {spare} -17 -5 0 0 0.15 0.15 {}
