// Assigns, constants, part selects and ANSI ports.
module assigns (input [0:2] a, input c, output [3:0] y, output z);
  wire [1:0] n;
  sg13g2_nor2b_2 u1 (.A(a[0]), .B_N(1'b1), .Y(n[0]));
  sg13g2_xnor2_1 u2 (.A(a[1]), .B(c), .Y(n[1]));
  assign y[3:2] = {a[2], 1'b1};
  assign y[1:0] = {n[1], 1'b0}, z = n[0];
endmodule
