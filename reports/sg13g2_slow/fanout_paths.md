# Paths with fanout against ngspice, sg13g2_slow

Made by `trawlib check paths configs/sg13g2_slow.toml --fanout -j 8 --report reports/sg13g2_slow/fanout_paths.md` at commit 4bdcd04.

For each input of each cell of the config, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of 3 sg13g2_inv_1 and 5 fF of wire. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1_A | 0.1 | rise | rise | 0.151222 | 0.151784 | -0.370 | pass | 39.156 | 39.206 | -0.13 |
| sg13g2_nand3_1_A | 0.1 | fall | fall | 0.246070 | 0.248678 | -1.049 | pass | 39.156 | 39.206 | -0.13 |
| sg13g2_nand3_1_B | 0.1 | rise | rise | 0.155455 | 0.155974 | -0.333 | pass | 39.896 | 39.995 | -0.25 |
| sg13g2_nand3_1_B | 0.1 | fall | fall | 0.255763 | 0.258193 | -0.941 | pass | 39.896 | 39.995 | -0.25 |
| sg13g2_nand3_1_C | 0.1 | rise | rise | 0.157400 | 0.157631 | -0.147 | pass | 40.357 | 40.484 | -0.31 |
| sg13g2_nand3_1_C | 0.1 | fall | fall | 0.257364 | 0.259424 | -0.794 | pass | 40.357 | 40.484 | -0.31 |
| sg13g2_mux2_1_A0 | 0.1 | rise | fall | 0.279350 | 0.281709 | -0.837 | pass | 47.024 | 47.118 | -0.20 |
| sg13g2_mux2_1_A0 | 0.1 | fall | rise | 0.247112 | 0.248953 | -0.740 | pass | 47.024 | 47.118 | -0.20 |
| sg13g2_mux2_1_A1 | 0.1 | rise | fall | 0.290721 | 0.293512 | -0.951 | pass | 48.745 | 48.686 | +0.12 |
| sg13g2_mux2_1_A1 | 0.1 | fall | rise | 0.255350 | 0.258630 | -1.268 | pass | 48.745 | 48.686 | +0.12 |
| sg13g2_mux2_1_S | 0.1 | rise | fall | 0.284461 | 0.290502 | -2.080 | pass | 56.231 | 55.276 | +1.73 |
| sg13g2_mux2_1_S | 0.1 | fall | rise | 0.253096 | 0.259900 | -2.618 | pass | 56.231 | 55.276 | +1.73 |
| sg13g2_a221oi_1_A1 | 0.1 | rise | rise | 0.304176 | 0.314082 | -3.154 | pass | 44.638 | 44.927 | -0.64 |
| sg13g2_a221oi_1_A1 | 0.1 | fall | fall | 0.227291 | 0.229995 | -1.175 | pass | 44.638 | 44.927 | -0.64 |
| sg13g2_a221oi_1_A2 | 0.1 | rise | rise | 0.319399 | 0.329604 | -3.096 | pass | 45.701 | 46.182 | -1.04 |
| sg13g2_a221oi_1_A2 | 0.1 | fall | fall | 0.235342 | 0.237867 | -1.061 | pass | 45.701 | 46.182 | -1.04 |
| sg13g2_a221oi_1_B1 | 0.1 | rise | rise | 0.296374 | 0.301641 | -1.746 | pass | 43.538 | 43.001 | +1.25 |
| sg13g2_a221oi_1_B1 | 0.1 | fall | fall | 0.217443 | 0.220013 | -1.168 | pass | 43.538 | 43.001 | +1.25 |
| sg13g2_a221oi_1_B2 | 0.1 | rise | rise | 0.310383 | 0.315998 | -1.777 | pass | 44.457 | 44.135 | +0.73 |
| sg13g2_a221oi_1_B2 | 0.1 | fall | fall | 0.224857 | 0.227156 | -1.012 | pass | 44.457 | 44.135 | +0.73 |
| sg13g2_a221oi_1_C1 | 0.1 | rise | rise | 0.234434 | 0.235113 | -0.289 | pass | 42.168 | 40.544 | +4.00 |
| sg13g2_a221oi_1_C1 | 0.1 | fall | fall | 0.150107 | 0.153861 | -2.440 | pass | 42.168 | 40.544 | +4.00 |
| sg13g2_nor2b_2_A | 0.1 | rise | rise | 0.170999 | 0.171285 | -0.167 | pass | 43.087 | 43.016 | +0.17 |
| sg13g2_nor2b_2_A | 0.1 | fall | fall | 0.134153 | 0.140189 | -4.305 | pass | 43.087 | 43.016 | +0.17 |
| sg13g2_nor2b_2_B_N | 0.1 | rise | fall | 0.182468 | 0.182970 | -0.274 | pass | 51.234 | 51.181 | +0.10 |
| sg13g2_nor2b_2_B_N | 0.1 | fall | rise | 0.223208 | 0.226916 | -1.634 | pass | 51.234 | 51.181 | +0.10 |
| sg13g2_xnor2_1_A | 0.1 | rise | rise | 0.251489 | 0.254343 | -1.122 | pass | 45.130 | 42.707 | +5.67 |
| sg13g2_xnor2_1_A | 0.1 | fall | fall | 0.222413 | 0.226295 | -1.716 | pass | 45.130 | 42.707 | +5.67 |
| sg13g2_xnor2_1_B | 0.1 | rise | rise | 0.246152 | 0.246856 | -0.285 | pass | 44.549 | 41.641 | +6.98 |
| sg13g2_xnor2_1_B | 0.1 | fall | fall | 0.213692 | 0.218745 | -2.310 | pass | 44.549 | 41.641 | +6.98 |
| sg13g2_buf_8_A | 0.1 | rise | fall | 0.183233 | 0.190658 | -3.894 | pass | 92.873 | 91.959 | +0.99 |
| sg13g2_buf_8_A | 0.1 | fall | rise | 0.183578 | 0.198846 | -7.678 | pass | 92.873 | 91.959 | +0.99 |
| sg13g2_inv_1_A | 0.1 | rise | rise | 0.141805 | 0.141889 | -0.059 | pass | 36.385 | 36.301 | +0.23 |
| sg13g2_inv_1_A | 0.1 | fall | fall | 0.137889 | 0.140963 | -2.181 | pass | 36.385 | 36.301 | +0.23 |
| sg13g2_nand3_1_A | 0.5 | rise | rise | 0.257639 | 0.255656 | +0.776 | pass | 39.886 | 39.590 | +0.75 |
| sg13g2_nand3_1_A | 0.5 | fall | fall | 0.341065 | 0.340624 | +0.129 | pass | 39.886 | 39.590 | +0.75 |
| sg13g2_nand3_1_B | 0.5 | rise | rise | 0.262293 | 0.260077 | +0.852 | pass | 40.729 | 40.446 | +0.70 |
| sg13g2_nand3_1_B | 0.5 | fall | fall | 0.352324 | 0.353098 | -0.219 | pass | 40.729 | 40.446 | +0.70 |
| sg13g2_nand3_1_C | 0.5 | rise | rise | 0.263787 | 0.260867 | +1.119 | pass | 41.238 | 41.003 | +0.57 |
| sg13g2_nand3_1_C | 0.5 | fall | fall | 0.353367 | 0.353619 | -0.071 | pass | 41.238 | 41.003 | +0.57 |
| sg13g2_mux2_1_A0 | 0.5 | rise | fall | 0.379759 | 0.379521 | +0.063 | pass | 47.391 | 47.461 | -0.15 |
| sg13g2_mux2_1_A0 | 0.5 | fall | rise | 0.346104 | 0.345146 | +0.278 | pass | 47.391 | 47.461 | -0.15 |
| sg13g2_mux2_1_A1 | 0.5 | rise | fall | 0.397200 | 0.398068 | -0.218 | pass | 48.909 | 48.853 | +0.11 |
| sg13g2_mux2_1_A1 | 0.5 | fall | rise | 0.361833 | 0.362807 | -0.268 | pass | 48.909 | 48.853 | +0.11 |
| sg13g2_mux2_1_S | 0.5 | rise | fall | 0.400799 | 0.408244 | -1.824 | pass | 56.489 | 55.460 | +1.85 |
| sg13g2_mux2_1_S | 0.5 | fall | rise | 0.368187 | 0.376541 | -2.219 | pass | 56.489 | 55.460 | +1.85 |
| sg13g2_a221oi_1_A1 | 0.5 | rise | rise | 0.407788 | 0.414855 | -1.703 | pass | 45.432 | 45.367 | +0.14 |
| sg13g2_a221oi_1_A1 | 0.5 | fall | fall | 0.326152 | 0.325960 | +0.059 | pass | 45.432 | 45.367 | +0.14 |
| sg13g2_a221oi_1_A2 | 0.5 | rise | rise | 0.424186 | 0.431690 | -1.738 | pass | 46.526 | 46.651 | -0.27 |
| sg13g2_a221oi_1_A2 | 0.5 | fall | fall | 0.337334 | 0.336878 | +0.135 | pass | 46.526 | 46.651 | -0.27 |
| sg13g2_a221oi_1_B1 | 0.5 | rise | rise | 0.398678 | 0.400497 | -0.454 | pass | 44.326 | 43.444 | +2.03 |
| sg13g2_a221oi_1_B1 | 0.5 | fall | fall | 0.316718 | 0.316289 | +0.136 | pass | 44.326 | 43.444 | +2.03 |
| sg13g2_a221oi_1_B2 | 0.5 | rise | rise | 0.414119 | 0.416509 | -0.574 | pass | 45.289 | 44.619 | +1.50 |
| sg13g2_a221oi_1_B2 | 0.5 | fall | fall | 0.327432 | 0.326546 | +0.271 | pass | 45.289 | 44.619 | +1.50 |
| sg13g2_a221oi_1_C1 | 0.5 | rise | rise | 0.334803 | 0.332345 | +0.740 | pass | 42.893 | 40.966 | +4.70 |
| sg13g2_a221oi_1_C1 | 0.5 | fall | fall | 0.253828 | 0.255073 | -0.488 | pass | 42.893 | 40.966 | +4.70 |
| sg13g2_nor2b_2_A | 0.5 | rise | rise | 0.293274 | 0.290258 | +1.039 | pass | 43.116 | 43.020 | +0.22 |
| sg13g2_nor2b_2_A | 0.5 | fall | fall | 0.259143 | 0.261953 | -1.073 | pass | 43.116 | 43.020 | +0.22 |
| sg13g2_nor2b_2_B_N | 0.5 | rise | fall | 0.287737 | 0.286375 | +0.476 | pass | 51.785 | 51.517 | +0.52 |
| sg13g2_nor2b_2_B_N | 0.5 | fall | rise | 0.325181 | 0.326552 | -0.420 | pass | 51.785 | 51.517 | +0.52 |
| sg13g2_xnor2_1_A | 0.5 | rise | rise | 0.374100 | 0.374360 | -0.069 | pass | 45.723 | 43.086 | +6.12 |
| sg13g2_xnor2_1_A | 0.5 | fall | fall | 0.345736 | 0.344619 | +0.324 | pass | 45.723 | 43.086 | +6.12 |
| sg13g2_xnor2_1_B | 0.5 | rise | rise | 0.367298 | 0.363761 | +0.972 | pass | 45.062 | 41.953 | +7.41 |
| sg13g2_xnor2_1_B | 0.5 | fall | fall | 0.334436 | 0.336198 | -0.524 | pass | 45.062 | 41.953 | +7.41 |
| sg13g2_buf_8_A | 0.5 | rise | fall | 0.329675 | 0.335185 | -1.644 | pass | 91.932 | 91.462 | +0.51 |
| sg13g2_buf_8_A | 0.5 | fall | rise | 0.329692 | 0.340929 | -3.296 | pass | 91.932 | 91.462 | +0.51 |
| sg13g2_inv_1_A | 0.5 | rise | rise | 0.247453 | 0.244989 | +1.006 | pass | 36.841 | 36.739 | +0.28 |
| sg13g2_inv_1_A | 0.5 | fall | fall | 0.240572 | 0.240931 | -0.149 | pass | 36.841 | 36.739 | +0.28 |

The worst is sg13g2_buf_8_A at 0.1 ns with a fall at the input, 7.678 %.
Energy errors run from -1.04 % (sg13g2_a221oi_1_A2 at 0.1 ns) to +7.41 % (sg13g2_xnor2_1_B at 0.5 ns).
0 of 68 rows fail. The 34 runs took 6.6 s.
