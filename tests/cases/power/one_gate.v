// One mux for the VCD writer test.
module one_gate (d, s, y);
  input [1:0] d;
  input s;
  output y;
  sg13g2_mux2_1 g (.A0(d[0]), .A1(d[1]), .S(s), .X(y));
endmodule
