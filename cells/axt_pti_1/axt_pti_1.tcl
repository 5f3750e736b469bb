source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_pti_1 12 {A VGND VMID VNB VPB VPWR Y}
axt::wells

# DIODE STACK
# VGND | diode | stack | diode | VGND | diode | stack | input | stage, every nfet 0.5/0.15
axt::rect ndiff 0.135 0.35 2.265 0.85
foreach x {0.28 0.74 1.20 1.66 2.12} {
    axt::contact ndc $x 0.60
}
foreach x {0.51 0.97 1.43} {
    axt::rect poly [expr {$x - 0.075}] 0.22 [expr {$x + 0.075}] 1.075
}
axt::rect poly 0.435 0.925 1.505 1.075

# FIRST-STAGE PULL-UP
# pfet_01v8_hvt 1/0.15 in four fingers, VPWR on the outside so that the stage node has two drains
axt::rect pdiff 1.515 1.485 3.645 2.485
foreach x {1.66 2.12 2.58 3.04 3.50} {
    axt::contact pdc $x 1.70
    axt::contact pdc $x 2.21
}
axt::rect poly 1.815 0.22 1.965 2.615
foreach x {2.275 2.735 3.195} {
    axt::rect poly $x 1.26 [expr {$x + 0.15}] 2.615
}
axt::rect poly 1.815 1.26 3.345 1.41
foreach x {1.815 2.275 2.735 3.195} {
    axt::rect pfethvt $x 1.485 [expr {$x + 0.15}] 2.485
}

# INVERTERS
# inner | middle | VGND or VPWR | output | Y, the output pfet 1 um wide and the rest 0.42 um
axt::rect ndiff 3.915 0.35 5.375 0.77
axt::rect pdiff 3.915 2.065 5.375 2.485
axt::rect pdiff 4.44 1.485 5.375 2.485
foreach x {4.06 4.52 5.23} {
    axt::contact ndc $x 0.56
}
axt::contact pdc 4.06 2.275
axt::contact pdc 4.52 2.275
axt::contact pdc 5.23 1.70
axt::contact pdc 5.23 2.21
axt::rect poly 4.215 0.22 4.365 2.615
axt::rect poly 4.695 0.22 4.845 2.615
axt::rect pfethvt 4.215 2.065 4.365 2.485
axt::rect pfethvt 4.695 1.485 4.845 2.485

# POLY CONTACTS
# The diodes' gates land on the stack node, and A on the bar that joins the pull-up fingers.
axt::rect poly 0.605 0.96 0.875 1.29
axt::contact pc 0.74 1.125
axt::rect poly 2.445 1.00 2.715 1.33
axt::contact pc 2.58 1.165
axt::rect poly 4.155 0.88 4.425 1.21
axt::contact pc 4.29 1.045
axt::rect poly 4.635 1.00 4.905 1.33
axt::contact pc 4.77 1.165

# SUPPLY TIES
axt::rect locali 0.195 0.0 0.365 0.765
axt::rect locali 1.115 0.0 1.285 0.765
axt::rect locali 4.435 0.0 4.605 0.725
foreach x {1.66 2.58 3.50} {
    axt::rect locali [expr {$x - 0.085}] 1.535 [expr {$x + 0.085}] 2.72
}
axt::rect locali 4.435 2.11 4.605 2.72

# STACK NODE
axt::rect locali 0.655 0.435 0.825 1.29
axt::rect locali 1.575 0.435 1.745 1.29
axt::rect locali 0.655 1.12 1.745 1.29

# STAGE NODE
axt::rect locali 2.035 0.435 2.205 2.375
axt::rect locali 2.955 0.96 3.125 2.375
axt::mcon 2.12 1.95
axt::mcon 3.04 1.95
axt::rect metal1 1.975 1.835 3.185 2.065
axt::rect locali 2.955 0.96 4.455 1.13

# INNER NODE
axt::rect locali 3.975 0.395 4.145 0.725
axt::mcon 4.06 0.56
axt::rect locali 3.975 1.835 4.145 2.44
axt::mcon 4.06 1.95
axt::rect metal1 3.945 0.445 4.175 2.065
axt::rect locali 4.685 1.00 4.855 1.33
axt::mcon 4.77 1.165
axt::rect metal1 3.945 1.05 4.915 1.28

# INPUT A AND OUTPUT Y
axt::rect locali 2.415 1.08 2.745 1.25
axt::rect locali 5.145 0.395 5.315 2.375

axt::pin A locali 2.415 1.08 2.745 1.25 signal input
axt::pin Y locali 5.145 0.395 5.315 2.375 signal output

axt::finish
