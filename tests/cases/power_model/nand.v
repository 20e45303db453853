module nand (a, b, y);
  input a, b;
  output y;
  wire n;
  nand2 u1 (.A(a), .B(b), .Y(n));
  inv u2 (.A(n), .Y(y));
endmodule
