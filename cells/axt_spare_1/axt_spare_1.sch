v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {axt_conb_1/axt_conb_1.sym} 100 -500 0 0 {name=xlow}
C {devices/lab_pin.sym} 90 -460 0 0 {name=l1 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 100 -540 0 0 {name=l2 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 110 -460 0 0 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 110 -540 0 0 {name=l4 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 90 -540 0 0 {name=l5 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 140 -510 0 0 {name=l6 sig_type=std_logic lab=low_hi}
C {devices/lab_pin.sym} 140 -490 0 0 {name=l7 sig_type=std_logic lab=lo}
C {axt_nti_1/axt_nti_1.sym} 300 -500 0 0 {name=xnti}
C {devices/lab_pin.sym} 260 -500 0 0 {name=l8 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 290 -460 0 0 {name=l9 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 300 -540 0 0 {name=l10 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 310 -460 0 0 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 310 -540 0 0 {name=l12 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 290 -540 0 0 {name=l13 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l14 sig_type=std_logic lab=NY}
C {axt_pti_1/axt_pti_1.sym} 500 -500 0 0 {name=xpti}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l15 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 490 -460 0 0 {name=l16 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 500 -540 0 0 {name=l17 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 510 -460 0 0 {name=l18 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 510 -540 0 0 {name=l19 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 490 -540 0 0 {name=l20 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l21 sig_type=std_logic lab=PY}
C {axt_tap_1/axt_tap_1.sym} 700 -500 0 0 {name=xtap0}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l23 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 700 -540 0 0 {name=l24 sig_type=std_logic lab=VPWR}
C {axt_and2n_1/axt_and2n_1.sym} 900 -500 0 0 {name=xand}
C {devices/lab_pin.sym} 840 -530 0 0 {name=l25 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 840 -510 0 0 {name=l26 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 840 -490 0 0 {name=l27 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 840 -470 0 0 {name=l28 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 890 -440 0 0 {name=l29 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 890 -560 0 0 {name=l30 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 900 -440 0 0 {name=l31 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l32 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 960 -520 0 0 {name=l34 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 960 -480 0 0 {name=l35 sig_type=std_logic lab=YN}
C {axt_tap_1/axt_tap_1.sym} 1100 -500 0 0 {name=xtap1}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l36 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l37 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1100 -540 0 0 {name=l38 sig_type=std_logic lab=VPWR}
C {axt_conb_1/axt_conb_1.sym} 1300 -500 0 0 {name=xhigh}
C {devices/lab_pin.sym} 1290 -460 0 0 {name=l39 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1300 -540 0 0 {name=l40 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1310 -460 0 0 {name=l41 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1310 -540 0 0 {name=l42 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1290 -540 0 0 {name=l43 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1340 -510 0 0 {name=l44 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 1340 -490 0 0 {name=l45 sig_type=std_logic lab=high_lo}
C {devices/iopin.sym} 1500 -640 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} 1500 -610 0 0 {name=p2 lab=VMID}
C {devices/iopin.sym} 1500 -580 0 0 {name=p3 lab=VPWR}
C {devices/opin.sym} 1500 -550 0 0 {name=p4 lab=NY}
C {devices/opin.sym} 1500 -520 0 0 {name=p5 lab=PY}
C {devices/opin.sym} 1500 -490 0 0 {name=p6 lab=Y}
C {devices/opin.sym} 1500 -460 0 0 {name=p7 lab=YN}
T {The two taps tie the wells to the rails, so the cell has no VPB or VNB pin. xlow ties A, B and both literal inputs to level 0, and xhigh ties AN and BN to level 2, each on its own met2 line (doc/spare.md).} 100 -360 0 0 0.3 0.3 {}
