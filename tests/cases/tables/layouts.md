# Layout cases for the table cutter

Table 1 holds a literal pair, and Table 3 a two-input maximum.
Table 2 gives a unary pair one value a line, as the text copies do.

Table 1 Literal pair

Unreadable line above the heads
X	0 x <sup>0</sup>	0 x <sup>0</sup>
0	2	0
1	0	2
2	0	2

 Table 2 Unary pair

 x  $x \oplus 1$  x - 1 

 0
 1
 0

 1
 2
 0

 2
 0
 1

The text goes on here.

TABLE 3
TRUTH TABLE OF A TWO-INPUT MAXIMUM

Input		Output
X_1	X_2	Y_0
0	0	0
0	1	1
0	2	2
1	0	1
1	1	1
1	2	2
2	0	2
2	1	2
2	2	2

TABLE 4
