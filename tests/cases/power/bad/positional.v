module positional (a, y);
  input a;
  output y;
  sg13g2_inv_1 u1 (a, y);
endmodule
