# Paths with fanout against ngspice, sg13g2_typ

Made by `trawlib check paths configs/sg13g2_typ.toml --fanout -j 8 --report reports/sg13g2_typ/fanout_paths.md` at commit 4bdcd04.

For each input of each cell of the config, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of 3 sg13g2_inv_1 and 5 fF of wire. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1_A | 0.1 | rise | rise | 0.100948 | 0.100842 | +0.105 | pass | 45.500 | 45.310 | +0.42 |
| sg13g2_inv_1_A | 0.1 | fall | fall | 0.097447 | 0.099415 | -1.979 | pass | 45.500 | 45.310 | +0.42 |
| sg13g2_nand3_1_A | 0.1 | rise | rise | 0.106967 | 0.107135 | -0.157 | pass | 49.131 | 49.130 | +0.00 |
| sg13g2_nand3_1_A | 0.1 | fall | fall | 0.162677 | 0.164304 | -0.990 | pass | 49.131 | 49.130 | +0.00 |
| sg13g2_nand3_1_B | 0.1 | rise | rise | 0.109782 | 0.110000 | -0.198 | pass | 50.051 | 50.157 | -0.21 |
| sg13g2_nand3_1_B | 0.1 | fall | fall | 0.169267 | 0.170313 | -0.615 | pass | 50.051 | 50.157 | -0.21 |
| sg13g2_nand3_1_C | 0.1 | rise | rise | 0.111019 | 0.111131 | -0.101 | pass | 50.666 | 50.837 | -0.34 |
| sg13g2_nand3_1_C | 0.1 | fall | fall | 0.169809 | 0.170985 | -0.688 | pass | 50.666 | 50.837 | -0.34 |
| sg13g2_mux2_1_A0 | 0.1 | rise | fall | 0.185025 | 0.186353 | -0.712 | pass | 58.690 | 58.703 | -0.02 |
| sg13g2_mux2_1_A0 | 0.1 | fall | rise | 0.165174 | 0.165996 | -0.495 | pass | 58.690 | 58.703 | -0.02 |
| sg13g2_mux2_1_A1 | 0.1 | rise | fall | 0.192531 | 0.194129 | -0.823 | pass | 60.713 | 60.563 | +0.25 |
| sg13g2_mux2_1_A1 | 0.1 | fall | rise | 0.171132 | 0.172762 | -0.943 | pass | 60.713 | 60.563 | +0.25 |
| sg13g2_mux2_1_S | 0.1 | rise | fall | 0.190451 | 0.194522 | -2.093 | pass | 70.221 | 68.896 | +1.92 |
| sg13g2_mux2_1_S | 0.1 | fall | rise | 0.170994 | 0.175066 | -2.326 | pass | 70.221 | 68.896 | +1.92 |
| sg13g2_a221oi_1_A1 | 0.1 | rise | rise | 0.205198 | 0.211347 | -2.909 | pass | 56.356 | 56.733 | -0.66 |
| sg13g2_a221oi_1_A1 | 0.1 | fall | fall | 0.151074 | 0.152990 | -1.253 | pass | 56.356 | 56.733 | -0.66 |
| sg13g2_a221oi_1_A2 | 0.1 | rise | rise | 0.214572 | 0.221488 | -3.122 | pass | 57.602 | 58.340 | -1.26 |
| sg13g2_a221oi_1_A2 | 0.1 | fall | fall | 0.156355 | 0.157749 | -0.883 | pass | 57.602 | 58.340 | -1.26 |
| sg13g2_a221oi_1_B1 | 0.1 | rise | rise | 0.199263 | 0.202699 | -1.695 | pass | 54.594 | 54.164 | +0.79 |
| sg13g2_a221oi_1_B1 | 0.1 | fall | fall | 0.145224 | 0.147046 | -1.239 | pass | 54.594 | 54.164 | +0.79 |
| sg13g2_a221oi_1_B2 | 0.1 | rise | rise | 0.208337 | 0.212149 | -1.797 | pass | 55.761 | 55.624 | +0.25 |
| sg13g2_a221oi_1_B2 | 0.1 | fall | fall | 0.150147 | 0.151374 | -0.811 | pass | 55.761 | 55.624 | +0.25 |
| sg13g2_a221oi_1_C1 | 0.1 | rise | rise | 0.159412 | 0.159750 | -0.212 | pass | 52.705 | 50.774 | +3.80 |
| sg13g2_a221oi_1_C1 | 0.1 | fall | fall | 0.104748 | 0.107195 | -2.283 | pass | 52.705 | 50.774 | +3.80 |
| sg13g2_nor2b_2_A | 0.1 | rise | rise | 0.121650 | 0.121122 | +0.436 | pass | 53.841 | 53.590 | +0.47 |
| sg13g2_nor2b_2_A | 0.1 | fall | fall | 0.099250 | 0.101762 | -2.469 | pass | 53.841 | 53.590 | +0.47 |
| sg13g2_nor2b_2_B_N | 0.1 | rise | fall | 0.125479 | 0.125644 | -0.131 | pass | 64.114 | 63.882 | +0.36 |
| sg13g2_nor2b_2_B_N | 0.1 | fall | rise | 0.151666 | 0.153900 | -1.451 | pass | 64.114 | 63.882 | +0.36 |
| sg13g2_xnor2_1_A | 0.1 | rise | rise | 0.173861 | 0.175377 | -0.865 | pass | 56.662 | 53.788 | +5.34 |
| sg13g2_xnor2_1_A | 0.1 | fall | fall | 0.153193 | 0.154237 | -0.677 | pass | 56.662 | 53.788 | +5.34 |
| sg13g2_xnor2_1_B | 0.1 | rise | rise | 0.169815 | 0.169956 | -0.083 | pass | 55.882 | 52.354 | +6.74 |
| sg13g2_xnor2_1_B | 0.1 | fall | fall | 0.147263 | 0.149322 | -1.379 | pass | 55.882 | 52.354 | +6.74 |
| sg13g2_buf_8_A | 0.1 | rise | fall | 0.132358 | 0.134297 | -1.444 | pass | 116.248 | 114.954 | +1.13 |
| sg13g2_buf_8_A | 0.1 | fall | rise | 0.133105 | 0.139653 | -4.689 | pass | 116.248 | 114.954 | +1.13 |
| sg13g2_inv_1_A | 0.5 | rise | rise | 0.174930 | 0.172910 | +1.168 | pass | 47.584 | 47.437 | +0.31 |
| sg13g2_inv_1_A | 0.5 | fall | fall | 0.166466 | 0.166543 | -0.046 | pass | 47.584 | 47.437 | +0.31 |
| sg13g2_nand3_1_A | 0.5 | rise | rise | 0.181377 | 0.179854 | +0.847 | pass | 52.272 | 51.125 | +2.24 |
| sg13g2_nand3_1_A | 0.5 | fall | fall | 0.226108 | 0.226169 | -0.027 | pass | 52.272 | 51.125 | +2.24 |
| sg13g2_nand3_1_B | 0.5 | rise | rise | 0.184484 | 0.182804 | +0.919 | pass | 53.403 | 52.212 | +2.28 |
| sg13g2_nand3_1_B | 0.5 | fall | fall | 0.233577 | 0.233562 | +0.006 | pass | 53.403 | 52.212 | +2.28 |
| sg13g2_nand3_1_C | 0.5 | rise | rise | 0.185353 | 0.183156 | +1.200 | pass | 54.112 | 52.976 | +2.14 |
| sg13g2_nand3_1_C | 0.5 | fall | fall | 0.232280 | 0.232992 | -0.306 | pass | 54.112 | 52.976 | +2.14 |
| sg13g2_mux2_1_A0 | 0.5 | rise | fall | 0.255542 | 0.255036 | +0.198 | pass | 60.702 | 60.658 | +0.07 |
| sg13g2_mux2_1_A0 | 0.5 | fall | rise | 0.231604 | 0.230858 | +0.323 | pass | 60.702 | 60.658 | +0.07 |
| sg13g2_mux2_1_A1 | 0.5 | rise | fall | 0.267450 | 0.268457 | -0.375 | pass | 62.428 | 62.284 | +0.23 |
| sg13g2_mux2_1_A1 | 0.5 | fall | rise | 0.242887 | 0.244240 | -0.554 | pass | 62.428 | 62.284 | +0.23 |
| sg13g2_mux2_1_S | 0.5 | rise | fall | 0.272272 | 0.278237 | -2.144 | pass | 71.990 | 70.637 | +1.92 |
| sg13g2_mux2_1_S | 0.5 | fall | rise | 0.248817 | 0.256052 | -2.825 | pass | 71.990 | 70.637 | +1.92 |
| sg13g2_a221oi_1_A1 | 0.5 | rise | rise | 0.275580 | 0.281038 | -1.942 | pass | 59.623 | 58.769 | +1.45 |
| sg13g2_a221oi_1_A1 | 0.5 | fall | fall | 0.217427 | 0.217455 | -0.013 | pass | 59.623 | 58.769 | +1.45 |
| sg13g2_a221oi_1_A2 | 0.5 | rise | rise | 0.286230 | 0.292143 | -2.024 | pass | 60.925 | 60.405 | +0.86 |
| sg13g2_a221oi_1_A2 | 0.5 | fall | fall | 0.223624 | 0.223918 | -0.132 | pass | 60.925 | 60.405 | +0.86 |
| sg13g2_a221oi_1_B1 | 0.5 | rise | rise | 0.268456 | 0.270979 | -0.931 | pass | 57.872 | 56.197 | +2.98 |
| sg13g2_a221oi_1_B1 | 0.5 | fall | fall | 0.211693 | 0.211804 | -0.052 | pass | 57.872 | 56.197 | +2.98 |
| sg13g2_a221oi_1_B2 | 0.5 | rise | rise | 0.279303 | 0.281672 | -0.841 | pass | 59.075 | 57.703 | +2.38 |
| sg13g2_a221oi_1_B2 | 0.5 | fall | fall | 0.217726 | 0.217814 | -0.040 | pass | 59.075 | 57.703 | +2.38 |
| sg13g2_a221oi_1_C1 | 0.5 | rise | rise | 0.229335 | 0.227593 | +0.766 | pass | 55.837 | 52.833 | +5.69 |
| sg13g2_a221oi_1_C1 | 0.5 | fall | fall | 0.174580 | 0.175468 | -0.506 | pass | 55.837 | 52.833 | +5.69 |
| sg13g2_nor2b_2_A | 0.5 | rise | rise | 0.208843 | 0.206828 | +0.974 | pass | 55.391 | 55.225 | +0.30 |
| sg13g2_nor2b_2_A | 0.5 | fall | fall | 0.183114 | 0.186380 | -1.752 | pass | 55.391 | 55.225 | +0.30 |
| sg13g2_nor2b_2_B_N | 0.5 | rise | fall | 0.198874 | 0.197906 | +0.489 | pass | 66.941 | 65.842 | +1.67 |
| sg13g2_nor2b_2_B_N | 0.5 | fall | rise | 0.219644 | 0.220545 | -0.409 | pass | 66.941 | 65.842 | +1.67 |
| sg13g2_xnor2_1_A | 0.5 | rise | rise | 0.259424 | 0.260253 | -0.318 | pass | 59.550 | 55.651 | +7.01 |
| sg13g2_xnor2_1_A | 0.5 | fall | fall | 0.236358 | 0.235694 | +0.282 | pass | 59.550 | 55.651 | +7.01 |
| sg13g2_xnor2_1_B | 0.5 | rise | rise | 0.256128 | 0.253112 | +1.192 | pass | 58.582 | 54.146 | +8.19 |
| sg13g2_xnor2_1_B | 0.5 | fall | fall | 0.227959 | 0.229877 | -0.834 | pass | 58.582 | 54.146 | +8.19 |
| sg13g2_buf_8_A | 0.5 | rise | fall | 0.239696 | 0.242370 | -1.103 | pass | 116.695 | 116.172 | +0.45 |
| sg13g2_buf_8_A | 0.5 | fall | rise | 0.236705 | 0.244209 | -3.073 | pass | 116.695 | 116.172 | +0.45 |

The worst is sg13g2_buf_8_A at 0.1 ns with a fall at the input, 4.689 %.
Energy errors run from -1.26 % (sg13g2_a221oi_1_A2 at 0.1 ns) to +8.19 % (sg13g2_xnor2_1_B at 0.5 ns).
0 of 68 rows fail. The 34 runs took 7.1 s.
