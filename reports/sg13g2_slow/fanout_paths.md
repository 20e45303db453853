# Paths with fanout against ngspice, sg13g2_slow

Made by `trawlib check paths configs/sg13g2_slow.toml --fanout -j 8 --report reports/sg13g2_slow/fanout_paths.md` at commit 2bfdab2.

For each input of each cell of the config, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of 3 sg13g2_inv_1 and 5 fF of wire. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1_A | 0.1 | rise | rise | 0.163577 | 0.151784 | +7.770 | pass | 39.211 | 39.206 | +0.01 |
| sg13g2_nand3_1_A | 0.1 | fall | fall | 0.263099 | 0.248678 | +5.799 | pass | 39.211 | 39.206 | +0.01 |
| sg13g2_nand3_1_B | 0.1 | rise | rise | 0.167374 | 0.155974 | +7.308 | pass | 39.967 | 39.995 | -0.07 |
| sg13g2_nand3_1_B | 0.1 | fall | fall | 0.271685 | 0.258193 | +5.225 | pass | 39.967 | 39.995 | -0.07 |
| sg13g2_nand3_1_C | 0.1 | rise | rise | 0.168895 | 0.157631 | +7.145 | pass | 40.419 | 40.484 | -0.16 |
| sg13g2_nand3_1_C | 0.1 | fall | fall | 0.271754 | 0.259424 | +4.753 | pass | 40.419 | 40.484 | -0.16 |
| sg13g2_mux2_1_A0 | 0.1 | rise | fall | 0.286104 | 0.281709 | +1.560 | pass | 47.054 | 47.118 | -0.13 |
| sg13g2_mux2_1_A0 | 0.1 | fall | rise | 0.261779 | 0.248953 | +5.152 | pass | 47.054 | 47.118 | -0.13 |
| sg13g2_mux2_1_A1 | 0.1 | rise | fall | 0.298580 | 0.293512 | +1.727 | pass | 48.783 | 48.686 | +0.20 |
| sg13g2_mux2_1_A1 | 0.1 | fall | rise | 0.272324 | 0.258630 | +5.295 | pass | 48.783 | 48.686 | +0.20 |
| sg13g2_mux2_1_S | 0.1 | rise | fall | 0.291417 | 0.290502 | +0.315 | pass | 56.630 | 55.276 | +2.45 |
| sg13g2_mux2_1_S | 0.1 | fall | rise | 0.269152 | 0.259900 | +3.560 | pass | 56.630 | 55.276 | +2.45 |
| sg13g2_a221oi_1_A1 | 0.1 | rise | rise | 0.331009 | 0.314082 | +5.389 | pass | 44.734 | 44.927 | -0.43 |
| sg13g2_a221oi_1_A1 | 0.1 | fall | fall | 0.239937 | 0.229995 | +4.323 | pass | 44.734 | 44.927 | -0.43 |
| sg13g2_a221oi_1_A2 | 0.1 | rise | rise | 0.346488 | 0.329604 | +5.122 | pass | 45.898 | 46.182 | -0.61 |
| sg13g2_a221oi_1_A2 | 0.1 | fall | fall | 0.247282 | 0.237867 | +3.958 | pass | 45.898 | 46.182 | -0.61 |
| sg13g2_a221oi_1_B1 | 0.1 | rise | rise | 0.323154 | 0.301641 | +7.132 | pass | 43.591 | 43.001 | +1.37 |
| sg13g2_a221oi_1_B1 | 0.1 | fall | fall | 0.230044 | 0.220013 | +4.559 | pass | 43.591 | 43.001 | +1.37 |
| sg13g2_a221oi_1_B2 | 0.1 | rise | rise | 0.337170 | 0.315998 | +6.700 | pass | 44.644 | 44.135 | +1.15 |
| sg13g2_a221oi_1_B2 | 0.1 | fall | fall | 0.236244 | 0.227156 | +4.001 | pass | 44.644 | 44.135 | +1.15 |
| sg13g2_a221oi_1_C1 | 0.1 | rise | rise | 0.256799 | 0.235113 | +9.224 | pass | 42.378 | 40.544 | +4.52 |
| sg13g2_a221oi_1_C1 | 0.1 | fall | fall | 0.160467 | 0.153861 | +4.293 | pass | 42.378 | 40.544 | +4.52 |
| sg13g2_nor2b_2_A | 0.1 | rise | rise | 0.185424 | 0.171285 | +8.254 | pass | 43.166 | 43.016 | +0.35 |
| sg13g2_nor2b_2_A | 0.1 | fall | fall | 0.146312 | 0.140189 | +4.368 | pass | 43.166 | 43.016 | +0.35 |
| sg13g2_nor2b_2_B_N | 0.1 | rise | fall | 0.186914 | 0.182970 | +2.156 | pass | 51.266 | 51.181 | +0.17 |
| sg13g2_nor2b_2_B_N | 0.1 | fall | rise | 0.238187 | 0.226916 | +4.967 | pass | 51.266 | 51.181 | +0.17 |
| sg13g2_xnor2_1_A | 0.1 | rise | rise | 0.272685 | 0.254343 | +7.212 | pass | 45.211 | 42.707 | +5.86 |
| sg13g2_xnor2_1_A | 0.1 | fall | fall | 0.232907 | 0.226295 | +2.922 | pass | 45.211 | 42.707 | +5.86 |
| sg13g2_xnor2_1_B | 0.1 | rise | rise | 0.267704 | 0.246856 | +8.446 | pass | 44.567 | 41.641 | +7.03 |
| sg13g2_xnor2_1_B | 0.1 | fall | fall | 0.224668 | 0.218745 | +2.708 | pass | 44.567 | 41.641 | +7.03 |
| sg13g2_buf_8_A | 0.1 | rise | fall | 0.190443 | 0.190658 | -0.113 | pass | 92.891 | 91.959 | +1.01 |
| sg13g2_buf_8_A | 0.1 | fall | rise | 0.200752 | 0.198846 | +0.958 | pass | 92.891 | 91.959 | +1.01 |
| sg13g2_inv_1_A | 0.1 | rise | rise | 0.153779 | 0.141889 | +8.380 | pass | 36.383 | 36.301 | +0.23 |
| sg13g2_inv_1_A | 0.1 | fall | fall | 0.147622 | 0.140963 | +4.724 | pass | 36.383 | 36.301 | +0.23 |
| sg13g2_nand3_1_A | 0.5 | rise | rise | 0.275111 | 0.255656 | +7.610 | pass | 39.873 | 39.590 | +0.71 |
| sg13g2_nand3_1_A | 0.5 | fall | fall | 0.369023 | 0.340624 | +8.338 | pass | 39.873 | 39.590 | +0.71 |
| sg13g2_nand3_1_B | 0.5 | rise | rise | 0.278532 | 0.260077 | +7.096 | pass | 40.739 | 40.446 | +0.72 |
| sg13g2_nand3_1_B | 0.5 | fall | fall | 0.376888 | 0.353098 | +6.738 | pass | 40.739 | 40.446 | +0.72 |
| sg13g2_nand3_1_C | 0.5 | rise | rise | 0.278734 | 0.260867 | +6.849 | pass | 41.256 | 41.003 | +0.62 |
| sg13g2_nand3_1_C | 0.5 | fall | fall | 0.373610 | 0.353619 | +5.653 | pass | 41.256 | 41.003 | +0.62 |
| sg13g2_mux2_1_A0 | 0.5 | rise | fall | 0.390230 | 0.379521 | +2.822 | pass | 47.360 | 47.461 | -0.21 |
| sg13g2_mux2_1_A0 | 0.5 | fall | rise | 0.369127 | 0.345146 | +6.948 | pass | 47.360 | 47.461 | -0.21 |
| sg13g2_mux2_1_A1 | 0.5 | rise | fall | 0.410700 | 0.398068 | +3.173 | pass | 48.863 | 48.853 | +0.02 |
| sg13g2_mux2_1_A1 | 0.5 | fall | rise | 0.390436 | 0.362807 | +7.615 | pass | 48.863 | 48.853 | +0.02 |
| sg13g2_mux2_1_S | 0.5 | rise | fall | 0.411316 | 0.408244 | +0.752 | pass | 56.829 | 55.460 | +2.47 |
| sg13g2_mux2_1_S | 0.5 | fall | rise | 0.393397 | 0.376541 | +4.476 | pass | 56.829 | 55.460 | +2.47 |
| sg13g2_a221oi_1_A1 | 0.5 | rise | rise | 0.437926 | 0.414855 | +5.561 | pass | 45.443 | 45.367 | +0.17 |
| sg13g2_a221oi_1_A1 | 0.5 | fall | fall | 0.347441 | 0.325960 | +6.590 | pass | 45.443 | 45.367 | +0.17 |
| sg13g2_a221oi_1_A2 | 0.5 | rise | rise | 0.454926 | 0.431690 | +5.383 | pass | 46.632 | 46.651 | -0.04 |
| sg13g2_a221oi_1_A2 | 0.5 | fall | fall | 0.356585 | 0.336878 | +5.850 | pass | 46.632 | 46.651 | -0.04 |
| sg13g2_a221oi_1_B1 | 0.5 | rise | rise | 0.428771 | 0.400497 | +7.060 | pass | 44.299 | 43.444 | +1.97 |
| sg13g2_a221oi_1_B1 | 0.5 | fall | fall | 0.338158 | 0.316289 | +6.914 | pass | 44.299 | 43.444 | +1.97 |
| sg13g2_a221oi_1_B2 | 0.5 | rise | rise | 0.444157 | 0.416509 | +6.638 | pass | 45.402 | 44.619 | +1.76 |
| sg13g2_a221oi_1_B2 | 0.5 | fall | fall | 0.345483 | 0.326546 | +5.799 | pass | 45.402 | 44.619 | +1.76 |
| sg13g2_a221oi_1_C1 | 0.5 | rise | rise | 0.362061 | 0.332345 | +8.941 | pass | 43.018 | 40.966 | +5.01 |
| sg13g2_a221oi_1_C1 | 0.5 | fall | fall | 0.274902 | 0.255073 | +7.774 | pass | 43.018 | 40.966 | +5.01 |
| sg13g2_nor2b_2_A | 0.5 | rise | rise | 0.314804 | 0.290258 | +8.457 | pass | 43.118 | 43.020 | +0.23 |
| sg13g2_nor2b_2_A | 0.5 | fall | fall | 0.284735 | 0.261953 | +8.697 | pass | 43.118 | 43.020 | +0.23 |
| sg13g2_nor2b_2_B_N | 0.5 | rise | fall | 0.295856 | 0.286375 | +3.311 | pass | 51.779 | 51.517 | +0.51 |
| sg13g2_nor2b_2_B_N | 0.5 | fall | rise | 0.348239 | 0.326552 | +6.641 | pass | 51.779 | 51.517 | +0.51 |
| sg13g2_xnor2_1_A | 0.5 | rise | rise | 0.397499 | 0.374360 | +6.181 | pass | 45.777 | 43.086 | +6.25 |
| sg13g2_xnor2_1_A | 0.5 | fall | fall | 0.360859 | 0.344619 | +4.712 | pass | 45.777 | 43.086 | +6.25 |
| sg13g2_xnor2_1_B | 0.5 | rise | rise | 0.391700 | 0.363761 | +7.681 | pass | 45.062 | 41.953 | +7.41 |
| sg13g2_xnor2_1_B | 0.5 | fall | fall | 0.350774 | 0.336198 | +4.335 | pass | 45.062 | 41.953 | +7.41 |
| sg13g2_buf_8_A | 0.5 | rise | fall | 0.345136 | 0.335185 | +2.969 | pass | 91.894 | 91.462 | +0.47 |
| sg13g2_buf_8_A | 0.5 | fall | rise | 0.362141 | 0.340929 | +6.222 | pass | 91.894 | 91.462 | +0.47 |
| sg13g2_inv_1_A | 0.5 | rise | rise | 0.263866 | 0.244989 | +7.705 | pass | 36.790 | 36.739 | +0.14 |
| sg13g2_inv_1_A | 0.5 | fall | fall | 0.259963 | 0.240931 | +7.899 | pass | 36.790 | 36.739 | +0.14 |

