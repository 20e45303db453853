# Paths with fanout against ngspice, sg13g2_fast

Made by `trawlib check paths configs/sg13g2_fast.toml --fanout -j 8 --report reports/sg13g2_fast/fanout_paths.md` at commit 2bfdab2.

For each input of each cell of the config, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of 3 sg13g2_inv_1 and 5 fF of wire. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1_A | 0.1 | rise | rise | 0.082394 | 0.076274 | +8.023 | pass | 62.680 | 63.005 | -0.52 |
| sg13g2_nand3_1_A | 0.1 | fall | fall | 0.125039 | 0.116907 | +6.955 | pass | 62.680 | 63.005 | -0.52 |
| sg13g2_nand3_1_B | 0.1 | rise | rise | 0.083854 | 0.078172 | +7.268 | pass | 63.975 | 64.374 | -0.62 |
| sg13g2_nand3_1_B | 0.1 | fall | fall | 0.128337 | 0.121102 | +5.975 | pass | 63.975 | 64.374 | -0.62 |
| sg13g2_nand3_1_C | 0.1 | rise | rise | 0.084259 | 0.078822 | +6.898 | pass | 64.820 | 65.335 | -0.79 |
| sg13g2_nand3_1_C | 0.1 | fall | fall | 0.127652 | 0.121461 | +5.097 | pass | 64.820 | 65.335 | -0.79 |
| sg13g2_mux2_1_A0 | 0.1 | rise | fall | 0.129005 | 0.126045 | +2.348 | pass | 73.398 | 73.545 | -0.20 |
| sg13g2_mux2_1_A0 | 0.1 | fall | rise | 0.121985 | 0.114546 | +6.494 | pass | 73.398 | 73.545 | -0.20 |
| sg13g2_mux2_1_A1 | 0.1 | rise | fall | 0.135173 | 0.131547 | +2.757 | pass | 75.701 | 75.662 | +0.05 |
| sg13g2_mux2_1_A1 | 0.1 | fall | rise | 0.128175 | 0.119685 | +7.093 | pass | 75.701 | 75.662 | +0.05 |
| sg13g2_mux2_1_S | 0.1 | rise | fall | 0.134218 | 0.133585 | +0.474 | pass | 88.154 | 86.056 | +2.44 |
| sg13g2_mux2_1_S | 0.1 | fall | rise | 0.127380 | 0.122042 | +4.374 | pass | 88.154 | 86.056 | +2.44 |
| sg13g2_a221oi_1_A1 | 0.1 | rise | rise | 0.150295 | 0.141805 | +5.987 | pass | 72.793 | 73.409 | -0.84 |
| sg13g2_a221oi_1_A1 | 0.1 | fall | fall | 0.114573 | 0.108879 | +5.229 | pass | 72.793 | 73.409 | -0.84 |
| sg13g2_a221oi_1_A2 | 0.1 | rise | rise | 0.156611 | 0.148299 | +5.605 | pass | 74.673 | 75.528 | -1.13 |
| sg13g2_a221oi_1_A2 | 0.1 | fall | fall | 0.117364 | 0.111885 | +4.898 | pass | 74.673 | 75.528 | -1.13 |
| sg13g2_a221oi_1_B1 | 0.1 | rise | rise | 0.146138 | 0.136058 | +7.409 | pass | 70.602 | 70.020 | +0.83 |
| sg13g2_a221oi_1_B1 | 0.1 | fall | fall | 0.110370 | 0.104460 | +5.658 | pass | 70.602 | 70.020 | +0.83 |
| sg13g2_a221oi_1_B2 | 0.1 | rise | rise | 0.151985 | 0.142208 | +6.875 | pass | 72.283 | 71.966 | +0.44 |
| sg13g2_a221oi_1_B2 | 0.1 | fall | fall | 0.112633 | 0.107176 | +5.092 | pass | 72.283 | 71.966 | +0.44 |
| sg13g2_a221oi_1_C1 | 0.1 | rise | rise | 0.118911 | 0.108951 | +9.142 | pass | 68.441 | 64.583 | +5.97 |
| sg13g2_a221oi_1_C1 | 0.1 | fall | fall | 0.080886 | 0.075961 | +6.483 | pass | 68.441 | 64.583 | +5.97 |
| sg13g2_nor2b_2_A | 0.1 | rise | rise | 0.094270 | 0.086903 | +8.477 | pass | 67.216 | 66.955 | +0.39 |
| sg13g2_nor2b_2_A | 0.1 | fall | fall | 0.079845 | 0.074130 | +7.709 | pass | 67.216 | 66.955 | +0.39 |
| sg13g2_nor2b_2_B_N | 0.1 | rise | fall | 0.091096 | 0.088487 | +2.947 | pass | 80.349 | 79.871 | +0.60 |
| sg13g2_nor2b_2_B_N | 0.1 | fall | rise | 0.111759 | 0.104899 | +6.539 | pass | 80.349 | 79.871 | +0.60 |
| sg13g2_xnor2_1_A | 0.1 | rise | rise | 0.129667 | 0.121493 | +6.728 | pass | 72.131 | 69.145 | +4.32 |
| sg13g2_xnor2_1_A | 0.1 | fall | fall | 0.115057 | 0.110694 | +3.942 | pass | 72.131 | 69.145 | +4.32 |
| sg13g2_xnor2_1_B | 0.1 | rise | rise | 0.127446 | 0.117924 | +8.075 | pass | 70.965 | 67.178 | +5.64 |
| sg13g2_xnor2_1_B | 0.1 | fall | fall | 0.111137 | 0.106933 | +3.932 | pass | 70.965 | 67.178 | +5.64 |
| sg13g2_buf_8_A | 0.1 | rise | fall | 0.100921 | 0.098766 | +2.182 | pass | 143.090 | 142.949 | +0.10 |
| sg13g2_buf_8_A | 0.1 | fall | rise | 0.105797 | 0.100605 | +5.161 | pass | 143.090 | 142.949 | +0.10 |
| sg13g2_inv_1_A | 0.1 | rise | rise | 0.078137 | 0.072157 | +8.288 | pass | 56.988 | 56.983 | +0.01 |
| sg13g2_inv_1_A | 0.1 | fall | fall | 0.075531 | 0.070676 | +6.870 | pass | 56.988 | 56.983 | +0.01 |
| sg13g2_nand3_1_A | 0.5 | rise | rise | 0.137741 | 0.127600 | +7.948 | pass | 74.806 | 71.381 | +4.80 |
| sg13g2_nand3_1_A | 0.5 | fall | fall | 0.170918 | 0.156236 | +9.397 | pass | 74.806 | 71.381 | +4.80 |
| sg13g2_nand3_1_B | 0.5 | rise | rise | 0.138998 | 0.129544 | +7.298 | pass | 76.603 | 72.722 | +5.34 |
| sg13g2_nand3_1_B | 0.5 | fall | fall | 0.172105 | 0.160528 | +7.212 | pass | 76.603 | 72.722 | +5.34 |
| sg13g2_nand3_1_C | 0.5 | rise | rise | 0.138758 | 0.129628 | +7.043 | pass | 77.586 | 73.759 | +5.19 |
| sg13g2_nand3_1_C | 0.5 | fall | fall | 0.168256 | 0.159368 | +5.577 | pass | 77.586 | 73.759 | +5.19 |
| sg13g2_mux2_1_A0 | 0.5 | rise | fall | 0.180930 | 0.174775 | +3.522 | pass | 82.020 | 81.812 | +0.25 |
| sg13g2_mux2_1_A0 | 0.5 | fall | rise | 0.168048 | 0.155722 | +7.916 | pass | 82.020 | 81.812 | +0.25 |
| sg13g2_mux2_1_A1 | 0.5 | rise | fall | 0.191478 | 0.184442 | +3.815 | pass | 83.810 | 83.617 | +0.23 |
| sg13g2_mux2_1_A1 | 0.5 | fall | rise | 0.179727 | 0.165358 | +8.689 | pass | 83.810 | 83.617 | +0.23 |
| sg13g2_mux2_1_S | 0.5 | rise | fall | 0.192048 | 0.192052 | -0.002 | pass | 96.358 | 94.146 | +2.35 |
| sg13g2_mux2_1_S | 0.5 | fall | rise | 0.180353 | 0.173714 | +3.822 | pass | 96.358 | 94.146 | +2.35 |
| sg13g2_a221oi_1_A1 | 0.5 | rise | rise | 0.199914 | 0.189764 | +5.349 | pass | 85.503 | 81.641 | +4.73 |
| sg13g2_a221oi_1_A1 | 0.5 | fall | fall | 0.161559 | 0.149986 | +7.717 | pass | 85.503 | 81.641 | +4.73 |
| sg13g2_a221oi_1_A2 | 0.5 | rise | rise | 0.206934 | 0.196953 | +5.068 | pass | 87.390 | 83.735 | +4.37 |
| sg13g2_a221oi_1_A2 | 0.5 | fall | fall | 0.162730 | 0.153307 | +6.147 | pass | 87.390 | 83.735 | +4.37 |
| sg13g2_a221oi_1_B1 | 0.5 | rise | rise | 0.195550 | 0.183152 | +6.769 | pass | 83.307 | 78.255 | +6.46 |
| sg13g2_a221oi_1_B1 | 0.5 | fall | fall | 0.157581 | 0.145764 | +8.106 | pass | 83.307 | 78.255 | +6.46 |
| sg13g2_a221oi_1_B2 | 0.5 | rise | rise | 0.202177 | 0.190118 | +6.343 | pass | 84.997 | 80.178 | +6.01 |
| sg13g2_a221oi_1_B2 | 0.5 | fall | fall | 0.157947 | 0.148776 | +6.164 | pass | 84.997 | 80.178 | +6.01 |
| sg13g2_a221oi_1_C1 | 0.5 | rise | rise | 0.170865 | 0.156964 | +8.857 | pass | 80.669 | 73.065 | +10.41 |
| sg13g2_a221oi_1_C1 | 0.5 | fall | fall | 0.130844 | 0.119697 | +9.312 | pass | 80.669 | 73.065 | +10.41 |
| sg13g2_nor2b_2_A | 0.5 | rise | rise | 0.159008 | 0.147435 | +7.849 | pass | 75.119 | 75.419 | -0.40 |
| sg13g2_nor2b_2_A | 0.5 | fall | fall | 0.138718 | 0.128270 | +8.146 | pass | 75.119 | 75.419 | -0.40 |
| sg13g2_nor2b_2_B_N | 0.5 | rise | fall | 0.143320 | 0.139087 | +3.043 | pass | 91.844 | 88.229 | +4.10 |
| sg13g2_nor2b_2_B_N | 0.5 | fall | rise | 0.157032 | 0.146964 | +6.850 | pass | 91.844 | 88.229 | +4.10 |
| sg13g2_xnor2_1_A | 0.5 | rise | rise | 0.190064 | 0.180159 | +5.498 | pass | 83.835 | 76.904 | +9.01 |
| sg13g2_xnor2_1_A | 0.5 | fall | fall | 0.169902 | 0.162305 | +4.681 | pass | 83.835 | 76.904 | +9.01 |
| sg13g2_xnor2_1_B | 0.5 | rise | rise | 0.190017 | 0.176297 | +7.782 | pass | 82.160 | 74.971 | +9.59 |
| sg13g2_xnor2_1_B | 0.5 | fall | fall | 0.164762 | 0.157616 | +4.534 | pass | 82.160 | 74.971 | +9.59 |
| sg13g2_buf_8_A | 0.5 | rise | fall | 0.178744 | 0.175063 | +2.102 | pass | 151.742 | 152.852 | -0.73 |
| sg13g2_buf_8_A | 0.5 | fall | rise | 0.179779 | 0.169598 | +6.003 | pass | 151.742 | 152.852 | -0.73 |
| sg13g2_inv_1_A | 0.5 | rise | rise | 0.132267 | 0.122926 | +7.599 | pass | 65.440 | 65.707 | -0.41 |
| sg13g2_inv_1_A | 0.5 | fall | fall | 0.123583 | 0.113502 | +8.882 | pass | 65.440 | 65.707 | -0.41 |

