source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_and2n_1 29 {A AN B BN VGND VMID VNB VPB VPWR Y YN}
axt::wells

# ROWS AND LANES
# Every nfet sits on y = 0.285 and every pfet under y = 2.385, so all diffusion contacts of a row
# share one height and the met1 lanes can land on them directly.
set n_bottom 0.285
set p_top 2.385
set n_contact 0.56          ;# n-row contacts and the met1 n-lane
set p_contact 2.155         ;# p-row contacts and the met1 p-lane
set pad_y 1.165             ;# poly contacts, one row between the diffusions (licon.9, licon.14)
set pad_bottom 1.0
set pad_top 1.33
set lane_bottom 1.52        ;# li lane above the poly contacts
set lane_top 1.69
set low_lane_bottom 1.42    ;# met1 lanes between the poly contacts and the p-lane
set high_lane_bottom 1.745

# CONTACT AND VIA SIZES
set contact_half 0.085      ;# licon and mcon, as axt::contact draws them
set pad_half 0.135          ;# poly around a licon (licon.8)
set end_cap 0.13            ;# gate poly past the diffusion (poly.8)
set li_reach 0.165          ;# li past a diffusion contact's centre along the row's height
set lane_half 0.07          ;# met1 lanes and met2 tracks
set via_half 0.13           ;# via1 pads, as axt::via1 draws them
set met2_space 0.14

# MET2 TRACKS
# Tracks 2 and 3 put a via1 pad one met2 space from the VMID strap, and track 1 one space below track 2's pads.
set strap_bottom [expr {$axt::strap_y - $axt::strap_width / 2}]
set strap_top [expr {$axt::strap_y + $axt::strap_width / 2}]
set track_2 [expr {$strap_bottom - $met2_space - $via_half}]
set track_3 [expr {$strap_top + $met2_space + $via_half}]
set track_1 [expr {$track_2 - 2 * $via_half - $met2_space}]
set track [list 1 $track_1 2 $track_2 3 $track_3]

proc li_column {x y1 y2} {
    axt::rect locali [expr {$x - $::contact_half}] $y1 [expr {$x + $::contact_half}] $y2
}

proc ndiff {x1 x2 width} {
    axt::rect ndiff $x1 $::n_bottom $x2 [expr {$::n_bottom + $width}]
}

proc pdiff {x1 x2 width} {
    axt::rect pdiff $x1 [expr {$::p_top - $width}] $x2 $::p_top
}

proc ncon {x} {
    axt::contact ndc $x $::n_contact
    li_column $x [expr {$::n_contact - $::li_reach}] [expr {$::n_contact + $::li_reach}]
}

proc pcon {x} {
    axt::contact pdc $x $::p_contact
    li_column $x [expr {$::p_contact - $::li_reach}] [expr {$::p_contact + $::li_reach}]
}

# Contact from the diffusion straight to a rail
proc to_vgnd {x} {
    ncon $x
    li_column $x 0 [expr {$::n_contact + $::li_reach}]
}

proc to_vpwr {x} {
    pcon $x
    li_column $x [expr {$::p_contact - $::li_reach}] $axt::row_height
}

# li from an n-row contact to a p-row contact
proc strip {x} {
    li_column $x [expr {$::n_contact - $::li_reach}] [expr {$::p_contact + $::li_reach}]
}

# Gate poly; y1 and y2 cover the diffusions it crosses with their end caps
proc gate {x1 x2 y1 y2} {
    axt::rect poly $x1 $y1 $x2 $y2
}

proc hvt {x1 x2 width} {
    axt::rect pfethvt $x1 [expr {$::p_top - $width}] $x2 $::p_top
}

proc pad {x} {
    axt::rect poly [expr {$x - $::pad_half}] $::pad_bottom [expr {$x + $::pad_half}] $::pad_top
    pad_contact $x
}

proc pad_contact {x} {
    axt::contact pc $x $::pad_y
    li_column $x $::pad_bottom $::pad_top
}

