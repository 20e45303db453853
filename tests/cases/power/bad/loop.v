module loop (a, y);
  input a;
  output y;
  wire n1, n2;
  sg13g2_nand3_1 u1 (.A(a), .B(n2), .C(a), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(n2));
  sg13g2_buf_8 u3 (.A(n2), .X(y));
endmodule