The worst is sg13g2_nand3_1_A at 0.5 ns with a fall at the input, 9.397 %.
Energy errors run from -1.13 % (sg13g2_a221oi_1_A2 at 0.1 ns) to +10.41 % (sg13g2_a221oi_1_C1 at 0.5 ns).

## Chains with fanout on every net

The chains of study/fanout_chains.toml start at an input port that drives sg13g2_inv_1, whose output drives the first of a series of equal stages. Every stage output, the last one included, also drives its receivers and carries its wire, and the path ends at the last stage output with no other load. OpenSTA holds the other inputs of the stages and receivers by `set_case_analysis` and sets the wire on each net by `set_load`. ngspice drives the same ramp through one full cycle first and takes the delays of the second rise and fall, from the input's 50 % crossing to the output's, at a largest step of 1 ps. The gate compares OpenSTA's max path with ngspice and passes within 10 %.

| chain | stage | stages | held | receiver | held | receivers a net | wire fF a net |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 3 | 0 |
| inv_1_fanout_two | sg13g2_inv_1 A | 8 | none | sg13g2_inv_1 A | none | 1 | 1 |
| nand3_1_fanout_two | sg13g2_nand3_1 A | 6 | B high and C high | sg13g2_nand3_1 B | A high and C high | 1 | 0 |

