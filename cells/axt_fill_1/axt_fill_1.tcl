source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_fill_1 1 {VGND VMID VNB VPB VPWR} "CORE SPACER"
axt::wells

axt::finish