proc track_y {number} {
    return [dict get $::track $number]
}

# Poly contact to a met2 track
proc pad_to_track {x number} {
    set y [track_y $number]
    axt::mcon $x $::pad_y
    axt::rect metal1 [expr {$x - 0.16}] [expr {min($y - $::via_half, $::pad_y - 0.115)}] \
        [expr {$x + 0.16}] [expr {max($y + $::via_half, $::pad_y + 0.115)}]
    axt::via1 $x $y
}

proc met2_track {number x1 x2} {
    set y [track_y $number]
    axt::rect metal2 $x1 [expr {$y - $::lane_half}] $x2 [expr {$y + $::lane_half}]
}

proc met1_lane {x1 x2 y} {
    axt::rect metal1 $x1 [expr {$y - $::lane_half}] $x2 [expr {$y + $::lane_half}]
}

proc met1_n_lane {x1 x2} {
    met1_lane $x1 $x2 $::n_contact
}

proc met1_p_lane {x1 x2} {
    met1_lane $x1 $x2 $::p_contact
}

proc met1_low_lane {x1 x2} {
    met1_lane $x1 $x2 [expr {$::low_lane_bottom + $::lane_half}]
}

proc met1_high_lane {x1 x2} {
    met1_lane $x1 $x2 [expr {$::high_lane_bottom + $::lane_half}]
}

set full_bottom [expr {$n_bottom - $end_cap}]
set full_top [expr {$p_top + $end_cap}]

# AND DEVICES
# n: Y | M11 nbn | A    and    Y | M12 pb | and_n | M13 pa | B
# p: B | M15 na | and_p | M14 nbn | Y | M10 pb | A
ndiff 0.805 1.525 0.6
ndiff 1.795 3.105 0.6
pdiff 0.185 2.765 0.9
gate 0.47 0.62 $pad_bottom $full_top
hvt 0.47 0.62 0.9
foreach {x1 x2} {1.09 1.24 2.08 2.23} {
    gate $x1 $x2 $full_bottom $full_top
    hvt $x1 $x2 0.9
}
gate 2.63 2.78 $full_bottom $pad_top
axt::rect poly 2.63 $pad_bottom 3.435 $pad_top

ncon 0.95
ncon 1.38
ncon 1.94
ncon 2.96
pcon 0.33
pcon 1.94
pcon 2.62

# AND GATES
pad 0.50
pad 1.04
pad 2.28
pad 3.30
pad_to_track 1.04 2

# na from the literal on the low met1 lane
axt::mcon 0.50 $pad_y
axt::rect metal1 0.355 1.05 0.645 1.56
met1_low_lane 0.355 3.86
axt::mcon 3.86 1.49

# pb along the poly-contact row, up to met2 past the na contact
axt::mcon 2.28 $pad_y
axt::rect metal1 2.28 1.095 4.33 1.235
axt::rect metal1 4.17 1.05 4.49 1.90
axt::via1 4.33 [track_y 3]

# AND OUTPUT Y
# Y runs on met2 track 1 to its pull-down beside the literals of A.
strip 1.94
axt::mcon 0.95 $n_contact
axt::mcon 1.94 $n_contact
met1_n_lane 0.95 1.94
axt::via1 1.45 [track_y 1]
met2_track 1 1.45 6.2

# AND INPUT A
strip 1.38
strip 2.62
axt::mcon 1.38 $p_contact
axt::mcon 2.62 $p_contact
met1_p_lane 1.38 2.62
axt::mcon 2.62 $n_contact
met1_n_lane 2.62 5.04

# AND INPUT B
strip 2.96
li_column 0.33 1.70 [expr {$p_contact + $li_reach}]
axt::rect locali 2.875 1.70 3.135 1.93
axt::mcon 0.33 1.815
axt::mcon 3.05 1.815
met1_high_lane 0.33 3.05

