module swapped (a, y1, y2);
  input a;
  output y1, y2;
  wire n1, n2;
  inv_swapped u1 (.A(a), .Y(n1));
  inv u2 (.A(n1), .Y(y1));
  inv u3 (.A(a), .Y(n2));
  inv u4 (.A(n2), .Y(y2));
endmodule
