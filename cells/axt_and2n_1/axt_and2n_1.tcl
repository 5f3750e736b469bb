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
set track {1 0.55 2 0.95 3 1.77}           ;# met2 tracks clear of the VMID strap
set m1_bottom 1.42          ;# met1 lanes between the poly contacts and the p-lane
set m2_bottom 1.745

proc ndiff {x1 x2 width} {
    axt::rect ndiff $x1 $::n_bottom $x2 [expr {$::n_bottom + $width}]
}

proc pdiff {x1 x2 width} {
    axt::rect pdiff $x1 [expr {$::p_top - $width}] $x2 $::p_top
}

proc ncon {x} {
    axt::contact ndc $x $::n_contact
    axt::rect locali [expr {$x - 0.085}] 0.395 [expr {$x + 0.085}] 0.725
}

proc pcon {x} {
    axt::contact pdc $x $::p_contact
    axt::rect locali [expr {$x - 0.085}] 1.99 [expr {$x + 0.085}] 2.32
}

# Contact from the diffusion straight to a rail
proc to_vgnd {x} {
    ncon $x
    axt::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.725
}

proc to_vpwr {x} {
    pcon $x
    axt::rect locali [expr {$x - 0.085}] 1.99 [expr {$x + 0.085}] 2.72
}

# li from an n-row contact to a p-row contact
proc strip {x} {
    axt::rect locali [expr {$x - 0.085}] 0.395 [expr {$x + 0.085}] 2.32
}

# Gate poly; y1 and y2 cover the diffusions it crosses with their end caps
proc gate {x1 x2 y1 y2} {
    axt::rect poly $x1 $y1 $x2 $y2
}

proc hvt {x1 x2 width} {
    axt::rect pfethvt $x1 [expr {$::p_top - $width}] $x2 $::p_top
}

proc pad {x} {
    axt::rect poly [expr {$x - 0.135}] $::pad_bottom [expr {$x + 0.135}] $::pad_top
    pad_contact $x
}

proc pad_contact {x} {
    axt::contact pc $x $::pad_y
    axt::rect locali [expr {$x - 0.085}] $::pad_bottom [expr {$x + 0.085}] $::pad_top
}

proc track_y {number} {
    return [dict get $::track $number]
}

# Poly contact to a met2 track
proc pad_to_track {x number} {
    set y [track_y $number]
    axt::mcon $x $::pad_y
    axt::rect metal1 [expr {$x - 0.16}] [expr {min($y - 0.13, $::pad_y - 0.115)}] \
        [expr {$x + 0.16}] [expr {max($y + 0.13, $::pad_y + 0.115)}]
    axt::via1 $x $y
}

