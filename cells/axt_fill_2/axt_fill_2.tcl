source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_fill_2 2 {VGND VMID VNB VPB VPWR} "CORE SPACER"
axt::wells

axt::finish
