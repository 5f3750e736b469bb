# ROWS AND LANES
# Each block of a cell is drawn in its own x from origin. Nfets sit on y = 0.285 and every pfet
# under y = 2.385, so the diffusion contacts of a row share one height.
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


# LITERAL BLOCKS
# An NTI of the input pin and the inverter of its output, drawn from origin. The NTI output runs on the
# li lane from end to end; the inverter output is a strip at the inverter's end. The input is a poly
# contact with a met1 landing down to the n-row, labelled as pin when a name is given.

# Inverter at the left end (its output strip at 0.145), NTI to the right, 3.115 wide
proc literal_inverter_left {{pin ""}} {
    # n: out | M4 nti | VGND | M2 in | nti | M2 in | VGND
    # p: out | M3 nti | VPWR | M1 in (L = 2) | nti
    ndiff 0 0.58 0.42
    ndiff 0.58 2.095 0.5
    pdiff 0 0.685 0.9
    pdiff 0.62 3.115 0.42
    gate 0.285 0.435 $::full_bottom $::full_top
    hvt 0.285 0.435 0.9
    gate 0.83 1.18 $::full_bottom 1.965
    gate 1.46 1.81 $::full_bottom 1.965
    gate 0.83 2.83 1.835 $::full_top
    hvt 0.83 2.83 0.42

    ncon 0.145
    pcon 0.145
    strip 0.145
    to_vgnd 0.575
    to_vpwr 0.575
    ncon 1.32
    to_vgnd 1.95
    pcon 2.97

    # NTI output from both rows to the inverter gate and the li lane
    pad 0.485
    rect locali 0.40 $::pad_bottom 0.57 $::lane_top
    rect locali 1.235 0.395 1.405 $::lane_top
    rect locali 2.885 $::lane_bottom 3.055 2.32
    rect locali 0.40 $::lane_bottom 3.055 $::lane_top

    pad_contact 1.665
    mcon 1.665 $::pad_y
    rect metal1 1.52 0.445 1.81 1.28
    if {$pin ne ""} {
        axt::pin $pin locali [X 1.58] $::pad_bottom [X 1.75] $::pad_top signal input
    }
}

# NTI at the left end, inverter at the right (its output strip at 2.905), 3.05 wide
proc literal_inverter_right {{pin ""}} {
    # n: VGND | M6 in | nti | M6 in | VGND    and    VGND | M8 nti | out
    # p: nti | M5 in (L = 2) | VPWR | M7 nti | out
    ndiff 0 1.55 0.5
    ndiff 2.33 3.05 0.42
    pdiff 0 2.56 0.42
    pdiff 2.36 3.05 0.9
    gate 0.285 0.635 $::full_bottom 1.965
    gate 0.915 1.265 $::full_bottom 1.965
    gate 0.285 2.285 1.835 $::full_top
    hvt 0.285 2.285 0.42
    gate 2.615 2.765 $::full_bottom $::full_top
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

    # NTI output to the inverter gate and the li lane
    pad 2.565
    rect locali 2.48 $::pad_bottom 2.65 $::lane_top
    rect locali 0.69 0.395 0.86 $::lane_top
    rect locali 0.06 $::lane_bottom 0.23 2.32
    rect locali 0.06 $::lane_bottom 2.65 $::lane_top

    pad_contact 0.435
    mcon 0.435 $::pad_y
    rect metal1 0.275 0.445 0.595 1.28
    if {$pin ne ""} {
        axt::pin $pin locali [X 0.35] $::pad_bottom [X 0.52] $::pad_top signal input
    }
}
