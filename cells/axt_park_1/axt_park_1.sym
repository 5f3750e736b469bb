v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 -60 50 -40 50 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 -20 -80 -20 -60 {}
L 4 -10 -80 -10 -60 {}
L 4 0 -80 0 -60 {}
L 4 -10 60 -10 80 {}
L 4 0 60 0 80 {}
B 4 -40 -60 40 60 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=A dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=AN dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=P dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=PN dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=SLEEP dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=SLEEPN dir=in}
B 5 -12.5 77.5 -7.5 82.5 {name=VGND dir=inout}
B 5 -12.5 -82.5 -7.5 -77.5 {name=VMID dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VNB dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VPB dir=inout}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=Y dir=out}
B 5 57.5 17.5 62.5 22.5 {name=YN dir=out}
T {A} -37 -56 0 0 0.15 0.15 {}
T {AN} -37 -36 0 0 0.15 0.15 {}
T {P} -37 -16 0 0 0.15 0.15 {}
T {PN} -37 4 0 0 0.15 0.15 {}
T {SLEEP} -37 24 0 0 0.15 0.15 {}
T {SLEEPN} -37 44 0 0 0.15 0.15 {}
T {Y} 37 -26 0 1 0.15 0.15 {}
T {YN} 37 14 0 1 0.15 0.15 {}
T {VPWR} -22.5 -92.5 3 0 0.15 0.15 {}
T {VMID} -12.5 -92.5 3 0 0.15 0.15 {}
T {VPB} -2.5 -92.5 3 0 0.15 0.15 {}
T {VGND} -12.5 92.5 1 1 0.15 0.15 {}
T {VNB} -2.5 92.5 1 1 0.15 0.15 {}
T {PARK} -14 -6 0 0 0.2 0.2 {}
T {@symname} 45 60 0 0 0.2 0.2 {}
T {@name} 45 -70 0 0 0.2 0.2 {}
