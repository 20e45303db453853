module x_constant (a, y);
  input a;
  output y;
  sg13g2_nor2b_2 u1 (.A(a), .B_N(1'bx), .Y(y));
endmodule
