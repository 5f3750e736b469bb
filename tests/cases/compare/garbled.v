module mul3_binary(a, b, y);
  input [1:0] a;
  input [1:0] b;
  output [1:0] y;
  sky130_fd_sc_hd__a22o_1 _0_ (
    .A1(a[0] & b[0]),
    .A2(b[1]),
    .B1(a[1]),
    .B2(b[0]),
    .X(y[1])
  );
endmodule