The worst is sg13g2_a221oi_1_C1 at 0.1 ns with a rise at the input, 9.224 %.
Energy errors run from -0.61 % (sg13g2_a221oi_1_A2 at 0.1 ns) to +7.41 % (sg13g2_xnor2_1_B at 0.5 ns).

## Chains with fanout on every net

The chains of study/fanout_chains.toml start at an input port that drives sg13g2_inv_1, whose output drives the first of a series of equal stages. Every stage output, the last one included, also drives its receivers and carries its wire, and the path ends at the last stage output with no other load. OpenSTA holds the other inputs of the stages and receivers by `set_case_analysis` and sets the wire on each net by `set_load`. ngspice drives the same ramp through one full cycle first and takes the delays of the second rise and fall, from the input's 50 % crossing to the output's, at a largest step of 1 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

| chain | stage | stages | held | receiver | held | receivers a net | wire fF a net |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 3 | 0 |
| inv_1_fanout_two | sg13g2_inv_1 A | 8 | none | sg13g2_inv_1 A | none | 1 | 1 |
| nand3_1_fanout_two | sg13g2_nand3_1 A | 6 | B high and C high | sg13g2_nand3_1 B | A high and C high | 1 | 0 |

| chain | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | 0.05 | rise | fall | 0.561152 | 0.621181 | -9.664 | pass |
| inv_1_fanout_four | 0.05 | fall | rise | 0.553770 | 0.613046 | -9.669 | pass |
| inv_1_fanout_two | 0.05 | rise | fall | 0.514123 | 0.554090 | -7.213 | pass |
| inv_1_fanout_two | 0.05 | fall | rise | 0.511451 | 0.553049 | -7.522 | pass |
| nand3_1_fanout_two | 0.05 | rise | fall | 0.664323 | 0.678888 | -2.145 | pass |
| nand3_1_fanout_two | 0.05 | fall | rise | 0.709628 | 0.724689 | -2.078 | pass |
| inv_1_fanout_four | 0.5 | rise | fall | 0.697264 | 0.747234 | -6.687 | pass |
| inv_1_fanout_four | 0.5 | fall | rise | 0.694097 | 0.736572 | -5.767 | pass |
| inv_1_fanout_two | 0.5 | rise | fall | 0.651624 | 0.680329 | -4.219 | pass |
| inv_1_fanout_two | 0.5 | fall | rise | 0.652309 | 0.676030 | -3.509 | pass |
| nand3_1_fanout_two | 0.5 | rise | fall | 0.799633 | 0.804957 | -0.661 | pass |
| nand3_1_fanout_two | 0.5 | fall | rise | 0.840077 | 0.837860 | +0.265 | pass |

The worst chain is inv_1_fanout_four at 0.05 ns with a fall at the input, 9.669 %.
0 of 80 rows fail. The 40 runs took 32.8 s.
