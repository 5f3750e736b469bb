source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_tap_1 1 {VGND VMID VPWR} "CORE WELLTAP"
axt::wells 0

# SUBSTRATE TAP
axt::rect psubdiff 0.135 0.345 0.325 0.755
axt::contact psc 0.23 0.55
axt::rect locali 0.145 0.0 0.315 0.715

# WELL TAP
axt::rect nsubdiff 0.135 1.655 0.325 2.405
axt::contact nsc 0.23 1.86
axt::contact nsc 0.23 2.20
axt::rect locali 0.145 1.695 0.315 $axt::row_height

axt::finish tap