# LITERALS OF A AND THE PULL-DOWN OF Y
# n: pa | M4 na | VGND | M2 A | na | M2 A | VGND | M23 pb | ydn | M9 na | Y
# p: pa | M3 na | VPWR | M1 A (L = 2) | na
ndiff 3.375 3.955 0.42
ndiff 3.955 5.26 0.5
ndiff 5.26 6.345 0.6
pdiff 3.375 4.06 0.9
pdiff 3.995 6.49 0.42
gate 3.66 3.81 $full_bottom $full_top
hvt 3.66 3.81 0.9
gate 4.205 4.555 $full_bottom 1.965
gate 4.835 5.185 $full_bottom 1.965
gate 4.205 6.205 1.835 $full_top
hvt 4.205 6.205 0.42
gate 5.51 5.66 $full_bottom $pad_top
gate 5.91 6.06 $full_bottom $pad_top

ncon 3.52
pcon 3.52
strip 3.52
to_vgnd 3.95
to_vpwr 3.95
ncon 4.695
to_vgnd 5.325
pcon 6.345
ncon 6.2

# na from both rows to the inverter gate, M9 and the li lane
pad 3.86
pad 6.02
li_column 3.86 $pad_bottom $lane_top
li_column 4.695 0.395 $lane_top
li_column 6.345 $pad_bottom 2.32
axt::rect locali 3.775 $lane_bottom 6.43 $lane_top
axt::rect locali 5.935 $pad_bottom 6.43 $pad_top

# pa from the strip to the AND gate M13
axt::rect locali 3.215 $pad_bottom 3.605 $pad_top

# A
pad_contact 5.04
axt::mcon 5.04 $pad_y
axt::rect metal1 4.895 0.445 5.185 1.28

# pb down from met2 to M23
pad 5.54
axt::mcon 5.54 $pad_y
axt::rect metal1 5.395 1.05 5.685 1.90
axt::via1 5.54 [track_y 3]

# Y from met2 track 1
axt::mcon 6.2 $n_contact
axt::via1 6.2 [track_y 1]

# pa to the NAND on the low met1 lane
axt::mcon 3.52 $p_contact
met1_p_lane 3.52 6.05
axt::rect metal1 5.85 $low_lane_bottom 6.05 2.225
met1_low_lane 5.85 9.085

# NAND DEVICES
# n: AN | M17 nbn | YN | M22 pb | nand_n | M21 pa | BN
# p: BN | M19 na | nand_p | M20 nbn | YN    and    AN | M18 pb | YN | M16 pa | ynup | M24 nbn | VPWR
ndiff 7.185 9.455 0.6
pdiff 6.76 8.035 0.9
pdiff 8.305 9.865 0.9
gate 7.045 7.195 $pad_bottom $full_top
hvt 7.045 7.195 0.9
axt::rect poly 6.385 $pad_bottom 7.195 $pad_top
foreach {x1 x2} {7.47 7.62 8.59 8.74 9.02 9.17} {
    gate $x1 $x2 $full_bottom $full_top
    hvt $x1 $x2 0.9
}
gate 9.43 9.58 $pad_bottom $full_top
hvt 9.43 9.58 0.9

pcon 6.905
ncon 7.33
ncon 7.89
pcon 7.89
pcon 8.45
pcon 8.88
to_vpwr 9.72
ncon 9.31

# NAND GATES
# M19 takes na straight from the literal's p-row contact.
pad 6.52
axt::rect locali 6.26 $pad_bottom 6.605 $pad_top
pad 7.545
pad 8.57
pad 9.085
pad 9.565
pad_to_track 7.545 2

# pa from the low met1 lane
li_column 9.085 $pad_top 1.58
axt::mcon 9.085 1.49

# pb from met2, clear of the pa contact and of the AN pin
axt::rect locali 8.485 $pad_bottom 8.83 $pad_top
axt::mcon 8.745 1.085
axt::rect metal1 8.745 1.03 9.53 1.17
axt::rect metal1 9.37 1.03 9.69 1.90
axt::via1 9.53 [track_y 3]

