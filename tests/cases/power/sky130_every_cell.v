// Each of the seven sky130_fd_sc_hd twins twice. The second instance of a cell
// takes its inputs from other instances, so the two see different states.
module sky130_every_cell (i, y);
  input [7:0] i;
  output [2:0] y;
  wire n_inv1, n_inv2, n_nand1, n_nand2, n_mux1, n_mux2, n_aoi1, n_aoi2;
  wire n_nor1, n_nor2, n_xnor1, n_xnor2, n_buf1;

  sky130_fd_sc_hd__inv_1 u_inv1 (.A(i[0]), .Y(n_inv1));
  sky130_fd_sc_hd__inv_1 u_inv2 (.A(n_xnor1), .Y(n_inv2));
  sky130_fd_sc_hd__nand3_1 u_nand1 (.A(i[1]), .B(i[2]), .C(i[3]), .Y(n_nand1));
  sky130_fd_sc_hd__nand3_1 u_nand2 (.A(n_inv1), .B(n_nor1), .C(i[4]), .Y(n_nand2));
  sky130_fd_sc_hd__mux2_1 u_mux1 (.A0(i[5]), .A1(i[6]), .S(i[7]), .X(n_mux1));
  sky130_fd_sc_hd__mux2_1 u_mux2 (.A0(n_nand1), .A1(n_inv2), .S(i[0]), .X(n_mux2));
  sky130_fd_sc_hd__a221oi_1 u_aoi1 (.A1(i[1]), .A2(i[2]), .B1(i[3]), .B2(i[4]), .C1(i[5]), .Y(n_aoi1));
  sky130_fd_sc_hd__a221oi_1 u_aoi2 (.A1(n_mux1), .A2(i[6]), .B1(n_nand2), .B2(i[7]), .C1(n_nor2), .Y(n_aoi2));
  sky130_fd_sc_hd__nor2b_2 u_nor1 (.A(i[2]), .B_N(i[6]), .Y(n_nor1));
  sky130_fd_sc_hd__nor2b_2 u_nor2 (.A(n_aoi1), .B_N(n_buf1), .Y(n_nor2));
  sky130_fd_sc_hd__xnor2_1 u_xnor1 (.A(i[3]), .B(i[7]), .Y(n_xnor1));
  sky130_fd_sc_hd__xnor2_1 u_xnor2 (.A(n_mux2), .B(n_aoi2), .Y(n_xnor2));
  sky130_fd_sc_hd__buf_8 u_buf1 (.A(i[4]), .X(n_buf1));
  sky130_fd_sc_hd__buf_8 u_buf2 (.A(n_xnor2), .X(y[0]));
  assign y[1] = n_nor2;
  assign y[2] = n_aoi2;
endmodule
