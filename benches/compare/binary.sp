* Binary-coded trits on sky130_fd_sc_hd cells. A trit x travels as two wires in thermometer code,
* x1 = (x >= 1) and x2 = (x >= 2), so 0 is (0, 0), 1 is (1, 0) and 2 is (1, 1).

* MIN AND ITS COMPLEMENT (the work of axt_and2n_1)
* min(a, b) is the bitwise AND of the codes and max(a, b) the OR; 2 - x swaps and inverts the two wires.
.subckt bin_min2 A1 A2 B1 B2 VGND VPWR Y1 Y2 YN1 YN2
xy1 A1 B1 VGND VGND VPWR VPWR Y1 sky130_fd_sc_hd__and2_1
xy2 A2 B2 VGND VGND VPWR VPWR Y2 sky130_fd_sc_hd__and2_1
xyn1 A2 B2 VGND VGND VPWR VPWR YN1 sky130_fd_sc_hd__nand2_1
xyn2 A1 B1 VGND VGND VPWR VPWR YN2 sky130_fd_sc_hd__nand2_1
.ends

* MAX AND ITS COMPLEMENT (the work of axt_or2n_1)
.subckt bin_max2 A1 A2 B1 B2 VGND VPWR Y1 Y2 YN1 YN2
xy1 A1 B1 VGND VGND VPWR VPWR Y1 sky130_fd_sc_hd__or2_1
xy2 A2 B2 VGND VGND VPWR VPWR Y2 sky130_fd_sc_hd__or2_1
xyn1 A2 B2 VGND VGND VPWR VPWR YN1 sky130_fd_sc_hd__nor2_1
xyn2 A1 B1 VGND VGND VPWR VPWR YN2 sky130_fd_sc_hd__nor2_1
.ends

* CYCLING AND ITS COMPLEMENT (the work of axt_cyc1_1)
* x (+) 1 gives y1 = !x2 and y2 = x1 & !x2; its complement gives !y2 and !y1 = x2.
.subckt bin_cyc1 A1 A2 VGND VPWR Y1 Y2 YN1 YN2
xy1 A2 VGND VGND VPWR VPWR Y1 sky130_fd_sc_hd__inv_1
xy2 A2 A1 VGND VGND VPWR VPWR Y2 sky130_fd_sc_hd__and2b_1
xyn1 A2 A1 VGND VGND VPWR VPWR YN1 sky130_fd_sc_hd__nand2b_1
xyn2 A2 VGND VGND VPWR VPWR YN2 sky130_fd_sc_hd__buf_1
.ends