# nbn to M24 on li from the literal of BN
li_column 9.565 $pad_top $lane_top
axt::rect locali 9.48 $lane_bottom 10.37 $lane_top

# NAND OUTPUT YN
# YN and AN keep the p-row free above their strips, where the block router lands a via1. The mcon
# on the second YN contact sits east of it, on the router's li grid (x = 0.23 + 0.46 k, y = 0.17 +
# 0.34 k), because a router mcon that half overlaps ours fails ct.1 in the routed block.
strip 7.89
li_column 8.88 1.79 2.32
axt::rect locali 8.795 1.785 9.055 1.955
axt::mcon 7.89 1.815
axt::mcon 8.97 1.87
met1_high_lane 7.89 8.97

# NAND INPUT AN
# AN steps left past the pb contact on its way between the rows.
li_column 8.45 0.395 0.75
axt::rect locali 8.145 0.58 8.535 0.75
li_column 8.23 0.58 1.75
axt::rect locali 8.145 1.58 8.535 1.75
li_column 8.45 1.58 2.32
axt::mcon 7.33 $n_contact
axt::mcon 8.45 $n_contact
met1_n_lane 7.33 8.45

# NAND INPUT BN
# BN runs under AN on met2 from the M19 contact, which li brings down past the diffusion.
li_column 6.905 0.475 2.32
axt::rect locali 6.74 0.475 6.99 0.75
axt::mcon 6.825 $n_contact
axt::via1 6.825 [track_y 1]
met2_track 1 6.825 9.31
axt::via1 9.31 [track_y 1]
axt::mcon 9.31 $n_contact
met1_n_lane 9.31 10.575

# LITERALS OF BN
# n: VGND | M6 BN | nbn | M6 BN | VGND    and    VGND | M8 nbn | pb
# p: nbn | M5 BN (L = 2) | VPWR | M7 nbn | pb
ndiff 10.14 11.69 0.5
ndiff 12.47 13.19 0.42
pdiff 10.14 12.7 0.42
pdiff 12.5 13.19 0.9
gate 10.425 10.775 $full_bottom 1.965
gate 11.055 11.405 $full_bottom 1.965
gate 10.425 12.425 1.835 $full_top
hvt 10.425 12.425 0.42
gate 12.755 12.905 $full_bottom $full_top
hvt 12.755 12.905 0.9

to_vgnd 10.285
pcon 10.285
ncon 10.915
to_vgnd 11.545
to_vgnd 12.615
to_vpwr 12.615
ncon 13.045
pcon 13.045
strip 13.045

# nbn to the inverter gate, the li lane and met2
pad 12.705
li_column 12.705 $pad_bottom $lane_top
li_column 10.915 0.395 $lane_top
li_column 10.285 $lane_bottom 2.32
axt::rect locali 10.2 $lane_bottom 12.79 $lane_top
axt::mcon 11.8 1.605
axt::rect metal1 11.64 0.82 11.96 1.72
axt::via1 11.8 [track_y 2]
met2_track 2 1.04 11.8

# pb to met2
axt::mcon 13.045 [track_y 3]
axt::via1 13.045 [track_y 3]
met2_track 3 4.33 13.045

# BN
pad_contact 10.575
axt::mcon 10.575 $pad_y
axt::rect metal1 10.415 0.445 10.735 1.28

# PINS
axt::pin A locali 4.955 $pad_bottom 5.125 $pad_top signal input
axt::pin AN locali 8.145 1.02 8.315 1.35 signal input
axt::pin B locali 2.875 1.02 3.045 1.35 signal input
axt::pin BN locali 10.49 $pad_bottom 10.66 $pad_top signal input
axt::pin Y locali 1.855 1.02 2.025 1.35 signal output
axt::pin YN locali 7.805 1.02 7.975 1.35 signal output

axt::finish
