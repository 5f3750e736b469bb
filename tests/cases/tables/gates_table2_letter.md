Design and Analysis of Ternary Logic Gates and Combinational Circuits in 180nm CMOS

TABLE 2
TRUTH TABLE OF TERNARY NOR GATE

Input		Output		
X_1	X_2	Y_0	Y_1	Y_2
0	0	2	2	2
0	1	0	1	2
0	2	0	0	0
1	0	0	1	2
1	1	0	1	2
1	2	O	0	0
2	0	0	0	0
2	1	0	0	0
2	2	0	0	0

4. SIMULATION RESULT
