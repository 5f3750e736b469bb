source [file join [file dirname [info script]] .. template.tcl]
source [file join [file dirname [info script]] .. rows.tcl]

# The cell is wider than the tapless limit, so it ties its wells in a tap column of its own and has no
# VPB or VNB pin.
axt::begin axt_or2n_1 41 {A AN B BN VGND VMID VPWR Y YN}
axt::wells 0

set tap_left 10.62
set tap_right 11.08

# Implant bands of a logic cell, with the tap's own bands in its column
proc axt::hints {{kind logic}} {
    set w [axt::internal $axt::width]
    set t0 [axt::internal $::tap_left]
    set t1 [axt::internal $::tap_right]
    set bottom [axt::internal -0.19]
    set top [axt::internal 2.91]
    set nsdm [axt::internal $axt::nsdm_top]
    set psdm [axt::internal $axt::psdm_bottom]
    set low [axt::internal 0.19]
    set mid_low [axt::internal 0.975]
    set mid_high [axt::internal 1.395]
    set high [axt::internal 2.53]
    property MASKHINTS_NSDM "0 $bottom $t0 $nsdm $t0 $bottom $t1 $low $t0 $mid_high $t1 $high $t1 $bottom $w $nsdm"
    property MASKHINTS_PSDM "0 $psdm $t0 $top $t0 $low $t1 $mid_low $t0 $high $t1 $top $t1 $psdm $w $top"
    property MASKHINTS_HVTP "0 [axt::internal $axt::hvtp_bottom] $w [axt::internal $axt::row_height]"
    property MASKHINTS_STDCELL "0 0 $w [axt::internal $axt::row_height]"
}

# OR DEVICES
# p:                  A | M11 nbn | Y  ||  VPWR | M9 na | or_up | M23 pb | Y | M12 pb | or_p | M13 pa | B
# n: B | M15 na | or_n | M14 nbn | Y ......... | M10 pb | A
# M23 and M12 share a poly bridge above the p-row, so pb needs one poly contact for both.
set origin 0.0
ndiff 0.185 3.245 0.6
pdiff 0.865 1.835 0.9
pdiff 2.105 4.385 0.9

gate 0.47 0.62 $full_bottom $pad_top
pad 0.67
pad_to_track 0.67 2

gate 1.15 1.30 $full_bottom $full_top
hvt 1.15 1.30 0.9
pad 1.35
mcon 1.35 $pad_y
rect metal1 1.19 1.05 1.51 1.885

gate 2.39 2.54 $pad_bottom $full_top
hvt 2.39 2.54 0.9
pad 2.465
pad_to_track 2.465 2

gate 2.81 2.96 $full_bottom $full_top
hvt 2.81 2.96 0.9

gate 3.24 3.39 $pad_bottom $full_top
hvt 3.24 3.39 0.9
pad 3.315
mcon 3.315 $pad_y
rect metal1 3.155 1.05 3.475 1.56
gate 2.81 3.39 2.46 2.61

gate 3.72 3.87 $pad_bottom $full_top
hvt 3.72 3.87 0.9
pad 3.795
pad_to_track 3.795 1

# OR SOURCES AND OUTPUT
# B reaches the literal's input on met2 from the n-row end and on the n-lane from the p-row end. Track 4
# stays free above Y, where the router lands on the Y lane.
ncon 0.33
rect locali 0.245 0.395 0.415 1.855
mcon 0.33 [track_y 3]
via1 0.33 [track_y 3]
pcon 4.24
strip 4.24
mcon 4.24 $n_contact

# A from the p-row down to the n-lane
pcon 1.01
strip 1.01
mcon 1.01 $n_contact
ncon 3.10
mcon 3.10 $n_contact
rect metal1 0.865 0.49 3.245 0.63

# Y
ncon 1.69
pcon 1.69
strip 1.69
mcon 1.69 $p_contact
pcon 3.10
mcon 3.10 $p_contact
rect metal1 1.545 2.085 3.245 2.225
to_vpwr 2.25

axt::pin A locali 0.925 $pad_bottom 1.095 $pad_top signal input
axt::pin B locali 0.245 $pad_bottom 0.415 $pad_top signal input
axt::pin Y locali 1.605 $pad_bottom 1.775 $pad_top signal output

# LITERALS OF B
# pb = NTI(B), with the inverter to nbn beside the OR devices
set origin 4.655
literal_inverter_left

# nbn to M11/M14 on the met1 lane above the pads, and up to met2 for the NOR devices
mcon 0.145 1.815
via1 0.145 [track_y 4]
rect metal1 -0.015 1.70 0.305 2.30

# pb to M12 on the met1 lane over the pads, and to met2 for the NOR devices
mcon 0.485 $pad_y
rect metal1 0.345 1.05 0.625 1.56
mcon 2.415 1.605
rect metal1 2.255 1.49 2.575 1.90
via1 2.415 [track_y 3]

set origin 0.0
rect metal1 6.16 1.05 6.48 1.90
via1 6.32 [track_y 3]
met2_track 3 0.33 6.32
rect metal1 1.19 1.745 4.96 1.885
rect metal1 3.155 1.42 5.28 1.56
rect metal1 4.095 0.49 6.465 0.63

# TRACK CHANGES
# pa and na come from the literals of AN on tracks 3 and 4 and leave for the OR devices on tracks 1
# and 2, while pb and nbn pass the other way. Each pair swaps through met1, one net on a bend above or
# below the other's step.
set change {pa 8.05 pb 8.51 pa_up 8.97 na 9.43 nbn 9.89 na_up 10.35}
proc step_x {name} {
    return [dict get $::change $name]
}

