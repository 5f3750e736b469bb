* the second device lost its parameter value
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l= 0.15
.ends
