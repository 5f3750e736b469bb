source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_tiem_1 1 {VGND VMID VNB VPB VPWR TM}
axt::wells

# TM PIN
axt::rect locali 0.145 0.45 0.315 0.95
axt::mcon 0.23 0.70

# METAL PATH TO THE STRAP
# The rmetal1 piece keeps TM a net of its own for LVS, as a metal resistor of a few ohms.
axt::rect metal1 0.16 0.70 0.30 1.23
axt::rect rmetal1 0.16 0.93 0.30 1.07
axt::via1 0.23 $axt::strap_y

axt::pin TM locali 0.145 0.45 0.315 0.95 signal output

axt::finish
