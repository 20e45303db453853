# Paths with fanout against ngspice, sg13g2_typ

Made by `trawlib check paths configs/sg13g2_typ.toml --fanout -j 8 --report reports/sg13g2_typ/fanout_paths.md` at commit 2bfdab2.

For each input of each cell of the config, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of 3 sg13g2_inv_1 and 5 fF of wire. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1_A | 0.1 | rise | rise | 0.109153 | 0.100842 | +8.241 | pass | 45.411 | 45.310 | +0.22 |
| sg13g2_inv_1_A | 0.1 | fall | fall | 0.104576 | 0.099415 | +5.192 | pass | 45.411 | 45.310 | +0.22 |
| sg13g2_nand3_1_A | 0.1 | rise | rise | 0.115480 | 0.107135 | +7.789 | pass | 49.113 | 49.130 | -0.03 |
| sg13g2_nand3_1_A | 0.1 | fall | fall | 0.174504 | 0.164304 | +6.208 | pass | 49.113 | 49.130 | -0.03 |
| sg13g2_nand3_1_B | 0.1 | rise | rise | 0.117945 | 0.110000 | +7.223 | pass | 50.087 | 50.157 | -0.14 |
| sg13g2_nand3_1_B | 0.1 | fall | fall | 0.179567 | 0.170313 | +5.433 | pass | 50.087 | 50.157 | -0.14 |
| sg13g2_nand3_1_C | 0.1 | rise | rise | 0.118856 | 0.111131 | +6.952 | pass | 50.689 | 50.837 | -0.29 |
| sg13g2_nand3_1_C | 0.1 | fall | fall | 0.179208 | 0.170985 | +4.809 | pass | 50.689 | 50.837 | -0.29 |
| sg13g2_mux2_1_A0 | 0.1 | rise | fall | 0.189547 | 0.186353 | +1.714 | pass | 58.649 | 58.703 | -0.09 |
| sg13g2_mux2_1_A0 | 0.1 | fall | rise | 0.175522 | 0.165996 | +5.739 | pass | 58.649 | 58.703 | -0.09 |
| sg13g2_mux2_1_A1 | 0.1 | rise | fall | 0.197971 | 0.194129 | +1.979 | pass | 60.677 | 60.563 | +0.19 |
| sg13g2_mux2_1_A1 | 0.1 | fall | rise | 0.183569 | 0.172762 | +6.256 | pass | 60.677 | 60.563 | +0.19 |
| sg13g2_mux2_1_S | 0.1 | rise | fall | 0.194885 | 0.194522 | +0.187 | pass | 70.627 | 68.896 | +2.51 |
| sg13g2_mux2_1_S | 0.1 | fall | rise | 0.182431 | 0.175066 | +4.207 | pass | 70.627 | 68.896 | +2.51 |
| sg13g2_a221oi_1_A1 | 0.1 | rise | rise | 0.222936 | 0.211347 | +5.484 | pass | 56.357 | 56.733 | -0.66 |
| sg13g2_a221oi_1_A1 | 0.1 | fall | fall | 0.159892 | 0.152990 | +4.511 | pass | 56.357 | 56.733 | -0.66 |
| sg13g2_a221oi_1_A2 | 0.1 | rise | rise | 0.232396 | 0.221488 | +4.925 | pass | 57.832 | 58.340 | -0.87 |
| sg13g2_a221oi_1_A2 | 0.1 | fall | fall | 0.164374 | 0.157749 | +4.200 | pass | 57.832 | 58.340 | -0.87 |
| sg13g2_a221oi_1_B1 | 0.1 | rise | rise | 0.217179 | 0.202699 | +7.143 | pass | 54.661 | 54.164 | +0.92 |
| sg13g2_a221oi_1_B1 | 0.1 | fall | fall | 0.154108 | 0.147046 | +4.802 | pass | 54.661 | 54.164 | +0.92 |
| sg13g2_a221oi_1_B2 | 0.1 | rise | rise | 0.226048 | 0.212149 | +6.551 | pass | 55.986 | 55.624 | +0.65 |
| sg13g2_a221oi_1_B2 | 0.1 | fall | fall | 0.157837 | 0.151374 | +4.269 | pass | 55.986 | 55.624 | +0.65 |
| sg13g2_a221oi_1_C1 | 0.1 | rise | rise | 0.174485 | 0.159750 | +9.223 | pass | 52.948 | 50.774 | +4.28 |
| sg13g2_a221oi_1_C1 | 0.1 | fall | fall | 0.112384 | 0.107195 | +4.841 | pass | 52.948 | 50.774 | +4.28 |
| sg13g2_nor2b_2_A | 0.1 | rise | rise | 0.131790 | 0.121122 | +8.808 | pass | 53.848 | 53.590 | +0.48 |
| sg13g2_nor2b_2_A | 0.1 | fall | fall | 0.108330 | 0.101762 | +6.455 | pass | 53.848 | 53.590 | +0.48 |
| sg13g2_nor2b_2_B_N | 0.1 | rise | fall | 0.128528 | 0.125644 | +2.295 | pass | 64.059 | 63.882 | +0.28 |
| sg13g2_nor2b_2_B_N | 0.1 | fall | rise | 0.162183 | 0.153900 | +5.382 | pass | 64.059 | 63.882 | +0.28 |
| sg13g2_xnor2_1_A | 0.1 | rise | rise | 0.188052 | 0.175377 | +7.227 | pass | 56.724 | 53.788 | +5.46 |
| sg13g2_xnor2_1_A | 0.1 | fall | fall | 0.160176 | 0.154237 | +3.850 | pass | 56.724 | 53.788 | +5.46 |
| sg13g2_xnor2_1_B | 0.1 | rise | rise | 0.184222 | 0.169956 | +8.394 | pass | 55.841 | 52.354 | +6.66 |
| sg13g2_xnor2_1_B | 0.1 | fall | fall | 0.154852 | 0.149322 | +3.703 | pass | 55.841 | 52.354 | +6.66 |
| sg13g2_buf_8_A | 0.1 | rise | fall | 0.136835 | 0.134297 | +1.889 | pass | 116.170 | 114.954 | +1.06 |
| sg13g2_buf_8_A | 0.1 | fall | rise | 0.144013 | 0.139653 | +3.122 | pass | 116.170 | 114.954 | +1.06 |
| sg13g2_inv_1_A | 0.5 | rise | rise | 0.186207 | 0.172910 | +7.690 | pass | 47.411 | 47.437 | -0.05 |
| sg13g2_inv_1_A | 0.5 | fall | fall | 0.180428 | 0.166543 | +8.337 | pass | 47.411 | 47.437 | -0.05 |
| sg13g2_nand3_1_A | 0.5 | rise | rise | 0.193464 | 0.179854 | +7.568 | pass | 52.148 | 51.125 | +2.00 |
| sg13g2_nand3_1_A | 0.5 | fall | fall | 0.245663 | 0.226169 | +8.619 | pass | 52.148 | 51.125 | +2.00 |
| sg13g2_nand3_1_B | 0.5 | rise | rise | 0.195665 | 0.182804 | +7.035 | pass | 53.361 | 52.212 | +2.20 |
| sg13g2_nand3_1_B | 0.5 | fall | fall | 0.249224 | 0.233562 | +6.706 | pass | 53.361 | 52.212 | +2.20 |
| sg13g2_nand3_1_C | 0.5 | rise | rise | 0.195647 | 0.183156 | +6.820 | pass | 54.082 | 52.976 | +2.09 |
| sg13g2_nand3_1_C | 0.5 | fall | fall | 0.245614 | 0.232992 | +5.417 | pass | 54.082 | 52.976 | +2.09 |
| sg13g2_mux2_1_A0 | 0.5 | rise | fall | 0.262590 | 0.255036 | +2.962 | pass | 60.552 | 60.658 | -0.18 |
| sg13g2_mux2_1_A0 | 0.5 | fall | rise | 0.247594 | 0.230858 | +7.250 | pass | 60.552 | 60.658 | -0.18 |
| sg13g2_mux2_1_A1 | 0.5 | rise | fall | 0.276834 | 0.268457 | +3.121 | pass | 62.239 | 62.284 | -0.07 |
| sg13g2_mux2_1_A1 | 0.5 | fall | rise | 0.263871 | 0.244240 | +8.038 | pass | 62.239 | 62.284 | -0.07 |
| sg13g2_mux2_1_S | 0.5 | rise | fall | 0.278999 | 0.278237 | +0.274 | pass | 72.282 | 70.637 | +2.33 |
| sg13g2_mux2_1_S | 0.5 | fall | rise | 0.266990 | 0.256052 | +4.272 | pass | 72.282 | 70.637 | +2.33 |
| sg13g2_a221oi_1_A1 | 0.5 | rise | rise | 0.295495 | 0.281038 | +5.144 | pass | 59.489 | 58.769 | +1.22 |
| sg13g2_a221oi_1_A1 | 0.5 | fall | fall | 0.232357 | 0.217455 | +6.853 | pass | 59.489 | 58.769 | +1.22 |
| sg13g2_a221oi_1_A2 | 0.5 | rise | rise | 0.306421 | 0.292143 | +4.887 | pass | 61.010 | 60.405 | +1.00 |
| sg13g2_a221oi_1_A2 | 0.5 | fall | fall | 0.236536 | 0.223918 | +5.635 | pass | 61.010 | 60.405 | +1.00 |
| sg13g2_a221oi_1_B1 | 0.5 | rise | rise | 0.288827 | 0.270979 | +6.586 | pass | 57.800 | 56.197 | +2.85 |
| sg13g2_a221oi_1_B1 | 0.5 | fall | fall | 0.226934 | 0.211804 | +7.144 | pass | 57.800 | 56.197 | +2.85 |
| sg13g2_a221oi_1_B2 | 0.5 | rise | rise | 0.299223 | 0.281672 | +6.231 | pass | 59.169 | 57.703 | +2.54 |
| sg13g2_a221oi_1_B2 | 0.5 | fall | fall | 0.229992 | 0.217814 | +5.591 | pass | 59.169 | 57.703 | +2.54 |
| sg13g2_a221oi_1_C1 | 0.5 | rise | rise | 0.247838 | 0.227593 | +8.895 | pass | 55.928 | 52.833 | +5.86 |
| sg13g2_a221oi_1_C1 | 0.5 | fall | fall | 0.189693 | 0.175468 | +8.106 | pass | 55.928 | 52.833 | +5.86 |
| sg13g2_nor2b_2_A | 0.5 | rise | rise | 0.224482 | 0.206828 | +8.535 | pass | 55.247 | 55.225 | +0.04 |
| sg13g2_nor2b_2_A | 0.5 | fall | fall | 0.202984 | 0.186380 | +8.909 | pass | 55.247 | 55.225 | +0.04 |
| sg13g2_nor2b_2_B_N | 0.5 | rise | fall | 0.204446 | 0.197906 | +3.305 | pass | 66.834 | 65.842 | +1.51 |
| sg13g2_nor2b_2_B_N | 0.5 | fall | rise | 0.235782 | 0.220545 | +6.909 | pass | 66.834 | 65.842 | +1.51 |
| sg13g2_xnor2_1_A | 0.5 | rise | rise | 0.275412 | 0.260253 | +5.825 | pass | 59.554 | 55.651 | +7.01 |
| sg13g2_xnor2_1_A | 0.5 | fall | fall | 0.246843 | 0.235694 | +4.730 | pass | 59.554 | 55.651 | +7.01 |
| sg13g2_xnor2_1_B | 0.5 | rise | rise | 0.272686 | 0.253112 | +7.733 | pass | 58.502 | 54.146 | +8.05 |
| sg13g2_xnor2_1_B | 0.5 | fall | fall | 0.239874 | 0.229877 | +4.349 | pass | 58.502 | 54.146 | +8.05 |
| sg13g2_buf_8_A | 0.5 | rise | fall | 0.249816 | 0.242370 | +3.072 | pass | 116.461 | 116.172 | +0.25 |
| sg13g2_buf_8_A | 0.5 | fall | rise | 0.259837 | 0.244209 | +6.399 | pass | 116.461 | 116.172 | +0.25 |

