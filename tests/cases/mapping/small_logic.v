module small_logic (input [3:0] a, input [3:0] b, input sel, output [3:0] y, output any);
  assign y = sel ? (a & b) : ~(a | b);
  assign any = |(a ^ b);
endmodule
