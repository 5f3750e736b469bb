source [file join [file dirname [info script]] .. template.tcl]

axt::begin axt_spare_1 58 {VGND VMID VPWR NY PY Y YN}
axt::wells 0

# The parts carry their own implant bands. A band across the whole cell would cover the taps' diffusion
# with the wrong implant, so the cell keeps only its standard-cell marker.
proc axt::hints {{kind logic}} {
    property MASKHINTS_STDCELL "0 0 [axt::internal $axt::width] [axt::internal $axt::row_height]"
}

# PARTS
# The parts come in from their GDS, kept as written, because their .mag files hold no mask hints.
gds readonly true
foreach part {axt_tap_1 axt_conb_1 axt_nti_1 axt_pti_1 axt_and2n_1} {
    gds read [file join $axt::root $axt::build gds $part.gds]
}
load axt_spare_1
set column 0
foreach name {low nti pti tap0 and tap1 high} part {axt_conb_1 axt_nti_1 axt_pti_1 axt_tap_1 axt_and2n_1 axt_tap_1 axt_conb_1} \
        sites {4 7 12 1 29 1 4} {
    box 0 0 0 0
    getcell $part child 0 0 parent [axt::internal [expr {$column * $axt::site_width}]] 0
    set origin($name) [expr {$column * $axt::site_width}]
    incr column $sites
}

# TIES
# Each tie has its own met2 line in the band above the AND's met2 and under the rail vias of a block's
# power grid, whose met2 reaches down to y = 2.535. The two lines never overlap in x.
set lo [expr {$origin(low) + 1.58}]
axt::mcon $lo 2.155
axt::via1 $lo 2.155
set hi [expr {$origin(high) + 0.26}]
axt::mcon $hi 2.2
axt::via1 $hi 2.2

# LITERAL INPUTS
# The PTI's input climbs to the left of its own met1 at y = 1.835 to 2.065.
set nti [expr {$origin(nti) + 0.51}]
axt::mcon $nti 1.375
axt::rect metal1 [expr {$nti - 0.145}] 1.26 [expr {$nti + 0.145}] 2.285
axt::via1 $nti 2.155
set pti [expr {$origin(pti) + 2.58}]
set pti_up [expr {$origin(pti) + 1.645}]
axt::mcon $pti 1.165
axt::rect metal1 [expr {$pti_up - 0.145}] 1.05 [expr {$pti + 0.145}] 1.28
axt::rect metal1 [expr {$pti_up - 0.145}] 1.05 [expr {$pti_up + 0.145}] 2.285
axt::via1 $pti_up 2.155

# AND INPUTS
# A and B land on LO, BN and AN on HI. B's via sits on a met1 stub up from its own met1, whose mcon
# is too close for a second one.
set and $origin(and)
axt::via1 [expr {$and + 2.0}] 2.155
axt::rect metal1 [expr {$and + 2.935}] 1.885 [expr {$and + 3.225}] 2.155
axt::via1 [expr {$and + 3.08}] 2.155
axt::mcon [expr {$and + 7.025}] 2.2
axt::via1 [expr {$and + 7.025}] 2.2
axt::mcon [expr {$and + 8.57}] 2.2
axt::via1 [expr {$and + 8.57}] 2.2

# TIE LINES
axt::rect metal2 [expr {$lo - 0.16}] 2.085 [expr {$and + 3.24}] 2.225
axt::rect metal2 [expr {$and + 6.865}] 2.13 [expr {$hi + 0.16}] 2.27

# OUTPUT PINS
set ny [expr {$origin(nti) + 2.475}]
axt::rect locali $ny 1.45 [expr {$ny + 0.17}] 2.325
axt::pin NY locali $ny 1.45 [expr {$ny + 0.17}] 2.325 signal output
set py [expr {$origin(pti) + 5.145}]
axt::rect locali $py 0.395 [expr {$py + 0.17}] 2.375
axt::pin PY locali $py 0.395 [expr {$py + 0.17}] 2.375 signal output
axt::rect locali [expr {$and + 1.855}] 0.395 [expr {$and + 2.025}] 2.32
axt::pin Y locali [expr {$and + 1.855}] 0.395 [expr {$and + 2.025}] 2.32 signal output
axt::rect locali [expr {$and + 7.925}] 0.395 [expr {$and + 8.095}] 2.32
axt::pin YN locali [expr {$and + 7.925}] 0.395 [expr {$and + 8.095}] 2.32 signal output

axt::finish