proc met2_track {number x1 x2} {
    set y [track_y $number]
    axt::rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

proc n_lane {x1 x2} {
    axt::rect metal1 $x1 0.49 $x2 0.63
}

proc p_lane {x1 x2} {
    axt::rect metal1 $x1 2.085 $x2 2.225
}

proc m1_lane {x1 x2} {
    axt::rect metal1 $x1 $::m1_bottom $x2 [expr {$::m1_bottom + 0.14}]
}

proc m2_lane {x1 x2} {
    axt::rect metal1 $x1 $::m2_bottom $x2 [expr {$::m2_bottom + 0.14}]
}

set full_bottom [expr {$n_bottom - 0.13}]
set full_top [expr {$p_top + 0.13}]

# AND DEVICES
# n: VGND | M9 na | Y | M11 nbn | A    and    Y | M12 pb | and_n | M13 pa | B
# p: B | M15 na | and_p | M14 nbn | Y | M10 pb | A
ndiff 0.185 1.525 0.6
ndiff 1.795 3.225 0.6
pdiff 0.185 2.765 0.9
foreach {x1 x2} {0.47 0.62 1.09 1.24 2.08 2.23} {
    gate $x1 $x2 $full_bottom $full_top
    hvt $x1 $x2 0.9
}
gate 2.75 2.90 $full_bottom $pad_top
axt::rect poly 2.75 $pad_bottom 3.555 $pad_top

to_vgnd 0.33
ncon 0.95
ncon 1.38
ncon 1.94
ncon 3.08
pcon 0.33
pcon 1.94
pcon 2.62

# AND GATES
pad 0.50
pad 1.04
pad 2.28
pad 3.42
pad_to_track 1.04 2

# na from the literal on the M1 lane
axt::mcon 0.50 $pad_y
axt::rect metal1 0.355 1.05 0.645 1.56
m1_lane 0.355 3.98
axt::mcon 3.98 1.49

# pb along the poly-contact row, up to met2 past the na contact
axt::mcon 2.28 $pad_y
axt::rect metal1 2.28 1.095 4.45 1.235
axt::rect metal1 4.29 1.05 4.61 1.90
axt::via1 4.45 [track_y 3]

# AND OUTPUT Y
strip 1.94
axt::mcon 0.95 $n_contact
axt::mcon 1.94 $n_contact
n_lane 0.95 1.94

# AND INPUT A
strip 1.38
strip 2.62
axt::mcon 1.38 $p_contact
axt::mcon 2.62 $p_contact
p_lane 1.38 2.62
axt::mcon 2.62 $n_contact
n_lane 2.62 5.16

# AND INPUT B
strip 3.08
axt::rect locali 0.245 1.70 0.415 2.32
axt::mcon 0.33 1.815
axt::mcon 3.08 1.815
m2_lane 0.33 3.08

# LITERALS OF A
# n: pa | M4 na | VGND | M2 A | na | M2 A | VGND
# p: pa | M3 na | VPWR | M1 A (L = 2) | na
ndiff 3.495 4.075 0.42
ndiff 4.075 5.59 0.5
pdiff 3.495 4.18 0.9
pdiff 4.115 6.61 0.42
gate 3.78 3.93 $full_bottom $full_top
hvt 3.78 3.93 0.9
gate 4.325 4.675 $full_bottom 1.965
gate 4.955 5.305 $full_bottom 1.965
gate 4.325 6.325 1.835 $full_top
hvt 4.325 6.325 0.42

ncon 3.64
pcon 3.64
strip 3.64
to_vgnd 4.07
to_vpwr 4.07
ncon 4.815
to_vgnd 5.445
pcon 6.465

# na from both rows to the inverter gate and the li lane
pad 3.98
axt::rect locali 3.895 $pad_bottom 4.065 $lane_top
axt::rect locali 4.73 0.395 4.90 $lane_top
axt::rect locali 6.38 $pad_bottom 6.55 2.32
axt::rect locali 3.895 $lane_bottom 6.55 $lane_top

# pa from the strip to the AND gate M13
axt::rect locali 3.335 $pad_bottom 3.725 $pad_top

# A
pad_contact 5.16
axt::mcon 5.16 $pad_y
axt::rect metal1 5.015 0.445 5.305 1.28

# pa to the NAND on the M1 lane
axt::mcon 3.64 $p_contact
p_lane 3.64 6.10
axt::rect metal1 5.90 $m1_bottom 6.10 2.225
m1_lane 5.90 9.39

# NAND DEVICES
# n: AN | M17 nbn | YN | M22 pb | nand_n | M21 pa | BN
# p: BN | M19 na | nand_p | M20 nbn | YN    and    AN | M18 pb | YN | M16 pa | VPWR
ndiff 7.305 9.69 0.6
pdiff 6.88 8.155 0.9
pdiff 8.425 9.69 0.9
gate 7.165 7.315 $pad_bottom $full_top
hvt 7.165 7.315 0.9
axt::rect poly 6.505 $pad_bottom 7.315 $pad_top
foreach {x1 x2} {7.59 7.74 8.71 8.86 9.255 9.405} {
    gate $x1 $x2 $full_bottom $full_top
    hvt $x1 $x2 0.9
}

pcon 7.025
ncon 7.45
ncon 8.01
pcon 8.01
pcon 8.57
pcon 9.06
to_vpwr 9.545
ncon 9.545

# NAND GATES
# M19 takes na straight from the literal's p-row contact.
pad 6.64
axt::rect locali 6.38 $pad_bottom 6.725 $pad_top
pad 7.665
pad 8.91
pad 9.39
pad_to_track 7.665 2

# pa is contacted from the M1 lane, so pb can pass under it to met2 east of the gate
axt::rect locali 9.305 $pad_top 9.475 1.58
axt::mcon 9.39 1.49
axt::mcon 8.91 $pad_y
axt::rect metal1 8.91 1.095 9.835 1.235
axt::rect metal1 9.675 1.05 9.995 1.90
axt::via1 9.835 [track_y 3]

# NAND OUTPUT YN
# YN and AN keep the p-row free above their strips, where the block router lands a via1.
strip 8.01
axt::rect locali 8.975 1.79 9.145 2.32
axt::mcon 8.01 1.815
axt::mcon 9.06 1.875
m2_lane 8.01 9.06

# NAND INPUT AN
strip 8.57
axt::mcon 7.45 $n_contact
axt::mcon 8.57 $n_contact
n_lane 7.45 8.57

# NAND INPUT BN
# BN runs under AN on met2 from the M19 contact, which li brings down past the diffusion.
axt::rect locali 6.94 0.475 7.11 2.32
axt::rect locali 6.86 0.475 7.11 0.75
axt::mcon 6.945 $n_contact
axt::via1 6.945 [track_y 1]
met2_track 1 6.945 9.84
axt::via1 9.84 [track_y 1]
axt::rect locali 9.46 0.395 9.925 0.725
axt::mcon 9.84 $n_contact
n_lane 9.84 10.475

# LITERALS OF BN
# n: VGND | M6 BN | nbn | M6 BN | VGND    and    VGND | M8 nbn | pb
# p: nbn | M5 BN (L = 2) | VPWR | M7 nbn | pb
ndiff 10.04 11.59 0.5
ndiff 12.37 13.09 0.42
pdiff 10.04 12.60 0.42
pdiff 12.40 13.09 0.9
gate 10.325 10.675 $full_bottom 1.965
gate 10.955 11.305 $full_bottom 1.965
gate 10.325 12.325 1.835 $full_top
hvt 10.325 12.325 0.42
gate 12.655 12.805 $full_bottom $full_top
hvt 12.655 12.805 0.9

to_vgnd 10.185
pcon 10.185
ncon 10.815
to_vgnd 11.445
to_vgnd 12.515
to_vpwr 12.515
ncon 12.945
pcon 12.945
strip 12.945

# nbn to the inverter gate, the li lane and met2
pad 12.605
axt::rect locali 12.52 $pad_bottom 12.69 $lane_top
axt::rect locali 10.73 0.395 10.90 $lane_top
axt::rect locali 10.10 $lane_bottom 10.27 2.32
axt::rect locali 10.10 $lane_bottom 12.69 $lane_top
axt::mcon 11.70 1.605
axt::rect metal1 11.54 0.82 11.86 1.72
axt::via1 11.70 [track_y 2]
met2_track 2 1.04 11.70

# pb to met2
axt::mcon 12.945 [track_y 3]
axt::via1 12.945 [track_y 3]
met2_track 3 4.45 12.945

# BN
pad_contact 10.475
axt::mcon 10.475 $pad_y
axt::rect metal1 10.315 0.445 10.635 1.28

# PINS
axt::pin A locali 5.075 $pad_bottom 5.245 $pad_top signal input
axt::pin AN locali 8.485 1.02 8.655 1.35 signal input
axt::pin B locali 2.995 1.02 3.165 1.35 signal input
axt::pin BN locali 10.39 $pad_bottom 10.56 $pad_top signal input
axt::pin Y locali 1.855 1.02 2.025 1.35 signal output
axt::pin YN locali 7.925 1.02 8.095 1.35 signal output

axt::finish
