* m=2 on a transistor and on a subcircuit call
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 nf=1 m=2
xn y a vss vss sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15 mult=1
.ends

.subckt pair a y vdd vss
x1 a y vdd vss inv m=2
.ends
