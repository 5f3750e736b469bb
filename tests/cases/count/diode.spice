* a kit diode holds no transistor
.subckt clamp a vss
xd vss a sky130_fd_pr__diode_pw2nd_05v5 area=0.2
xn a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
