module missing_cell (a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sg13g2_inv_1 u1 (.A(a), .Y(n));
  sg13g2_nand2_1 u2 (.A(n), .B(b), .Y(y));
endmodule
