module always_block (a, y);
  input a;
  output y;
  reg y;
  always @(a) y = ~a;
endmodule
