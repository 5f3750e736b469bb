source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_cyc1_1 25 {A AN VGND VMID VNB VPB VPWR Y YN}
axt::wells

# ROWS AND LANES
# Each block is drawn in its own x from origin. Pass nfets sit on y = 0.285 and every pfet under
# y = 2.385, so the diffusion contacts of a row share one height.
set origin 0.0
set n_bottom 0.285
set p_top 2.385
set n_contact 0.56
set p_contact 2.155
set pad_y 1.165
set pad_bottom 1.0
set pad_top 1.33
set lane_bottom 1.52        ;# li lane above the poly contacts
set lane_top 1.69
set track {1 0.55 2 0.95 3 1.77 4 2.17}    ;# met2 tracks clear of the VMID strap
set full_bottom [expr {$n_bottom - 0.13}]
set full_top [expr {$p_top + 0.13}]

proc X {x} {
    return [expr {$::origin + $x}]
}

proc rect {layer x1 y1 x2 y2} {
    axt::rect $layer [X $x1] $y1 [X $x2] $y2
}

proc ndiff {x1 x2 width {bottom ""}} {
    if {$bottom eq ""} {
        set bottom $::n_bottom
    }
    rect ndiff $x1 $bottom $x2 [expr {$bottom + $width}]
}

proc pdiff {x1 x2 width} {
    rect pdiff $x1 [expr {$::p_top - $width}] $x2 $::p_top
}

proc hvt {x1 x2 width} {
    rect pfethvt $x1 [expr {$::p_top - $width}] $x2 $::p_top
}

proc gate {x1 x2 y1 y2} {
    rect poly $x1 $y1 $x2 $y2
}

proc mcon {x y} {
    axt::mcon [X $x] $y
}

proc via1 {x y} {
    axt::via1 [X $x] $y
}

proc ncon {x} {
    axt::contact ndc [X $x] $::n_contact
    rect locali [expr {$x - 0.085}] 0.395 [expr {$x + 0.085}] 0.725
}

proc pcon {x} {
    axt::contact pdc [X $x] $::p_contact
    rect locali [expr {$x - 0.085}] 1.99 [expr {$x + 0.085}] 2.32
}

proc to_vgnd {x} {
    ncon $x
    rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.725
}

proc to_vpwr {x} {
    pcon $x
    rect locali [expr {$x - 0.085}] 1.99 [expr {$x + 0.085}] 2.72
}

proc strip {x} {
    rect locali [expr {$x - 0.085}] 0.395 [expr {$x + 0.085}] 2.32
}

# Poly contact centred on x, from y1 to y1 + 0.33
proc pad {x {y1 ""}} {
    if {$y1 eq ""} {
        set y1 $::pad_bottom
    }
    set y2 [expr {$y1 + 0.33}]
    rect poly [expr {$x - 0.135}] $y1 [expr {$x + 0.135}] $y2
    pad_contact $x [expr {$y1 + 0.165}]
}

proc pad_contact {x {y ""}} {
    if {$y eq ""} {
        set y $::pad_y
    }
    axt::contact pc [X $x] $y
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc track_y {number} {
    return [dict get $::track $number]
}

# Poly contact at (x, y) to a met2 track
proc pad_to_track {x number {y ""}} {
    if {$y eq ""} {
        set y $::pad_y
    }
    set track [track_y $number]
    mcon $x $y
    rect metal1 [expr {$x - 0.16}] [expr {min($track - 0.13, $y - 0.115)}] \
        [expr {$x + 0.16}] [expr {max($track + 0.13, $y + 0.115)}]
    via1 $x $track
}

proc met2_track {number x1 x2} {
    set y [track_y $number]
    rect metal2 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# LITERALS OF A
# n: p0 | M4 n0 | VGND | M2 A | n0 | M2 A | VGND
# p: p0 | M3 n0 | VPWR | M1 A (L = 2) | n0
set origin 0.185
ndiff 0 0.58 0.42
ndiff 0.58 2.095 0.5
pdiff 0 0.685 0.9
pdiff 0.62 3.115 0.42
gate 0.285 0.435 $full_bottom $full_top
hvt 0.285 0.435 0.9
gate 0.83 1.18 $full_bottom 1.965
gate 1.46 1.81 $full_bottom 1.965
gate 0.83 2.83 1.835 $full_top
hvt 0.83 2.83 0.42

ncon 0.145
pcon 0.145
strip 0.145
to_vgnd 0.575
to_vpwr 0.575
ncon 1.32
to_vgnd 1.95
pcon 2.97

# n0 from both rows to the inverter gate and the li lane, which runs on to M11
pad 0.485
rect locali 0.40 $pad_bottom 0.57 $lane_top
rect locali 1.235 0.395 1.405 $lane_top
rect locali 2.885 $pad_bottom 3.055 2.32
rect locali 0.40 $lane_bottom 3.835 $lane_top

# n0 down to met2 for M9
mcon 2.415 1.605
rect metal1 2.255 0.82 2.575 1.72
via1 2.415 [track_y 2]

# p0 up to met2 for M15 and M16
mcon 0.145 [track_y 3]
via1 0.145 [track_y 3]

# A
pad_contact 1.665
mcon 1.665 $pad_y
rect metal1 1.52 0.445 1.81 1.28
axt::pin A locali [X 1.58] $pad_bottom [X 1.75] $pad_top signal input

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
# n: VGND | M6 AN | n2 | M6 AN | VGND    and    VGND | M8 n2 | p2
# p: n2 | M5 AN (L = 2) | VPWR | M7 n2 | p2
set origin 8.20
ndiff 0 1.55 0.5
ndiff 2.33 3.05 0.42
pdiff 0 2.56 0.42
pdiff 2.36 3.05 0.9
gate 0.285 0.635 $full_bottom 1.965
gate 0.915 1.265 $full_bottom 1.965
gate 0.285 2.285 1.835 $full_top
hvt 0.285 2.285 0.42
gate 2.615 2.765 $full_bottom $full_top
hvt 2.615 2.765 0.9

to_vgnd 0.145
pcon 0.145
ncon 0.775
to_vgnd 1.405
to_vgnd 2.475
to_vpwr 2.475
ncon 2.905
pcon 2.905
strip 2.905

# n2 to the inverter gate, the li lane and met2
pad 2.565
rect locali 2.48 $pad_bottom 2.65 $lane_top
rect locali 0.69 0.395 0.86 $lane_top
rect locali 0.06 $lane_bottom 0.23 2.32
rect locali 0.06 $lane_bottom 2.65 $lane_top
mcon 1.66 1.605
rect metal1 1.50 0.42 1.82 1.72
via1 1.66 [track_y 1]

# p2 to met2
mcon 2.905 [track_y 4]
via1 2.905 [track_y 4]

# AN
pad_contact 0.435
mcon 0.435 $pad_y
rect metal1 0.275 0.445 0.595 1.28
axt::pin AN locali [X 0.35] $pad_bottom [X 0.52] $pad_top signal input

# MET2 TRACKS
set origin 0.0
met2_track 1 4.415 9.86
met2_track 2 2.60 5.10
met2_track 3 0.33 7.32
met2_track 4 6.84 11.105

axt::finish