The worst is sg13g2_a221oi_1_C1 at 0.1 ns with a rise at the input, 9.223 %.
Energy errors run from -0.87 % (sg13g2_a221oi_1_A2 at 0.1 ns) to +8.05 % (sg13g2_xnor2_1_B at 0.5 ns).

## Chains with fanout on every net

The chains of study/fanout_chains.toml start at an input port that drives sg13g2_inv_1, whose output drives the first of a series of equal stages. Every stage output, the last one included, also drives its receivers and carries its wire, and the path ends at the last stage output with no other load. OpenSTA holds the other inputs of the stages and receivers by `set_case_analysis` and sets the wire on each net by `set_load`. ngspice drives the same ramp through one full cycle first and takes the delays of the second rise and fall, from the input's 50 % crossing to the output's, at a largest step of 1 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

| chain | stage | stages | held | receiver | held | receivers a net | wire fF a net |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 3 | 0 |
| inv_1_fanout_two | sg13g2_inv_1 A | 8 | none | sg13g2_inv_1 A | none | 1 | 1 |
| nand3_1_fanout_two | sg13g2_nand3_1 A | 6 | B high and C high | sg13g2_nand3_1 B | A high and C high | 1 | 0 |

| chain | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | 0.05 | rise | fall | 0.365065 | 0.401569 | -9.090 | pass |
| inv_1_fanout_four | 0.05 | fall | rise | 0.359590 | 0.394750 | -8.907 | pass |
| inv_1_fanout_two | 0.05 | rise | fall | 0.332490 | 0.354604 | -6.236 | pass |
| inv_1_fanout_two | 0.05 | fall | rise | 0.330938 | 0.353441 | -6.367 | pass |
| nand3_1_fanout_two | 0.05 | rise | fall | 0.420348 | 0.426503 | -1.443 | pass |
| nand3_1_fanout_two | 0.05 | fall | rise | 0.446524 | 0.452431 | -1.306 | pass |
| inv_1_fanout_four | 0.5 | rise | fall | 0.463244 | 0.492177 | -5.879 | pass |
| inv_1_fanout_four | 0.5 | fall | rise | 0.458613 | 0.481660 | -4.785 | pass |
| inv_1_fanout_two | 0.5 | rise | fall | 0.431604 | 0.445378 | -3.093 | pass |
| inv_1_fanout_two | 0.5 | fall | rise | 0.428894 | 0.439569 | -2.428 | pass |
| nand3_1_fanout_two | 0.5 | rise | fall | 0.517173 | 0.517177 | -0.001 | pass |
| nand3_1_fanout_two | 0.5 | fall | rise | 0.537558 | 0.531593 | +1.122 | pass |

The worst chain is inv_1_fanout_four at 0.05 ns with a rise at the input, 9.090 %.
0 of 80 rows fail. The 40 runs took 32.0 s.
