# A General Method in the Synthesis of Ternary Double Pass Transistor Circuits

 Table 2 Truth table of the ternary unary functions

 x  $x \oplus 1$   $x \oplus 2$  x + 1 x - 1 

 0
 1
 2
 1
 0

 1
 2
 0
 2
 0

 2
 0
 1
 2

The last item in every expression is der
