module leaks (a, s, y1, y2, y3, y4, y5, y6);
  input a, s;
  output y1, y2, y3, y4, y5, y6;
  leak_when l1 (.A(a), .S(s), .Y(y1));
  leak_both l2 (.A(a), .S(s), .Y(y2));
  leak_partial l3 (.A(a), .S(s), .Y(y3));
  leak_zero l4 (.A(a), .S(s), .Y(y4));
  leak_unconditional l5 (.A(a), .S(s), .Y(y5));
  leak_plain l6 (.A(a), .S(s), .Y(y6));
endmodule
