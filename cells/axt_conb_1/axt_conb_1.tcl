source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_conb_1 4 {VGND VMID VNB VPB VPWR HI LO}
axt::wells

# DIFFUSION
# Columns from the left: hold or HI, the hold gate, VGND or VPWR, the HI gate, LO
axt::rect ndiff 0.135 0.35 1.705 0.77
axt::rect pdiff 0.135 1.95 1.705 2.37
foreach x {0.26 0.92 1.58} {
    axt::contact ndc $x 0.56
    axt::contact pdc $x 2.16
}

# GATES
# The LO pull-up sits 0.74 um from the core pull-up, which leaves room for a different threshold implant.
axt::rect poly 0.40 0.22 0.55 2.50
axt::rect poly 1.29 0.22 1.44 2.50
axt::rect pfethvt 0.40 1.95 0.55 2.37
axt::rect pfethvt 1.29 1.95 1.44 2.37

# HOLD NODE
axt::rect poly 0.34 0.895 0.61 1.225
axt::contact pc 0.475 1.06
axt::rect locali 0.175 0.395 0.345 1.145
axt::rect locali 0.175 0.975 0.64 1.145

# HI
axt::rect poly 1.065 1.455 1.44 1.785
axt::contact pc 1.2 1.62
axt::rect locali 0.175 1.535 0.345 2.325
axt::rect locali 0.175 1.535 1.285 1.705
axt::rect locali 1.115 1.455 1.285 1.785

# SUPPLY TIES
axt::rect locali 0.835 0.0 1.005 0.725
axt::rect locali 0.835 1.995 1.005 $axt::row_height

# LO
axt::rect locali 1.495 0.395 1.665 2.325

axt::pin HI locali 0.175 1.535 0.345 2.325 signal output
axt::pin LO locali 1.495 0.395 1.665 2.325 signal output

axt::finish
