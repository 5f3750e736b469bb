source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_park_1 11 {A AN P PN SLEEP SLEEPN VGND VMID VNB VPB VPWR Y YN}
axt::wells

# ROWS
# The n and p rows of each half carry their inputs in crossed order (n: P Y A, p: A Y P), so one
# full-height poly serves the nfet of one path and the pfet of the other. The YN half is the mirror
# image of the Y half about the cell centre.
set n_bottom 0.285
set n_top 0.885
set p_bottom 1.485
set p_top 2.385
set n_contact 0.56
set p_contact 2.155
set pad_y 1.165
set pad_bottom 1.0
set pad_top 1.33
set lane_y 1.36             ;# met1 lane of SLEEP between the via stacks
set low_track 0.95          ;# met2 below the VMID strap
set high_track 1.77         ;# met2 above the VMID strap
set centre [expr {$axt::width / 2}]

proc li {x1 y1 x2 y2} {
    axt::rect locali $x1 $y1 $x2 $y2
}

proc diffusion_contact {type x y} {
    axt::contact $type $x $y
    li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc stack {x y} {
    axt::mcon $x $y
    axt::via1 $x $y
}

proc met1 {x1 y1 x2 y2} {
    axt::rect metal1 $x1 $y1 $x2 $y2
}

proc met2 {x1 x2 y} {
    axt::rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.07}] [expr {max($x1, $x2) + 0.16}] \
        [expr {$y + 0.07}]
}

# ONE HALF
# Columns from the outside in: bottom-routed input (li), outer contacts, gate on SLEEP, output strip,
# gate on SLEEPN, inner contacts. The top-routed input climbs on li at the outer column and crosses
# on met2 above the strap; the bottom-routed input crosses on met2 below it.
proc half {side top_input bottom_input output} {
    set sign [expr {$side eq "left" ? 1 : -1}]
    set base [expr {$side eq "left" ? 0 : $::axt::width}]
    foreach {name offset} {route 0.30 outer 0.68 sleep 1.02 strip 1.36 sleepn 1.70 inner 2.04} {
        set $name [expr {$base + $sign * $offset}]
    }
    set left [expr {min($outer, $inner) - 0.145}]
    set right [expr {max($outer, $inner) + 0.145}]

    # Diffusion and gates
    axt::rect ndiff $left $::n_bottom $right $::n_top
    axt::rect pdiff $left $::p_bottom $right $::p_top
    foreach gate [list $sleep $sleepn] {
        axt::rect poly [expr {$gate - 0.075}] [expr {$::n_bottom - 0.13}] [expr {$gate + 0.075}] \
            [expr {$::p_top + 0.13}]
        axt::rect pfethvt [expr {$gate - 0.075}] $::p_bottom [expr {$gate + 0.075}] $::p_top
    }
    foreach x [list $outer $strip $inner] {
        diffusion_contact ndc $x $::n_contact
        diffusion_contact pdc $x $::p_contact
    }

    # Output strip
    li [expr {$strip - 0.085}] 0.395 [expr {$strip + 0.085}] 2.32

    # SLEEP pad, tied to the lane
    axt::rect poly [expr {$sleep - 0.135}] $::pad_bottom [expr {$sleep + 0.135}] $::pad_top
    axt::contact pc $sleep $::pad_y
    li [expr {$sleep - 0.085}] $::pad_bottom [expr {$sleep + 0.085}] $::pad_top
    axt::mcon $sleep $::pad_y
    met1 [expr {$sleep - 0.145}] 1.05 [expr {$sleep + 0.145}] [expr {$::lane_y + 0.07}]

    # Top-routed input: n outer, p inner
    li [expr {$outer - 0.085}] 0.395 [expr {$outer + 0.085}] 1.80
    axt::mcon $outer 1.70
    axt::via1 $outer $::high_track
    met2 $outer $inner $::high_track
    axt::via1 $inner $::high_track
    met1 [expr {$inner - 0.16}] 1.64 [expr {$inner + 0.16}] 2.27
    axt::mcon $inner $::p_contact

    # Bottom-routed input: p outer, n inner
    li [expr {min($route, $outer) - 0.085}] 1.99 [expr {max($route, $outer) + 0.085}] 2.32
    li [expr {$route - 0.085}] 0.865 [expr {$route + 0.085}] 2.32
    stack $route $::low_track
    met2 $route $inner $::low_track
    axt::via1 $inner $::low_track
    met1 [expr {$inner - 0.145}] 0.445 [expr {$inner + 0.145}] 1.08
    axt::mcon $inner $::n_contact

    # Pins
    axt::pin $top_input locali [expr {$outer - 0.085}] 1.02 [expr {$outer + 0.085}] 1.35 signal input
    axt::pin $bottom_input locali [expr {$route - 0.085}] 1.02 [expr {$route + 0.085}] 1.35 signal input
    axt::pin $output locali [expr {$strip - 0.085}] 1.02 [expr {$strip + 0.085}] 1.35 signal output
    return [list $sleep $sleepn]
}

lassign [half left P A Y] sleep_y sleepn_y
lassign [half right PN AN YN] sleep_yn sleepn_yn

# SLEEPN
# The two inner gates join on poly across the middle, and the pin hangs below the SLEEP lane.
axt::rect poly [expr {$sleepn_y - 0.075}] $pad_bottom [expr {$sleepn_yn + 0.075}] $pad_top
axt::contact pc $centre $pad_y
li [expr {$centre - 0.085}] 0.80 [expr {$centre + 0.085}] $pad_top
axt::pin SLEEPN locali [expr {$centre - 0.085}] 0.80 [expr {$centre + 0.085}] $pad_top signal input

# SLEEP
met1 [expr {$sleep_y - 0.145}] [expr {$lane_y - 0.07}] [expr {$sleep_yn + 0.145}] [expr {$lane_y + 0.07}]
axt::pin SLEEP locali [expr {$sleep_y - 0.085}] $pad_bottom [expr {$sleep_y + 0.085}] $pad_top signal input

axt::finish