via1 [step_x pa] [track_y 1]
rect metal1 [expr {[step_x pa] - 0.16}] 0.42 [expr {[step_x pa] + 0.16}] 2.225
rect metal1 [expr {[step_x pa] - 0.16}] 2.085 [expr {[step_x pa_up] + 0.16}] 2.225
rect metal1 [expr {[step_x pa_up] - 0.16}] 1.64 [expr {[step_x pa_up] + 0.16}] 2.225
via1 [step_x pa_up] [track_y 3]

via1 [step_x pb] [track_y 3]
rect metal1 [expr {[step_x pb] - 0.16}] 0.42 [expr {[step_x pb] + 0.16}] 1.90
via1 [step_x pb] [track_y 1]

via1 [step_x na] [track_y 2]
rect metal1 [expr {[step_x na] - 0.16}] 0.49 [expr {[step_x na] + 0.16}] 1.08
rect metal1 [expr {[step_x na] - 0.16}] 0.49 [expr {[step_x na_up] + 0.16}] 0.63
rect metal1 [expr {[step_x na_up] - 0.16}] 0.49 [expr {[step_x na_up] + 0.16}] 2.30
via1 [step_x na_up] [track_y 4]

via1 [step_x nbn] [track_y 4]
rect metal1 [expr {[step_x nbn] - 0.16}] 0.82 [expr {[step_x nbn] + 0.16}] 2.30
via1 [step_x nbn] [track_y 2]

met2_track 1 3.795 [step_x pa]
met2_track 2 0.67 [step_x na]
met2_track 3 7.07 [step_x pb]
met2_track 4 4.80 [step_x nbn]

# WELL TAPS
set origin $tap_left
rect psubdiff 0.135 0.345 0.325 0.755
axt::contact psc [X 0.23] 0.55
rect locali 0.145 0.0 0.315 0.715
rect nsubdiff 0.135 1.655 0.325 2.405
axt::contact nsc [X 0.23] 1.86
axt::contact nsc [X 0.23] 2.20
rect locali 0.145 1.695 0.315 $axt::row_height

# LITERALS OF AN
# pa = NTI(AN), with the inverter to na beside the NOR devices
set origin 11.25
literal_inverter_right

# pa and na up to met2 for the OR devices; pa's via sits over the tap column so that track 3 is free
# above the AN input, where the router lands on a met1 stub of the input's contact
mcon 0.145 [track_y 4]
mcon 2.905 [track_y 4]
via1 2.905 [track_y 4]

# na to M19 at pad level, pa to M21/M16 on the met1 lane
mcon 2.905 $pad_y
mcon 2.565 1.535

set origin 0.0
rect metal1 10.69 2.055 11.54 2.285
rect metal1 10.69 1.64 11.01 2.285
via1 10.85 [track_y 3]
rect metal1 11.70 1.28 11.84 1.90
met2_track 3 [step_x pa_up] 10.85

# AN on track 3 to the right edge, a met2 landing that the router reaches without crossing a rail
via1 11.77 [track_y 3]
met2_track 3 11.77 18.70
met2_track 4 [step_x na_up] 14.155
met2_track 1 [step_x pb] 16.42
met2_track 2 [step_x nbn] 18.205

# NOR DEVICES
# p:                   AN | M17 nbn | YN | M22 pb | nor_p ............ | M21 pa | BN
# n: BN | M19 na | nor_n | M20 nbn | YN | M18 pb | AN  ||  VGND | M16 pa | nor_dn | M24 nbn | YN
ndiff 14.575 17.095 0.6
ndiff 17.365 18.695 0.6
pdiff 15.255 18.085 0.9

gate 14.86 15.01 $full_bottom $pad_top
pad 15.06
mcon 15.06 $pad_y
rect metal1 14.01 1.05 15.205 1.28

gate 15.54 15.69 $full_bottom $full_top
hvt 15.54 15.69 0.9
pad 15.74
pad_to_track 15.74 2

gate 16.22 16.37 $full_bottom $full_top
hvt 16.22 16.37 0.9
pad 16.42
pad_to_track 16.42 1

gate 17.65 17.80 $full_bottom $full_top
hvt 17.65 17.80 0.9
pad 17.725
mcon 17.725 $pad_y
rect metal1 17.565 1.05 17.885 1.56
rect metal1 13.67 1.42 17.885 1.56

gate 18.13 18.28 $full_bottom $pad_top
pad 18.205
pad_to_track 18.205 2

# NOR SOURCES AND OUTPUT
# BN on met2 from the n-row end to the p-row end
ncon 14.72
rect locali 14.635 0.395 14.805 2.255
mcon 14.72 [track_y 4]
via1 14.72 [track_y 4]
pcon 17.94
mcon 17.94 [track_y 4]
via1 17.94 [track_y 4]
met2_track 4 14.72 17.94

# AN: p-row to the n-row strip over nor_p, and down to the n-lane to the literal's input. Track 1 is
# free beside the n-row contact, where the router lands.
pcon 15.40
strip 15.40
mcon 15.40 $n_contact
mcon 15.40 $p_contact
ncon 16.95
rect locali 16.865 0.395 17.035 2.32
mcon 16.95 $p_contact
rect metal1 15.255 2.085 17.095 2.225
rect metal1 11.525 0.49 15.545 0.63

# YN: the second n-row contact joins the strip on the met1 lane above the pads
ncon 16.08
pcon 16.08
strip 16.08
mcon 16.08 1.815
ncon 18.55
rect locali 18.465 0.395 18.635 1.90
mcon 18.55 1.815
rect metal1 15.935 1.745 18.695 1.885

to_vgnd 17.51

axt::pin AN locali 15.315 $pad_bottom 15.485 $pad_top signal input
axt::pin BN locali 14.635 $pad_bottom 14.805 $pad_top signal input
axt::pin YN locali 15.995 $pad_bottom 16.165 $pad_top signal output

axt::finish
