source [file join [file dirname [info script]] .. template.tcl]
source [file join [file dirname [info script]] .. rows.tcl]

axt::begin axt_cyc1_1 25 {A AN VGND VMID VNB VPB VPWR Y YN}
axt::wells

# LITERALS OF A
# n0 = NTI(A), with the inverter to p0 at the cell's left edge. The li lane runs on to M11.
set origin 0.185
literal_inverter_left A
rect locali 3.055 $lane_bottom 3.835 $lane_top

# n0 down to met2 for M9
mcon 2.415 1.605
rect metal1 2.255 0.82 2.575 1.72
via1 2.415 [track_y 2]

# p0 up to met2 for M15 and M16
mcon 0.145 [track_y 3]
via1 0.145 [track_y 3]

# PASS DEVICES
# p: VPWR | M11 n0 | cyc_up | M12 n2 | Y | M10 p0 | VMID | M15 p0 | YN | M18 p2 | VPWR
# n:                   VGND | M13 n2 | Y | M9 n0  | VMID | M14 n0 | YN | M17 p2 | cyc_dn | M16 p0 | VGND
# The pairs M9/M10 and M14/M15 are split columns: the two pfet halves are joined by poly above
# the p-row and the two nfet halves below the n-row, so each pair needs one poly contact only.
set origin 0.0
pdiff 3.575 4.905 0.9
pdiff 4.615 6.60 0.6
pdiff 6.39 7.075 0.9
ndiff 4.055 4.905 0.6
ndiff 4.615 6.60 0.5 0.385
ndiff 6.39 7.655 0.6

# M11, p only
gate 3.86 4.01 $pad_bottom $full_top
hvt 3.86 4.01 0.9
pad 3.935
rect locali 3.85 $pad_top 4.02 $lane_top

# M12 and M13
gate 4.34 4.49 $full_bottom $full_top
hvt 4.34 4.49 0.9
pad 4.415
pad_to_track 4.415 1

# M10 and M9, M15 and M14
gate 5.03 5.18 0.16 $pad_top
gate 5.03 5.18 1.655 2.61
hvt 5.03 5.18 0.6
gate 5.90 6.05 0.16 1.015
gate 5.90 6.05 1.225 2.61
hvt 5.90 6.05 0.6
gate 5.03 6.05 2.46 2.61
gate 5.03 6.05 0.16 0.31
pad 5.10
pad_to_track 5.10 2
pad 6.05 1.225
pad_to_track 6.05 3 1.39

# M18 and M17
gate 6.64 6.79 $full_bottom $full_top
hvt 6.64 6.79 0.9
pad 6.84
pad_to_track 6.84 4

# M16, n only
gate 7.22 7.37 $full_bottom $pad_top
pad 7.32
pad_to_track 7.32 3

# SOURCES AND OUTPUTS
to_vpwr 3.72
to_vgnd 4.20
ncon 4.76
pcon 4.76
strip 4.76
ncon 5.57
pcon 5.57
strip 5.57
mcon 5.57 1.36
via1 5.57 1.36
ncon 6.50
pcon 6.50
strip 6.50
to_vpwr 6.93
to_vgnd 7.51

axt::pin Y locali 4.675 $pad_bottom 4.845 $pad_top signal output
axt::pin YN locali 6.415 $pad_bottom 6.585 $pad_top signal output

# LITERALS OF AN
# n2 = NTI(AN), with the inverter to p2 at the cell's right edge
set origin 8.20
literal_inverter_right AN

# n2 to met2
mcon 1.66 1.605
rect metal1 1.50 0.42 1.82 1.72
via1 1.66 [track_y 1]

# p2 to met2
mcon 2.905 [track_y 4]
via1 2.905 [track_y 4]

# MET2 TRACKS
set origin 0.0
met2_track 1 4.415 9.86
met2_track 2 2.60 5.10
met2_track 3 0.33 7.32
met2_track 4 6.84 11.105

axt::finish
