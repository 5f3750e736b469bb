source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_ant_1 2 {DIODE VGND VMID VNB VPB VPWR} "CORE ANTENNACELL"
axt::wells

# DIODE
# n+ diffusion in the p-well, as high as the nsdm band allows
axt::rect ndiode 0.135 0.235 0.785 0.89
foreach x {0.28 0.64} {
    foreach y {0.425 0.765} {
        axt::contact ndiodec $x $y
    }
}
axt::rect locali 0.195 0.26 0.725 2.465

axt::pin DIODE locali 0.195 0.26 0.725 2.465 signal input

axt::finish
