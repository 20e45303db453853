module inverters (input [2:0] a, output [2:0] y);
  assign y = ~a;
endmodule
