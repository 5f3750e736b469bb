* a master that is neither a kit device nor a subcircuit of this file
.subckt clamp a vss
xd vss a esd_clamp area=0.2
xn a vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
