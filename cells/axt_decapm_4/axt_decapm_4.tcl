source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_decapm_4 4 {VGND VMID VNB VPB VPWR}
axt::wells

# VMID TO VGND
# nfet_01v8 W = 0.54, L = 1 with source and drain on VGND
axt::rect ndiff 0.135 0.35 1.705 0.89
axt::contact ndc 0.28 0.62
axt::contact ndc 1.56 0.62
axt::rect locali 0.195 0.0 0.365 0.785
axt::rect locali 1.475 0.0 1.645 0.785

# VPWR TO VMID
# pfet_01v8_hvt W = 0.87, L = 1 with source and drain on VPWR
axt::rect pdiff 0.135 1.50 1.705 2.37
axt::rect pfethvt 0.42 1.50 1.42 2.37
axt::contact pdc 0.28 2.16
axt::contact pdc 1.56 2.16
axt::rect locali 0.195 1.995 0.365 $axt::row_height
axt::rect locali 1.475 1.995 1.645 $axt::row_height

# GATE ON VMID
# One poly plate serves both devices and reaches the strap through li, met1 and via1.
axt::rect poly 0.42 0.22 1.42 2.50
axt::contact pc 0.92 1.175
axt::rect locali 0.835 1.01 1.005 1.34
axt::mcon 0.92 1.175
axt::via1 0.92 $axt::strap_y

axt::finish
