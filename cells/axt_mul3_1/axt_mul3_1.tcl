source [file join [file dirname [info script]] .. template.tcl]
source [file join [file dirname [info script]] .. rows.tcl]

# The cell is wider than the tapless limit, so it ties its wells in a tap column of its own and has no
# VPB or VNB pin. met3 is used in two bands clear of the block's VMID via stacks (doc/template.md).
axt::begin axt_mul3_1 59 {A AN B BN VGND VMID VPWR Y YN}
axt::wells 0

set tap_left 16.555
set tap_right 17.015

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

# TRACKS
# Every gate net has one track from its literal to the pass groups, and drops to a gate where it passes
# one: nbn on met2 under the strap, pbn on met2 over it, pb and nb on met3, pan and nan on met2 along the
# rails. A drop to met3 or a rail reaches the pad through a via at y = 0.55 or 2.17.
set t2 {0.88 1.02}
set t3 {1.70 1.84}
set rail_low {0.07 0.21}
set rail_high {2.51 2.65}
set m3_low {0.385 0.715}
set m3_high {2.005 2.335}
set low_via 0.55
set high_via 2.17

proc track {layer span x1 x2} {
    rect $layer $x1 [lindex $span 0] $x2 [lindex $span 1]
}

# PASS DEVICE COLUMNS
# Every pass device is 0.15 long. A column holds an nfet, a pfet, or both on one poly when they share a
# gate net.
proc ngate {x} {
    gate [expr {$x - 0.075}] [expr {$x + 0.075}] $::full_bottom $::pad_top
}

proc pgate {x} {
    gate [expr {$x - 0.075}] [expr {$x + 0.075}] $::pad_bottom $::full_top
    hvt [expr {$x - 0.075}] [expr {$x + 0.075}] 0.9
}

proc sgate {x} {
    gate [expr {$x - 0.075}] [expr {$x + 0.075}] $::full_bottom $::full_top
    hvt [expr {$x - 0.075}] [expr {$x + 0.075}] 0.9
}

proc pass_rows {first last} {
    ndiff [expr {$first - 0.145}] [expr {$last + 0.145}] 0.6
    pdiff [expr {$first - 0.145}] [expr {$last + 0.145}] 0.9
}

# A pad moved sideways off its gate, so that an output strip can pass
proc side_pad {gate_x pad_x} {
    set left [expr {min($gate_x - 0.075, $pad_x - 0.135)}]
    set right [expr {max($gate_x + 0.075, $pad_x + 0.135)}]
    rect poly $left $::pad_bottom $right $::pad_top
    pad_contact $pad_x
}

# Output strip that steps sideways between two pads 0.24 away, by shift (+ or - 0.10)
proc bent_strip {x shift} {
    set middle [expr {$x + $shift}]
    rect locali [expr {$x - 0.085}] 0.395 [expr {$x + 0.085}] 0.83
    rect locali [expr {$middle - 0.085}] 0.66 [expr {$middle + 0.085}] 1.67
    rect locali [expr {$x - 0.085}] 1.50 [expr {$x + 0.085}] 2.32
}

# VIAS
# mcon with its met1 pad long in y
proc mcon_tall {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    axt::contact viali [X $x] $y
}

# via1 with its met1 pad long in y and its met2 pad long in x
proc via1_tall {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 on a via1, with its met2 pad long in y
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# GATE DROPS
# A pad reaches its net through a met1 stem from its mcon to a via at y. Stems to t2 and t3 end on the
# track; stems to 0.55 and 2.17 go on to met3 (a via2) or to a rail (a met2 jog).
proc drop {x y {to track}} {
    mcon_tall $x $::pad_y
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $::pad_y)}] [expr {$x + 0.115}] [expr {max($y, $::pad_y)}]
    via1_tall $x $y
    switch $to {
        met3 {
            via2 $x $y
        }
        rail {
            if {$y < 1.36} {
                rect metal2 [expr {$x - 0.07}] [lindex $::rail_low 0] [expr {$x + 0.07}] $y
            } else {
                rect metal2 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [lindex $::rail_high 1]
            }
        }
    }
}

