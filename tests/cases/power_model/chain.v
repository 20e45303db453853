module chain (a, y1, y2);
  input a;
  output y1, y2;
  wire n1;
  inv u1 (.A(a), .Y(n1));
  inv u2 (.A(n1), .Y(y1));
  inv_rf u3 (.A(n1), .Y(y2));
endmodule
