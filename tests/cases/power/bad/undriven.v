module undriven (a, y);
  input a;
  output y;
  wire n;
  sg13g2_xnor2_1 u1 (.A(a), .B(n), .Y(y));
endmodule
