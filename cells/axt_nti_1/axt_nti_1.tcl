source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_nti_1 7 {A VGND VMID VNB VPB VPWR Y}
axt::wells

# PULL-DOWN
# nfet_01v8 W = 1, L = 0.35 as two fingers of 0.5 um sharing the drain (Y)
axt::rect ndiff 0.135 0.35 1.685 0.85
axt::contact ndc 0.28 0.60
axt::contact ndc 0.91 0.60
axt::contact ndc 1.54 0.60
axt::rect poly 0.42 0.22 0.77 1.95
axt::rect poly 1.05 0.22 1.40 1.95

# PULL-UP
# pfet_01v8_hvt W = 0.42, L = 2, weak so that the switching point stays low (doc/levels.md)
axt::rect pdiff 0.135 1.95 2.705 2.37
axt::rect poly 0.42 1.82 2.42 2.50
axt::rect pfethvt 0.42 1.95 2.42 2.37
axt::contact pdc 0.28 2.16
axt::contact pdc 2.56 2.16

# INPUT A
# The poly contact sits 0.425 um in from the cell edge (its npc 0.325 um) to keep npc clear of a neighbour's.
axt::rect poly 0.375 1.21 0.77 1.54
axt::contact pc 0.51 1.375
axt::rect locali 0.425 1.195 0.595 1.555

# SUPPLY TIES
axt::rect locali 0.195 0.0 0.365 0.765
axt::rect locali 1.455 0.0 1.625 0.765
axt::rect locali 0.195 1.995 0.365 $axt::row_height

# OUTPUT Y
axt::rect locali 0.825 0.435 0.995 1.62
axt::rect locali 0.825 1.45 2.645 1.62
axt::rect locali 2.475 1.45 2.645 2.325

axt::pin A locali 0.425 1.195 0.595 1.555 signal input
axt::pin Y locali 2.475 1.45 2.645 2.325 signal output

axt::finish
