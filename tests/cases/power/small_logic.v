module small_logic (input [3:0] a, input [3:0] b, input sel, output [3:0] y, output any, output odd);
  assign y[0] = ~((a[0] & b[0]) | (a[1] & b[1]) | sel);
  assign y[1] = sel ? a[2] : b[2];
  assign y[2] = ~(a[3] ^ b[3]) & ~(a[0] & a[1] & b[2]);
  assign y[3] = ~(a[2] | ~b[0]);
  assign any = sel ? (a[1] ^ b[1]) : ~(a[3] & b[3] & a[0]);
  assign odd = ^{a[1:0], b[1:0]};
endmodule
