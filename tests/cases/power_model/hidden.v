module hidden (a_in, b, y);
  input a_in, b;
  output y;
  wire a;
  buf_skew ub (.A(a_in), .Y(a));
  and2_hidden u (.A(a), .B(b), .Y(y));
endmodule
