# A General Method in the Synthesis of Ternary Double Pass Transistor Circuits

Table 1 Truth table of the ternary literal functions

There is the terminal internal remetions				
0	2	0	0	2
1	0	2	0	2
2	0	2	2	0

To attain a full logic swing ,a source v
