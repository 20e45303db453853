// Escaped identifiers the way Yosys writes them.
module \top$1 (\a[0] , b, \y.q );
  input \a[0] ;
  wire \a[0] ;
  input [1:0] b;
  wire [1:0] b;
  output \y.q ;
  wire \y.q ;
  wire \n/1 ;
  sg13g2_nand3_1 \u$1  (
    .A(\a[0] ),
    .B(b[0]),
    .C(b[1]),
    .Y(\n/1 )
  );
  sg13g2_inv_1 \u[2]  (
    .A(\n/1 ),
    .Y(\y.q )
  );
endmodule
