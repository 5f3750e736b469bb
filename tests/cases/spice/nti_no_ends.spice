* axt_nti_1 with its .ends missing
.subckt axt_nti_1 A VGND VMID VNB VPB VPWR Y
r1 A Y 1k