# Output of a literal block onto its track: an mcon at (x, y) on the literal's li, met1 to the via
proc tap_out {x y via_y {to track}} {
    mcon $x $y
    rect metal1 [expr {$x - 0.07}] [expr {min($y, $via_y)}] [expr {$x + 0.07}] [expr {max($y, $via_y)}]
    via1_tall $x $via_y
    switch $to {
        met3 {
            via2 $x $via_y
        }
        rail {
            if {$via_y < 1.36} {
                rect metal2 [expr {$x - 0.07}] [lindex $::rail_low 0] [expr {$x + 0.07}] $via_y
            } else {
                rect metal2 [expr {$x - 0.07}] $via_y [expr {$x + 0.07}] [lindex $::rail_high 1]
            }
        }
    }
}

# Y PASS AND VMID PAIRS
# n: VMID | M27 nan | ym_n | ...... | M28 nbn | Y | M19 pbn | ya_n | M18 pb | ...... | A
# p: A | ...... | M20 nb | ya_p | M21 nbn | Y | M30 pbn | ym_p | ...... | M29 pan | VMID
# A is at both ends. Its p side runs on li over the p-row, crosses to the n side on met1 over the Y strip
# and runs on li over the n-row, and it leaves for the literal on met1 beside the end contact.
pass_rows 0.28 3.36
ngate 0.52
pgate 1.00
sgate 1.48
sgate 2.16
ngate 2.64
pgate 3.12
foreach x {0.52 1.00 1.48 2.16 2.64 3.12} {
    pad $x
}
ncon 0.28
pcon 0.28
ncon 1.82
pcon 1.82
strip 1.82
ncon 3.36
pcon 3.36

# VMID of the n end, up the strap on met2 (nothing passes this end of the cell)
axt::mcon 0.28 $n_contact
axt::via1 0.28 $n_contact
rect metal2 0.21 $n_contact 0.35 $axt::strap_y

# VMID of the p end, over to a via on the strap beside the group
axt::mcon 3.36 $p_contact
rect metal1 3.215 2.085 3.63 2.225
rect metal1 3.49 1.36 3.63 2.225
rect metal1 3.43 1.20 3.69 1.52
rect metal2 3.40 1.23 3.72 1.49
rect via1 3.43 1.23 3.69 1.49

# A
rect locali 0.195 2.07 1.565 2.24
axt::mcon 1.48 $p_contact
rect metal1 1.335 2.04 1.89 2.27
rect metal1 1.75 0.405 1.89 2.27
axt::mcon 2.16 0.52
rect metal1 1.75 0.405 2.305 0.635
rect locali 2.075 0.395 3.645 0.64
axt::mcon 3.56 0.52
rect metal1 3.415 0.49 7.10 0.63

drop 0.52 $high_via rail
drop 1.00 $high_via met3
drop 1.48 0.95
drop 2.16 1.77
drop 2.64 $low_via met3
drop 3.12 $low_via rail

# Y PULL-UP AND PULL-DOWNS
# n: VGND | M17 nb | Y | M23 nbn | yz | ...... | M22 na | VGND
# p:                 Y | ...... | M26 nan | yt2 | M25 na | yt1 | M24 pbn | VPWR
# The Y strip steps left between the pads of nb and nbn, whose pad is moved left off its gate.
ndiff 3.775 6.225 0.6
pdiff 4.255 6.465 0.9
ngate 4.16
ngate 4.64
pgate 5.12
sgate 5.60
pgate 6.08
side_pad 4.16 3.96
pad 4.64
pad 5.12
pad 5.60
pad 6.08
to_vgnd 3.92
ncon 4.40
pcon 4.40
bent_strip 4.40 -0.10
to_vgnd 6.08
to_vpwr 6.32

drop 3.96 $high_via met3
drop 4.64 0.95
drop 5.12 $high_via rail
drop 6.08 1.77

# Y from the pass group's strip on the li lane
rect locali 1.735 $lane_bottom 4.485 $lane_top

# LITERALS OF A
# na = NTI(A) on the li lane, over to its gate in the pull-down group; pa from the inverter at the right end
set origin 6.735
literal_inverter_right A
set origin 0.0
rect locali 5.515 $pad_bottom 5.685 $lane_top
rect locali 5.515 $lane_bottom 6.85 $lane_top

# pa on the li lane to its gate in the YN pull-up group
rect locali 9.555 $lane_bottom 11.005 $lane_top
rect locali 10.835 $pad_bottom 11.005 $lane_top

