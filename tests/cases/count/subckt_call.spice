* two inverters called from a buffer, and one more transistor at the top
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.subckt buf a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
xkeep y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
.end
