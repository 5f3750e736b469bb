Design and Analysis of Ternary Logic Gates and Combinational Circuits in 180nm CMOS

TABLE 1
TRUTH TABLE OF TERNARY NAND GATE

Input		Output		
X_1	X_2	Y_0	Y_1	Y_2
0	0	2	2	2
0	1	2	2	2
0	2	2	2	2
1	0	2	2	2
1	1	0	1
1	2	0	1	2
2	0	2	2	2
2	1	0	1	2
2	2	0	0	0