# YN PULL-UP AND PULL-DOWNS
# n: VGND | M38 pan | ynt1 | M39 pa | ynt2 | M40 nbn | ...... | YN
# p:        VPWR | M36 pa | ynz | ...... | M37 pbn | YN | M31 pb | VPWR
# The YN strip steps right between the pads of pbn and pb, whose pad is moved right off its gate.
ndiff 10.055 12.265 0.6
pdiff 10.295 12.745 0.9
ngate 10.44
sgate 10.92
ngate 11.40
pgate 11.88
pgate 12.36
pad 10.44
pad 10.92
pad 11.40
pad 11.88
side_pad 12.36 12.56
to_vgnd 10.20
to_vpwr 10.44
ncon 12.12
pcon 12.12
bent_strip 12.12 0.10
to_vpwr 12.60

drop 10.44 $low_via rail
drop 11.40 0.95
drop 11.88 1.77
drop 12.56 $low_via met3

# YN from the pass group's strip on the li lane
rect locali 12.035 $lane_bottom 14.785 $lane_top

# YN PASS AND VMID PAIRS
# The mirror of the Y pass group, with AN for A: its p end leaves for the literal of AN on met1.
pass_rows 13.16 16.24
pgate 13.40
ngate 13.88
sgate 14.36
sgate 15.04
pgate 15.52
ngate 16.00
foreach x {13.40 13.88 14.36 15.04 15.52 16.00} {
    pad $x
}
ncon 13.16
pcon 13.16
ncon 14.70
pcon 14.70
strip 14.70
ncon 16.24
pcon 16.24

# VMID of the p end, over to a via on the strap beside the group
axt::mcon 13.16 $p_contact
rect metal1 12.89 2.085 13.305 2.225
rect metal1 12.89 1.36 13.03 2.225
rect metal1 12.83 1.20 13.09 1.52
rect metal2 12.80 1.23 13.12 1.49
rect via1 12.83 1.23 13.09 1.49

# VMID of the n end, on li beside the contact to a via on the strap, so that every track passes
rect locali 16.155 0.395 16.475 0.725
rect locali 16.305 0.395 16.475 1.305
axt::contact viali 16.39 1.22
rect metal1 16.26 1.075 16.52 1.48
rect metal2 16.23 1.19 16.55 1.45
rect via1 16.26 1.19 16.52 1.45

# AN
rect locali 14.955 2.07 16.525 2.24
axt::mcon 15.04 $p_contact
rect metal1 14.63 2.04 15.185 2.27
rect metal1 14.63 0.405 14.77 2.27
axt::mcon 14.36 0.52
rect metal1 14.215 0.405 14.77 0.635
rect locali 13.075 0.395 14.445 0.64
axt::mcon 16.44 $p_contact
rect metal1 16.295 2.085 17.69 2.225
rect metal1 17.55 1.20 17.69 2.225

drop 13.40 $low_via rail
drop 13.88 $low_via met3
drop 14.36 1.77
drop 15.04 0.95
drop 15.52 $high_via met3
drop 16.00 $high_via rail

# WELL TAPS
set origin $tap_left
rect psubdiff 0.135 0.345 0.325 0.755
axt::contact psc [X 0.23] 0.55
rect locali 0.145 0.0 0.315 0.715
rect nsubdiff 0.135 1.655 0.325 2.405
axt::contact nsc [X 0.23] 1.86
axt::contact nsc [X 0.23] 2.20
rect locali 0.145 1.695 0.315 $axt::row_height
set origin 0.0

# LITERALS OF AN, B AND BN
# Each literal block puts its NTI output on its track from the li lane and its inverter output from the
# strip at its right end.
set origin 17.185
literal_inverter_right AN
tap_out 1.545 1.605 $high_via rail
tap_out 2.905 $low_via $low_via rail
set origin 20.505
literal_inverter_right B
tap_out 1.545 1.605 $high_via met3
tap_out 2.905 $low_via $low_via met3
set origin 23.825
literal_inverter_right BN
tap_out 1.545 1.605 0.95
tap_out 2.905 1.77 1.77
set origin 0.0

# TRACKS FROM THE LITERALS TO THE PASS GROUPS
track metal2 $t2 1.32 25.53
track metal2 $t3 2.00 26.89
track metal2 $rail_high 0.45 18.80
track metal2 $rail_low 3.05 20.16
track metal3 $m3_high 0.835 22.215
track metal3 $m3_low 2.475 23.575

axt::pin Y locali 4.215 $pad_bottom 4.385 $pad_top signal output
axt::pin YN locali 12.135 $pad_bottom 12.305 $pad_top signal output

axt::finish