| chain | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | 0.05 | rise | fall | 0.246491 | 0.269847 | -8.655 | pass |
| inv_1_fanout_four | 0.05 | fall | rise | 0.243828 | 0.266002 | -8.336 | pass |
| inv_1_fanout_two | 0.05 | rise | fall | 0.222444 | 0.236832 | -6.075 | pass |
| inv_1_fanout_two | 0.05 | fall | rise | 0.221956 | 0.235911 | -5.915 | pass |
| nand3_1_fanout_two | 0.05 | rise | fall | 0.287986 | 0.289703 | -0.593 | pass |
| nand3_1_fanout_two | 0.05 | fall | rise | 0.305897 | 0.306160 | -0.086 | pass |
| inv_1_fanout_four | 0.5 | rise | fall | 0.317584 | 0.334354 | -5.016 | pass |
| inv_1_fanout_four | 0.5 | fall | rise | 0.309375 | 0.322778 | -4.152 | pass |
| inv_1_fanout_two | 0.5 | rise | fall | 0.292238 | 0.300959 | -2.898 | pass |
| inv_1_fanout_two | 0.5 | fall | rise | 0.285178 | 0.291603 | -2.203 | pass |
| nand3_1_fanout_two | 0.5 | rise | fall | 0.357421 | 0.353612 | +1.077 | pass |
| nand3_1_fanout_two | 0.5 | fall | rise | 0.367074 | 0.357350 | +2.721 | pass |

The worst chain is inv_1_fanout_four at 0.05 ns with a rise at the input, 8.655 %.
0 of 80 rows fail. The 40 runs took 27.2 s.
