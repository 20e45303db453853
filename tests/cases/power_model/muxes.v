module muxes (a, b, s_in, z1, z2, z3, z4, z5, z6, z7);
  input a, b, s_in;
  output z1, z2, z3, z4, z5, z6, z7;
  wire s;
  buf_skew ub (.A(s_in), .Y(s));
  mux_one m1 (.A(a), .B(b), .S(s), .Z(z1));
  mux_two m2 (.A(a), .B(b), .S(s), .Z(z2));
  mux_unequal m3 (.A(a), .B(b), .S(s), .Z(z3));
  mux_positive_first m4 (.A(a), .B(b), .S(s), .Z(z4));
  mux_negative_first m5 (.A(a), .B(b), .S(s), .Z(z5));
  mux_non_unate_first m6 (.A(a), .B(b), .S(s), .Z(z6));
  mux_split_pg m7 (.A(a), .B(b), .S(s), .Z(z7));
endmodule
