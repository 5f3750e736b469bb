* a multiplier that is not a number
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=nan
.ends
