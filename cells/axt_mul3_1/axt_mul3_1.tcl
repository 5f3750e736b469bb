source [file join [file dirname [info script]] .. template.tcl]
source [file join [file dirname [info script]] .. rows.tcl]

# The cell is wider than the tapless limit, so it ties its wells in a tap column of its own and has no
# VPB or VNB pin. Only the literal blocks and the diffusion contacts are wired. The nets between the
# blocks are not routed, so the cell is kept out of the library.
axt::begin axt_mul3_1 59 {A AN B BN VGND VMID VPWR Y YN}
axt::wells 0

set tap_left 13.275
set tap_right 13.735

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

# PASS DEVICE COLUMNS
# Every pass device is 0.15 long on a 0.48 pitch. A column holds an nfet, a pfet, or both on one poly
# when they share a gate net.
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

# Both diffusions of a group of pass devices, from its first contact to its last
proc pass_rows {first last} {
    ndiff [expr {$first - 0.145}] [expr {$last + 0.145}] 0.6
    pdiff [expr {$first - 0.145}] [expr {$last + 0.145}] 0.9
}

# LITERALS OF BN
# nbn = NTI(BN) on the li lane, pbn from the inverter at the right end
set origin 0.135
literal_inverter_right BN
set origin 0.0

# Y PULL-UP AND PULL-DOWNS
# n: Y | ...... | M23 nbn | yz | M22 na | VGND | M17 nb | Y | ...... | Y
# p: VPWR | M24 pbn | yt1 | ...... | M25 na | yt2 | ...... | M26 nan | Y
pass_rows 3.60 6.00
pgate 3.84
ngate 4.32
sgate 4.80
ngate 5.28
pgate 5.76
foreach x {3.84 4.32 4.80 5.28 5.76} {
    pad $x
}
ncon 3.60
to_vpwr 3.60
to_vgnd 5.04
ncon 6.00
pcon 6.00

# LITERALS OF A
set origin 6.415
literal_inverter_right A
set origin 0.0

# Y PASS AND VMID PAIRS
# n: VMID | ...... | M27 nan | ym_n | M28 nbn | Y | M19 pbn | ya_n | ...... | M18 pb | A
# p: A | M20 nb | ya_p | ...... | M21 nbn | Y | M30 pbn | ym_p | M29 pan | VMID | ...... | VMID
# The Y contact sits 0.34 from both gates, so that its strip clears their pads.
pass_rows 9.88 12.96
pgate 10.12
ngate 10.60
sgate 11.08
sgate 11.76
pgate 12.24
ngate 12.72
foreach x {10.12 10.60 11.08 11.76 12.24 12.72} {
    pad $x
}
ncon 9.88
pcon 9.88
ncon 11.42
pcon 11.42
strip 11.42
ncon 12.96
pcon 12.96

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

# YN PASS AND VMID PAIRS
# n: AN | M32 pb | yna_n | ...... | M33 pbn | YN | M42 nbn | ynm_n | M41 nan | VMID | ...... | VMID
# p: VMID | ...... | M43 pan | ynm_p | M44 pbn | YN | M35 nbn | yna_p | ...... | M34 nb | AN
pass_rows 14.05 17.13
ngate 14.29
pgate 14.77
sgate 15.25
sgate 15.93
ngate 16.41
pgate 16.89
foreach x {14.29 14.77 15.25 15.93 16.41 16.89} {
    pad $x
}
ncon 14.05
pcon 14.05
ncon 15.59
pcon 15.59
strip 15.59
ncon 17.13
pcon 17.13

# LITERALS OF AN
# pan from the inverter at the left end, nan = NTI(AN) on the li lane
set origin 17.545
literal_inverter_left AN
set origin 0.0

# YN PULL-UP AND PULL-DOWNS
# n: YN | ...... | M40 nbn | ynt2 | M39 pa | ynt1 | ...... | M38 pan | VGND
# p: YN | M37 pbn | ynz | ...... | M36 pa | VPWR | M31 pb | YN | ...... | YN
pass_rows 21.075 23.475
pgate 21.315
ngate 21.795
sgate 22.275
pgate 22.755
ngate 23.235
foreach x {21.315 21.795 22.275 22.755 23.235} {
    pad $x
}
ncon 21.075
pcon 21.075
to_vpwr 22.515
to_vgnd 23.475
pcon 23.475


# LITERALS OF B
set origin 23.89
literal_inverter_left B
set origin 0.0

axt::pin Y locali 11.335 $pad_bottom 11.505 $pad_top signal output
axt::pin YN locali 15.505 $pad_bottom 15.675 $pad_top signal output

axt::finish
