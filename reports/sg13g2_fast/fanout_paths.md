# Paths with fanout against ngspice, sg13g2_fast

Made by `trawlib check paths configs/sg13g2_fast.toml --fanout -j 8 --report reports/sg13g2_fast/fanout_paths.md` at commit 4bdcd04.

For each input of each cell of the config, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of 3 sg13g2_inv_1 and 5 fF of wire. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1_A | 0.1 | rise | rise | 0.076389 | 0.076274 | +0.151 | pass | 62.848 | 63.005 | -0.25 |
| sg13g2_nand3_1_A | 0.1 | fall | fall | 0.115833 | 0.116907 | -0.919 | pass | 62.848 | 63.005 | -0.25 |
| sg13g2_nand3_1_B | 0.1 | rise | rise | 0.078107 | 0.078172 | -0.082 | pass | 63.973 | 64.374 | -0.62 |
| sg13g2_nand3_1_B | 0.1 | fall | fall | 0.120726 | 0.121102 | -0.311 | pass | 63.973 | 64.374 | -0.62 |
| sg13g2_nand3_1_C | 0.1 | rise | rise | 0.078773 | 0.078822 | -0.062 | pass | 64.816 | 65.335 | -0.79 |
| sg13g2_nand3_1_C | 0.1 | fall | fall | 0.120923 | 0.121461 | -0.443 | pass | 64.816 | 65.335 | -0.79 |
| sg13g2_mux2_1_A0 | 0.1 | rise | fall | 0.125677 | 0.126045 | -0.292 | pass | 73.500 | 73.545 | -0.06 |
| sg13g2_mux2_1_A0 | 0.1 | fall | rise | 0.114528 | 0.114546 | -0.016 | pass | 73.500 | 73.545 | -0.06 |
| sg13g2_mux2_1_A1 | 0.1 | rise | fall | 0.131315 | 0.131547 | -0.176 | pass | 75.793 | 75.662 | +0.17 |
| sg13g2_mux2_1_A1 | 0.1 | fall | rise | 0.119611 | 0.119685 | -0.062 | pass | 75.793 | 75.662 | +0.17 |
| sg13g2_mux2_1_S | 0.1 | rise | fall | 0.131305 | 0.133585 | -1.707 | pass | 87.715 | 86.056 | +1.93 |
| sg13g2_mux2_1_S | 0.1 | fall | rise | 0.119728 | 0.122042 | -1.896 | pass | 87.715 | 86.056 | +1.93 |
| sg13g2_a221oi_1_A1 | 0.1 | rise | rise | 0.138893 | 0.141805 | -2.053 | pass | 72.866 | 73.409 | -0.74 |
| sg13g2_a221oi_1_A1 | 0.1 | fall | fall | 0.107538 | 0.108879 | -1.231 | pass | 72.866 | 73.409 | -0.74 |
| sg13g2_a221oi_1_A2 | 0.1 | rise | rise | 0.145020 | 0.148299 | -2.211 | pass | 74.334 | 75.528 | -1.58 |
| sg13g2_a221oi_1_A2 | 0.1 | fall | fall | 0.111168 | 0.111885 | -0.640 | pass | 74.334 | 75.528 | -1.58 |
| sg13g2_a221oi_1_B1 | 0.1 | rise | rise | 0.134550 | 0.136058 | -1.108 | pass | 70.557 | 70.020 | +0.77 |
| sg13g2_a221oi_1_B1 | 0.1 | fall | fall | 0.103323 | 0.104460 | -1.088 | pass | 70.557 | 70.020 | +0.77 |
| sg13g2_a221oi_1_B2 | 0.1 | rise | rise | 0.140409 | 0.142208 | -1.265 | pass | 71.887 | 71.966 | -0.11 |
| sg13g2_a221oi_1_B2 | 0.1 | fall | fall | 0.106703 | 0.107176 | -0.442 | pass | 71.887 | 71.966 | -0.11 |
| sg13g2_a221oi_1_C1 | 0.1 | rise | rise | 0.108708 | 0.108951 | -0.223 | pass | 68.044 | 64.583 | +5.36 |
| sg13g2_a221oi_1_C1 | 0.1 | fall | fall | 0.074624 | 0.075961 | -1.761 | pass | 68.044 | 64.583 | +5.36 |
| sg13g2_nor2b_2_A | 0.1 | rise | rise | 0.087463 | 0.086903 | +0.644 | pass | 67.280 | 66.955 | +0.49 |
| sg13g2_nor2b_2_A | 0.1 | fall | fall | 0.073182 | 0.074130 | -1.279 | pass | 67.280 | 66.955 | +0.49 |
| sg13g2_nor2b_2_B_N | 0.1 | rise | fall | 0.088806 | 0.088487 | +0.359 | pass | 80.554 | 79.871 | +0.86 |
| sg13g2_nor2b_2_B_N | 0.1 | fall | rise | 0.104249 | 0.104899 | -0.620 | pass | 80.554 | 79.871 | +0.86 |
| sg13g2_xnor2_1_A | 0.1 | rise | rise | 0.120912 | 0.121493 | -0.478 | pass | 72.164 | 69.145 | +4.37 |
| sg13g2_xnor2_1_A | 0.1 | fall | fall | 0.110371 | 0.110694 | -0.292 | pass | 72.164 | 69.145 | +4.37 |
| sg13g2_xnor2_1_B | 0.1 | rise | rise | 0.118051 | 0.117924 | +0.108 | pass | 70.938 | 67.178 | +5.60 |
| sg13g2_xnor2_1_B | 0.1 | fall | fall | 0.105920 | 0.106933 | -0.947 | pass | 70.938 | 67.178 | +5.60 |
| sg13g2_buf_8_A | 0.1 | rise | fall | 0.097306 | 0.098766 | -1.478 | pass | 143.486 | 142.949 | +0.38 |
| sg13g2_buf_8_A | 0.1 | fall | rise | 0.097244 | 0.100605 | -3.340 | pass | 143.486 | 142.949 | +0.38 |
| sg13g2_inv_1_A | 0.1 | rise | rise | 0.072375 | 0.072157 | +0.302 | pass | 57.215 | 56.983 | +0.41 |
| sg13g2_inv_1_A | 0.1 | fall | fall | 0.069729 | 0.070676 | -1.339 | pass | 57.215 | 56.983 | +0.41 |
| sg13g2_nand3_1_A | 0.5 | rise | rise | 0.129053 | 0.127600 | +1.139 | pass | 75.074 | 71.381 | +5.17 |
| sg13g2_nand3_1_A | 0.5 | fall | fall | 0.156184 | 0.156236 | -0.034 | pass | 75.074 | 71.381 | +5.17 |
| sg13g2_nand3_1_B | 0.5 | rise | rise | 0.130916 | 0.129544 | +1.059 | pass | 76.626 | 72.722 | +5.37 |
| sg13g2_nand3_1_B | 0.5 | fall | fall | 0.160910 | 0.160528 | +0.238 | pass | 76.626 | 72.722 | +5.37 |
| sg13g2_nand3_1_C | 0.5 | rise | rise | 0.131343 | 0.129628 | +1.323 | pass | 77.552 | 73.759 | +5.14 |
| sg13g2_nand3_1_C | 0.5 | fall | fall | 0.159047 | 0.159368 | -0.201 | pass | 77.552 | 73.759 | +5.14 |
| sg13g2_mux2_1_A0 | 0.5 | rise | fall | 0.175819 | 0.174775 | +0.598 | pass | 82.351 | 81.812 | +0.66 |
| sg13g2_mux2_1_A0 | 0.5 | fall | rise | 0.156821 | 0.155722 | +0.706 | pass | 82.351 | 81.812 | +0.66 |
| sg13g2_mux2_1_A1 | 0.5 | rise | fall | 0.185129 | 0.184442 | +0.372 | pass | 84.217 | 83.617 | +0.72 |
| sg13g2_mux2_1_A1 | 0.5 | fall | rise | 0.165981 | 0.165358 | +0.377 | pass | 84.217 | 83.617 | +0.72 |
| sg13g2_mux2_1_S | 0.5 | rise | fall | 0.187883 | 0.192052 | -2.171 | pass | 96.126 | 94.146 | +2.10 |
| sg13g2_mux2_1_S | 0.5 | fall | rise | 0.168727 | 0.173714 | -2.871 | pass | 96.126 | 94.146 | +2.10 |
| sg13g2_a221oi_1_A1 | 0.5 | rise | rise | 0.187191 | 0.189764 | -1.355 | pass | 85.750 | 81.641 | +5.03 |
| sg13g2_a221oi_1_A1 | 0.5 | fall | fall | 0.150010 | 0.149986 | +0.016 | pass | 85.750 | 81.641 | +5.03 |
| sg13g2_a221oi_1_A2 | 0.5 | rise | rise | 0.193798 | 0.196953 | -1.602 | pass | 87.263 | 83.735 | +4.21 |
| sg13g2_a221oi_1_A2 | 0.5 | fall | fall | 0.153037 | 0.153307 | -0.176 | pass | 87.263 | 83.735 | +4.21 |
| sg13g2_a221oi_1_B1 | 0.5 | rise | rise | 0.182371 | 0.183152 | -0.426 | pass | 83.460 | 78.255 | +6.65 |
| sg13g2_a221oi_1_B1 | 0.5 | fall | fall | 0.145928 | 0.145764 | +0.112 | pass | 83.460 | 78.255 | +6.65 |
| sg13g2_a221oi_1_B2 | 0.5 | rise | rise | 0.189022 | 0.190118 | -0.577 | pass | 84.806 | 80.178 | +5.77 |
| sg13g2_a221oi_1_B2 | 0.5 | fall | fall | 0.148743 | 0.148776 | -0.022 | pass | 84.806 | 80.178 | +5.77 |
| sg13g2_a221oi_1_C1 | 0.5 | rise | rise | 0.158104 | 0.156964 | +0.727 | pass | 80.594 | 73.065 | +10.31 |
| sg13g2_a221oi_1_C1 | 0.5 | fall | fall | 0.119305 | 0.119697 | -0.327 | pass | 80.594 | 73.065 | +10.31 |
| sg13g2_nor2b_2_A | 0.5 | rise | rise | 0.148267 | 0.147435 | +0.564 | pass | 75.556 | 75.419 | +0.18 |
| sg13g2_nor2b_2_A | 0.5 | fall | fall | 0.125210 | 0.128270 | -2.386 | pass | 75.556 | 75.419 | +0.18 |
| sg13g2_nor2b_2_B_N | 0.5 | rise | fall | 0.139433 | 0.139087 | +0.249 | pass | 92.057 | 88.229 | +4.34 |
| sg13g2_nor2b_2_B_N | 0.5 | fall | rise | 0.146036 | 0.146964 | -0.632 | pass | 92.057 | 88.229 | +4.34 |
| sg13g2_xnor2_1_A | 0.5 | rise | rise | 0.180605 | 0.180159 | +0.248 | pass | 83.835 | 76.904 | +9.01 |
| sg13g2_xnor2_1_A | 0.5 | fall | fall | 0.163220 | 0.162305 | +0.564 | pass | 83.835 | 76.904 | +9.01 |
| sg13g2_xnor2_1_B | 0.5 | rise | rise | 0.179165 | 0.176297 | +1.627 | pass | 82.146 | 74.971 | +9.57 |
| sg13g2_xnor2_1_B | 0.5 | fall | fall | 0.156997 | 0.157616 | -0.392 | pass | 82.146 | 74.971 | +9.57 |
| sg13g2_buf_8_A | 0.5 | rise | fall | 0.171173 | 0.175063 | -2.222 | pass | 152.316 | 152.852 | -0.35 |
| sg13g2_buf_8_A | 0.5 | fall | rise | 0.162754 | 0.169598 | -4.035 | pass | 152.316 | 152.852 | -0.35 |
| sg13g2_inv_1_A | 0.5 | rise | rise | 0.123750 | 0.122926 | +0.670 | pass | 65.858 | 65.707 | +0.23 |
| sg13g2_inv_1_A | 0.5 | fall | fall | 0.112840 | 0.113502 | -0.583 | pass | 65.858 | 65.707 | +0.23 |

The worst is sg13g2_buf_8_A at 0.5 ns with a fall at the input, 4.035 %.
Energy errors run from -1.58 % (sg13g2_a221oi_1_A2 at 0.1 ns) to +10.31 % (sg13g2_a221oi_1_C1 at 0.5 ns).
0 of 68 rows fail. The 34 runs took 6.2 s.
