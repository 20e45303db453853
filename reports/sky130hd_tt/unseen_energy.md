# Power tables at unseen points

Made by `trawlib check unseen configs/sky130hd_tt.toml -j 2 --report reports/sky130hd_tt/unseen_energy.md` at commit fff58f8.

Library `build/lib/trawlib_sky130hd_tt_1p80V_25C.lib`, cells sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__xnor2_1. Each internal_power group of an output, and each hidden power group of an input, gets 5 points drawn log-uniformly inside its intervals (seed 20261221), away from every grid and probe value, and its rise_power and fall_power tables are both compared there, since one transient measures both edges. Each point is simulated in every state its group names, with windows four times the longest segment that the characteriser used at the grid and probe points next to it in that state. No step is longer than 7 % of the ramp or 0.02 ns over each input ramp and the 1 ns after it, nor longer than 0.1 ns elsewhere. An edge's reference energy is what the power supplies deliver less the leakage of the state before and after the input's half-supply crossing, less the supply voltage times the load charge through an ammeter on a rising output. A point passes within 5 % of the reference or 2 fJ, whichever is larger. Each row is the table's worst point by error over allowance. No point is drawn in the groups of late input charge, which the second table checks at these same points.

| cell | pin | related pin | when | table | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | A | - | rise_power | 0.017 | 0.26 | 0.009 | slew 0.027146 ns, load 0.0015332 pF, state - | pass |
| sky130_fd_sc_hd__inv_1 | Y | A | - | fall_power | 0.015 | 3.40 | 0.007 | slew 1.4808 ns, load 0.032426 pF, state - | pass |
| sky130_fd_sc_hd__nand3_1 | Y | A | B&C | rise_power | 0.007 | 0.07 | 0.003 | slew 1.4617 ns, load 0.012823 pF, state B&C | pass |
| sky130_fd_sc_hd__nand3_1 | Y | A | B&C | fall_power | 0.008 | 0.36 | 0.004 | slew 1.4617 ns, load 0.012823 pF, state B&C | pass |
| sky130_fd_sc_hd__nand3_1 | Y | B | A&C | rise_power | 0.082 | 0.66 | 0.041 | slew 0.020652 ns, load 0.10094 pF, state A&C | pass |
| sky130_fd_sc_hd__nand3_1 | Y | B | A&C | fall_power | 0.027 | 2.01 | 0.013 | slew 0.52006 ns, load 0.00097122 pF, state A&C | pass |
| sky130_fd_sc_hd__nand3_1 | Y | C | A&B | rise_power | 0.197 | 1.37 | 0.099 | slew 0.73902 ns, load 0.011385 pF, state A&B | pass |
| sky130_fd_sc_hd__nand3_1 | Y | C | A&B | fall_power | 0.066 | 4.77 | 0.033 | slew 0.85569 ns, load 0.00066304 pF, state A&B | pass |
| sky130_fd_sc_hd__nand3_1 | A | - | !B&!C+!B&C+B&!C | rise_power | 0.018 | 0.44 | 0.009 | slew 0.034007 ns, load 0.0005 pF, state B&!C | pass |
| sky130_fd_sc_hd__nand3_1 | A | - | !B&!C+!B&C+B&!C | fall_power | 0.007 | 0.17 | 0.004 | slew 0.17238 ns, load 0.0005 pF, state !B&!C | pass |
| sky130_fd_sc_hd__nand3_1 | B | - | !A&!C+!A&C+A&!C | rise_power | 0.013 | 0.34 | 0.007 | slew 0.030558 ns, load 0.0005 pF, state !A&C | pass |
| sky130_fd_sc_hd__nand3_1 | B | - | !A&!C+!A&C+A&!C | fall_power | 0.051 | 1.28 | 0.025 | slew 0.1945 ns, load 0.0005 pF, state A&!C | pass |
| sky130_fd_sc_hd__nand3_1 | C | - | !A&!B+!A&B+A&!B | rise_power | 0.010 | 0.26 | 0.005 | slew 0.010556 ns, load 0.0005 pF, state !A&!B | pass |
| sky130_fd_sc_hd__nand3_1 | C | - | !A&!B+!A&B+A&!B | fall_power | 0.011 | 0.29 | 0.005 | slew 0.010556 ns, load 0.0005 pF, state !A&!B | pass |
| sky130_fd_sc_hd__mux2_1 | X | A0 | !A1&!S | rise_power | 0.058 | 0.70 | 0.029 | slew 0.59829 ns, load 0.099605 pF, state !A1&!S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A0 | !A1&!S | fall_power | 0.034 | 0.23 | 0.017 | slew 0.59829 ns, load 0.099605 pF, state !A1&!S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A0 | A1&!S | rise_power | 0.027 | 0.37 | 0.014 | slew 0.016043 ns, load 0.0066451 pF, state A1&!S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A0 | A1&!S | fall_power | 0.058 | 0.37 | 0.029 | slew 1.4878 ns, load 0.0010002 pF, state A1&!S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A1 | !A0&S | rise_power | 0.063 | 0.76 | 0.032 | slew 0.41442 ns, load 0.039293 pF, state !A0&S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A1 | !A0&S | fall_power | 0.052 | 0.35 | 0.026 | slew 0.41442 ns, load 0.039293 pF, state !A0&S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A1 | A0&S | rise_power | 0.018 | 0.26 | 0.009 | slew 0.79165 ns, load 0.00093542 pF, state A0&S | pass |
| sky130_fd_sc_hd__mux2_1 | X | A1 | A0&S | fall_power | 0.082 | 0.52 | 0.041 | slew 0.7954 ns, load 0.041874 pF, state A0&S | pass |
| sky130_fd_sc_hd__mux2_1 | X | S | !A0&A1 | rise_power | 0.056 | 0.69 | 0.028 | slew 0.072957 ns, load 0.012777 pF, state !A0&A1 | pass |
| sky130_fd_sc_hd__mux2_1 | X | S | !A0&A1 | fall_power | 0.075 | 0.30 | 0.037 | slew 0.28016 ns, load 0.0023864 pF, state !A0&A1 | pass |
| sky130_fd_sc_hd__mux2_1 | X | S | A0&!A1 | rise_power | 0.074 | 0.34 | 0.037 | slew 0.010369 ns, load 0.12774 pF, state A0&!A1 | pass |
| sky130_fd_sc_hd__mux2_1 | X | S | A0&!A1 | fall_power | 0.091 | 0.74 | 0.045 | slew 0.47306 ns, load 0.011552 pF, state A0&!A1 | pass |
| sky130_fd_sc_hd__mux2_1 | A0 | - | !A1&S | rise_power | 0.000 | 0.01 | 0.000 | slew 0.98455 ns, load 0.0005 pF, state !A1&S | pass |
| sky130_fd_sc_hd__mux2_1 | A0 | - | !A1&S | fall_power | 0.002 | 0.09 | 0.001 | slew 0.6037 ns, load 0.0005 pF, state !A1&S | pass |
| sky130_fd_sc_hd__mux2_1 | A0 | - | A1&S | rise_power | 0.001 | 0.15 | 0.001 | slew 0.38604 ns, load 0.0005 pF, state A1&S | pass |
| sky130_fd_sc_hd__mux2_1 | A0 | - | A1&S | fall_power | 0.002 | 0.19 | 0.001 | slew 0.11165 ns, load 0.0005 pF, state A1&S | pass |
| sky130_fd_sc_hd__mux2_1 | A1 | - | !A0&!S | rise_power | 0.003 | 0.09 | 0.001 | slew 0.025918 ns, load 0.0005 pF, state !A0&!S | pass |
| sky130_fd_sc_hd__mux2_1 | A1 | - | !A0&!S | fall_power | 0.004 | 0.15 | 0.002 | slew 0.05615 ns, load 0.0005 pF, state !A0&!S | pass |
| sky130_fd_sc_hd__mux2_1 | A1 | - | A0&!S | rise_power | 0.003 | 0.31 | 0.002 | slew 0.017786 ns, load 0.0005 pF, state A0&!S | pass |
| sky130_fd_sc_hd__mux2_1 | A1 | - | A0&!S | fall_power | 0.001 | 0.12 | 0.001 | slew 0.58444 ns, load 0.0005 pF, state A0&!S | pass |
| sky130_fd_sc_hd__mux2_1 | S | - | !A0&!A1 | rise_power | 0.023 | 0.77 | 0.011 | slew 0.5076 ns, load 0.0005 pF, state !A0&!A1 | pass |
| sky130_fd_sc_hd__mux2_1 | S | - | !A0&!A1 | fall_power | 0.024 | 0.21 | 0.012 | slew 0.081207 ns, load 0.0005 pF, state !A0&!A1 | pass |
| sky130_fd_sc_hd__mux2_1 | S | - | A0&A1 | rise_power | 0.026 | 1.31 | 0.013 | slew 0.42112 ns, load 0.0005 pF, state A0&A1 | pass |
| sky130_fd_sc_hd__mux2_1 | S | - | A0&A1 | fall_power | 0.013 | 0.13 | 0.007 | slew 0.42112 ns, load 0.0005 pF, state A0&A1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | rise_power | 0.310 | 1.63 | 0.155 | slew 0.063438 ns, load 0.014808 pF, state A2&!B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | fall_power | 0.560 | 8.97 | 0.280 | slew 0.063438 ns, load 0.014808 pF, state A2&!B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | rise_power | 0.272 | 1.59 | 0.136 | slew 0.11747 ns, load 0.011527 pF, state A2&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | fall_power | 0.602 | 10.96 | 0.301 | slew 0.11747 ns, load 0.011527 pF, state A2&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | rise_power | 0.360 | 1.75 | 0.180 | slew 0.014171 ns, load 0.014789 pF, state A2&B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | fall_power | 0.524 | 9.03 | 0.262 | slew 0.014171 ns, load 0.014789 pF, state A2&B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | rise_power | 0.484 | 2.21 | 0.242 | slew 0.016696 ns, load 0.027129 pF, state A1&!B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | fall_power | 0.635 | 9.73 | 0.317 | slew 0.016696 ns, load 0.027129 pF, state A1&!B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | rise_power | 0.311 | 1.56 | 0.155 | slew 0.013053 ns, load 0.0037364 pF, state A1&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | fall_power | 0.407 | 8.19 | 0.203 | slew 0.62828 ns, load 0.00068866 pF, state A1&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | rise_power | 0.375 | 1.65 | 0.187 | slew 0.041178 ns, load 0.0067878 pF, state A1&B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | fall_power | 0.410 | 7.86 | 0.205 | slew 0.085245 ns, load 0.00071649 pF, state A1&B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B1 | !A1&!A2&B2&!C1+!A1&A2&B2&!C1 | rise_power | 0.095 | 0.62 | 0.047 | slew 0.023916 ns, load 0.012152 pF, state !A1&A2&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B1 | !A1&!A2&B2&!C1+!A1&A2&B2&!C1 | fall_power | 0.286 | 8.34 | 0.143 | slew 0.023916 ns, load 0.012152 pF, state !A1&A2&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | rise_power | 0.135 | 0.77 | 0.068 | slew 0.90283 ns, load 0.027635 pF, state A1&!A2&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | fall_power | 0.177 | 5.56 | 0.089 | slew 0.90283 ns, load 0.027635 pF, state A1&!A2&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B2 | !A1&!A2&B1&!C1+!A1&A2&B1&!C1 | rise_power | 0.145 | 0.83 | 0.073 | slew 0.017862 ns, load 0.00074969 pF, state !A1&!A2&B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B2 | !A1&!A2&B1&!C1+!A1&A2&B1&!C1 | fall_power | 0.246 | 7.56 | 0.123 | slew 0.086072 ns, load 0.0057479 pF, state !A1&A2&B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | rise_power | 0.301 | 1.48 | 0.150 | slew 0.54858 ns, load 0.014652 pF, state A1&!A2&B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | fall_power | 0.212 | 6.84 | 0.106 | slew 0.54858 ns, load 0.014652 pF, state A1&!A2&B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | rise_power | 0.044 | 0.33 | 0.022 | slew 1.1794 ns, load 0.00050182 pF, state !A1&!A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | fall_power | 0.066 | 54.54 | 0.033 | slew 0.14637 ns, load 0.00067339 pF, state !A1&!A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2 | rise_power | 0.187 | 1.15 | 0.094 | slew 1.4016 ns, load 0.0013548 pF, state A1&!A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2 | fall_power | 0.052 | 42.51 | 0.026 | slew 0.26841 ns, load 0.0011803 pF, state A1&!A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | rise_power | 0.012 | 0.10 | 0.006 | slew 0.072669 ns, load 0.00052912 pF, state !A1&A2&!B1&B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | fall_power | 0.012 | 3.13 | 0.006 | slew 0.20528 ns, load 0.0081001 pF, state !A1&A2&!B1&B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | rise_power | 0.163 | 0.89 | 0.081 | slew 0.027883 ns, load 0.0015936 pF, state A1&!A2&B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | fall_power | 0.028 | 4.58 | 0.014 | slew 1.2272 ns, load 0.00082183 pF, state A1&!A2&B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | rise_power | 0.007 | 0.16 | 0.004 | slew 0.035051 ns, load 0.0005 pF, state !A2&B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | fall_power | 0.010 | 0.24 | 0.005 | slew 0.12792 ns, load 0.0005 pF, state !A2&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | rise_power | 0.007 | 0.19 | 0.003 | slew 0.046179 ns, load 0.0005 pF, state !A2&B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | fall_power | 0.010 | 0.29 | 0.005 | slew 0.023983 ns, load 0.0005 pF, state !A2&B1&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1 | rise_power | 0.077 | 2.60 | 0.038 | slew 0.02351 ns, load 0.0005 pF, state A2&!B1&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1 | fall_power | 0.067 | 2.29 | 0.034 | slew 0.02351 ns, load 0.0005 pF, state A2&!B1&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | A2&B1&B2&!C1+A2&B1&B2&C1 | rise_power | 0.003 | 0.10 | 0.002 | slew 0.020308 ns, load 0.0005 pF, state A2&B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | A2&B1&B2&!C1+A2&B1&B2&C1 | fall_power | 0.004 | 0.14 | 0.002 | slew 0.020308 ns, load 0.0005 pF, state A2&B1&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | rise_power | 0.004 | 0.12 | 0.002 | slew 0.26508 ns, load 0.0005 pF, state !A1&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | fall_power | 0.009 | 0.23 | 0.004 | slew 0.01928 ns, load 0.0005 pF, state !A1&!B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | rise_power | 0.008 | 0.23 | 0.004 | slew 0.01097 ns, load 0.0005 pF, state !A1&!B1&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | fall_power | 0.009 | 0.25 | 0.004 | slew 0.01097 ns, load 0.0005 pF, state !A1&!B1&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1 | rise_power | 0.076 | 2.55 | 0.038 | slew 0.050149 ns, load 0.0005 pF, state A1&!B1&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1 | fall_power | 0.075 | 2.51 | 0.037 | slew 0.050149 ns, load 0.0005 pF, state A1&!B1&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | A1&B1&B2&!C1+A1&B1&B2&C1 | rise_power | 0.012 | 0.38 | 0.006 | slew 0.014059 ns, load 0.0005 pF, state A1&B1&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | A1&B1&B2&!C1+A1&B1&B2&C1 | fall_power | 0.018 | 0.57 | 0.009 | slew 0.014059 ns, load 0.0005 pF, state A1&B1&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | rise_power | 0.008 | 0.18 | 0.004 | slew 0.028918 ns, load 0.0005 pF, state A1&!A2&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | fall_power | 0.009 | 0.20 | 0.004 | slew 0.12484 ns, load 0.0005 pF, state !A1&A2&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | rise_power | 0.002 | 0.06 | 0.001 | slew 0.21844 ns, load 0.0005 pF, state !A1&!A2&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | fall_power | 0.003 | 0.08 | 0.001 | slew 0.21844 ns, load 0.0005 pF, state !A1&!A2&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | rise_power | 0.009 | 0.28 | 0.005 | slew 0.20562 ns, load 0.0005 pF, state !A1&!A2&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | fall_power | 0.015 | 0.48 | 0.008 | slew 0.015537 ns, load 0.0005 pF, state !A1&!A2&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&B2&!C1 | rise_power | 0.009 | 0.58 | 0.005 | slew 0.65651 ns, load 0.0005 pF, state A1&A2&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&B2&!C1 | fall_power | 0.011 | 0.70 | 0.006 | slew 0.013275 ns, load 0.0005 pF, state A1&A2&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&!B2&C1 | rise_power | 0.009 | 0.37 | 0.005 | slew 0.013482 ns, load 0.0005 pF, state A1&A2&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&!B2&C1 | fall_power | 0.006 | 0.26 | 0.003 | slew 0.013482 ns, load 0.0005 pF, state A1&A2&!B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&B2&C1 | rise_power | 0.030 | 1.07 | 0.015 | slew 0.77126 ns, load 0.0005 pF, state A1&A2&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&B2&C1 | fall_power | 0.012 | 0.41 | 0.006 | slew 0.77126 ns, load 0.0005 pF, state A1&A2&B2&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | rise_power | 0.003 | 0.08 | 0.002 | slew 0.10683 ns, load 0.0005 pF, state !A1&!A2&!B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | fall_power | 0.003 | 0.08 | 0.001 | slew 0.10683 ns, load 0.0005 pF, state !A1&!A2&!B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | rise_power | 0.006 | 0.17 | 0.003 | slew 0.010833 ns, load 0.0005 pF, state !A1&!A2&!B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | fall_power | 0.010 | 0.29 | 0.005 | slew 0.010833 ns, load 0.0005 pF, state !A1&A2&!B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | rise_power | 0.010 | 0.31 | 0.005 | slew 0.061806 ns, load 0.0005 pF, state A1&!A2&B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | fall_power | 0.018 | 0.59 | 0.009 | slew 0.010369 ns, load 0.0005 pF, state !A1&!A2&B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&B1&!C1 | rise_power | 0.010 | 0.61 | 0.005 | slew 1.1633 ns, load 0.0005 pF, state A1&A2&!B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&B1&!C1 | fall_power | 0.008 | 0.51 | 0.004 | slew 0.010067 ns, load 0.0005 pF, state A1&A2&B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&!B1&C1 | rise_power | 0.003 | 0.13 | 0.002 | slew 0.49151 ns, load 0.0005 pF, state A1&A2&!B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&!B1&C1 | fall_power | 0.003 | 0.13 | 0.002 | slew 0.20519 ns, load 0.0005 pF, state A1&A2&!B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&B1&C1 | rise_power | 0.023 | 0.83 | 0.012 | slew 0.031629 ns, load 0.0005 pF, state A1&A2&B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&B1&C1 | fall_power | 0.009 | 0.32 | 0.004 | slew 0.10449 ns, load 0.0005 pF, state A1&A2&B1&C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | rise_power | 0.012 | 0.82 | 0.006 | slew 0.068877 ns, load 0.0005 pF, state A1&A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | fall_power | 0.012 | 0.81 | 0.006 | slew 0.068877 ns, load 0.0005 pF, state A1&A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__buf_8 | X | A | - | rise_power | 0.219 | 0.41 | 0.082 | slew 1.5587 ns, load 3.8729 pF, state - | pass |
| sky130_fd_sc_hd__buf_8 | X | A | - | fall_power | 0.139 | 0.19 | 0.038 | slew 1.0282 ns, load 0.30923 pF, state - | pass |
| sky130_fd_sc_hd__nor2b_2 | Y | A | B_N | rise_power | 0.115 | 0.60 | 0.058 | slew 1.0318 ns, load 0.056465 pF, state B_N | pass |
| sky130_fd_sc_hd__nor2b_2 | Y | A | B_N | fall_power | 0.346 | 18.19 | 0.173 | slew 1.0318 ns, load 0.056465 pF, state B_N | pass |
| sky130_fd_sc_hd__nor2b_2 | Y | B_N | !A | rise_power | 0.042 | 0.27 | 0.021 | slew 0.073392 ns, load 0.039456 pF, state !A | pass |
| sky130_fd_sc_hd__nor2b_2 | Y | B_N | !A | fall_power | 0.059 | 0.33 | 0.029 | slew 0.21773 ns, load 0.040218 pF, state !A | pass |
| sky130_fd_sc_hd__nor2b_2 | A | - | !B_N | rise_power | 0.016 | 0.22 | 0.008 | slew 0.053102 ns, load 0.0005 pF, state !B_N | pass |
| sky130_fd_sc_hd__nor2b_2 | A | - | !B_N | fall_power | 0.005 | 0.07 | 0.002 | slew 0.053102 ns, load 0.0005 pF, state !B_N | pass |
| sky130_fd_sc_hd__nor2b_2 | B_N | - | A | rise_power | 0.041 | 1.64 | 0.021 | slew 0.55293 ns, load 0.0005 pF, state A | pass |
| sky130_fd_sc_hd__nor2b_2 | B_N | - | A | fall_power | 0.061 | 0.54 | 0.031 | slew 0.06474 ns, load 0.0005 pF, state A | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | A | !B | rise_power | 0.276 | 1.83 | 0.138 | slew 0.10347 ns, load 0.032624 pF, state !B | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | A | !B | fall_power | 0.145 | 19.84 | 0.073 | slew 0.10347 ns, load 0.032624 pF, state !B | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | A | B | rise_power | 0.033 | 0.70 | 0.016 | slew 0.011906 ns, load 0.0018437 pF, state B | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | A | B | fall_power | 0.120 | 0.54 | 0.060 | slew 0.011427 ns, load 0.0040229 pF, state B | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | B | !A | rise_power | 0.131 | 0.92 | 0.066 | slew 0.42772 ns, load 0.006352 pF, state !A | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | B | !A | fall_power | 0.025 | 1.04 | 0.013 | slew 0.08741 ns, load 0.0034881 pF, state !A | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | B | A | rise_power | 0.039 | 0.65 | 0.019 | slew 0.079165 ns, load 0.012041 pF, state A | pass |
| sky130_fd_sc_hd__xnor2_1 | Y | B | A | fall_power | 0.091 | 0.45 | 0.045 | slew 0.78624 ns, load 0.00087156 pF, state A | pass |

## Late input charge

On a rising edge an input takes charge from its driver, whose supply delivers the supply voltage times that charge. The switching energy of the driving net counts rise_capacitance times the supply voltage squared of this energy, and the library charges the rest as late input charge, in the rise_power of the input's groups without `when` and of its groups whose `when` covers only states that move the output. A group whose `when` covers only states that leave the output still is hidden power, as above, and a group that covers both fails the check. At every point of the table above, hidden points with the output still and arc points with it moving, the bench integrates the current of the input's source over the window of the rising input edge, the window whose energy the table above compares. The reference is the supply voltage times that charge, less the input's rise_capacitance as written times the supply voltage squared. The library's figure is the sum of rise_power at the point's slew over the input's late-charge groups that hold in the point's state. The bound is the same. Each row is the worst point of one input at one kind of point, and its groups column gives the `when` of each group summed there, with - for the group without `when`.

| cell | pin | points | groups | library fJ | reference fJ | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A | arc | - | -0.001 | -0.015 | 0.014 | 91.36 | 0.007 | slew 0.027146 ns, load 0.0015332 pF, state - | pass |
| sky130_fd_sc_hd__nand3_1 | A | arc | - + B&C | -0.001 | -0.012 | 0.012 | 95.28 | 0.006 | slew 0.040915 ns, load 0.064146 pF, state B&C | pass |
| sky130_fd_sc_hd__nand3_1 | B | arc | - + A&C | -0.005 | 0.030 | 0.036 | 117.68 | 0.018 | slew 0.020652 ns, load 0.10094 pF, state A&C | pass |
| sky130_fd_sc_hd__nand3_1 | C | arc | - + A&B | -0.016 | 0.009 | 0.024 | 275.23 | 0.012 | slew 0.016875 ns, load 0.00093473 pF, state A&B | pass |
| sky130_fd_sc_hd__nand3_1 | A | hidden | - | -2.170 | -2.113 | 0.057 | 2.71 | 0.029 | slew 0.17238 ns, load 0.0005 pF, state B&!C | pass |
| sky130_fd_sc_hd__nand3_1 | B | hidden | - | -1.946 | -1.111 | 0.835 | 75.12 | 0.417 | slew 1.4234 ns, load 0.0005 pF, state !A&C | pass |
| sky130_fd_sc_hd__nand3_1 | C | hidden | - | -0.910 | -0.858 | 0.052 | 6.03 | 0.026 | slew 0.010556 ns, load 0.0005 pF, state !A&B | pass |
| sky130_fd_sc_hd__mux2_1 | A0 | arc | - + !A1&!S+A1&!S | -0.003 | -0.014 | 0.011 | 80.36 | 0.006 | slew 0.020452 ns, load 0.001821 pF, state A1&!S | pass |
| sky130_fd_sc_hd__mux2_1 | A1 | arc | - + !A0&S+A0&S | -0.002 | -0.012 | 0.010 | 83.48 | 0.005 | slew 0.018413 ns, load 0.0049132 pF, state !A0&S | pass |
| sky130_fd_sc_hd__mux2_1 | S | arc | - + !A0&A1 | 1.197 | 1.226 | 0.030 | 2.41 | 0.015 | slew 1.1727 ns, load 0.090421 pF, state !A0&A1 | pass |
| sky130_fd_sc_hd__mux2_1 | S | arc | - + A0&!A1 | -1.255 | -1.225 | 0.030 | 2.47 | 0.015 | slew 0.010369 ns, load 0.12774 pF, state A0&!A1 | pass |
| sky130_fd_sc_hd__mux2_1 | A0 | hidden | - | -1.368 | -1.394 | 0.026 | 1.87 | 0.013 | slew 0.38604 ns, load 0.0005 pF, state A1&S | pass |
| sky130_fd_sc_hd__mux2_1 | A1 | hidden | - | -1.835 | -1.869 | 0.034 | 1.82 | 0.017 | slew 0.017786 ns, load 0.0005 pF, state A0&!S | pass |
| sky130_fd_sc_hd__mux2_1 | S | hidden | - | -0.147 | -0.175 | 0.027 | 15.49 | 0.014 | slew 0.019745 ns, load 0.0005 pF, state !A0&!A1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | arc | - + A2&!B1&!B2&!C1+A2&!B1&B2&!C1+A2&B1&!B2&!C1 | -0.006 | 0.021 | 0.027 | 126.03 | 0.013 | slew 0.035144 ns, load 0.032232 pF, state A2&!B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | arc | - + A1&!B1&!B2&!C1+A1&!B1&B2&!C1+A1&B1&!B2&!C1 | -0.009 | 0.053 | 0.062 | 117.00 | 0.031 | slew 0.03165 ns, load 0.034208 pF, state A1&B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | arc | - + !A1&!A2&B2&!C1+!A1&A2&B2&!C1+A1&!A2&B2&!C1 | -0.003 | 0.021 | 0.025 | 114.66 | 0.012 | slew 0.1534 ns, load 0.036247 pF, state !A1&A2&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | arc | - + !A1&!A2&B1&!C1+!A1&A2&B1&!C1+A1&!A2&B1&!C1 | -0.003 | 0.057 | 0.060 | 105.95 | 0.030 | slew 0.18061 ns, load 0.04295 pF, state A1&!A2&B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | C1 | arc | - + !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&!A2&B1&!B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2+A1&!A2&B1&!B2 | -0.005 | -0.018 | 0.013 | 73.86 | 0.007 | slew 0.016983 ns, load 0.0013406 pF, state A1&!A2&!B1&!B2 | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 | hidden | - | -1.016 | -2.101 | 1.086 | 51.67 | 0.543 | slew 1.1409 ns, load 0.0005 pF, state !A2&!B1&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 | hidden | - | -0.908 | -0.846 | 0.062 | 7.28 | 0.031 | slew 0.014059 ns, load 0.0005 pF, state A1&B1&B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 | hidden | - | -1.206 | -2.863 | 1.657 | 57.88 | 0.829 | slew 0.013275 ns, load 0.0005 pF, state A1&A2&!B2&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 | hidden | - | -0.859 | -2.562 | 1.703 | 66.48 | 0.851 | slew 0.58262 ns, load 0.0005 pF, state A1&A2&!B1&!C1 | pass |
| sky130_fd_sc_hd__a221oi_1 | C1 | hidden | - | -2.727 | -2.738 | 0.011 | 0.40 | 0.005 | slew 0.068877 ns, load 0.0005 pF, state A1&A2&B1&B2 | pass |
| sky130_fd_sc_hd__buf_8 | A | arc | - | 0.003 | -0.004 | 0.006 | 173.31 | 0.003 | slew 0.22339 ns, load 1.884 pF, state - | pass |
| sky130_fd_sc_hd__nor2b_2 | A | arc | - + B_N | 0.007 | 0.058 | 0.050 | 87.38 | 0.025 | slew 1.0318 ns, load 0.056465 pF, state B_N | pass |
| sky130_fd_sc_hd__nor2b_2 | B_N | arc | - + !A | -0.000 | -0.004 | 0.003 | 92.88 | 0.002 | slew 0.073392 ns, load 0.039456 pF, state !A | pass |
| sky130_fd_sc_hd__nor2b_2 | A | hidden | - | -1.813 | -1.838 | 0.024 | 1.33 | 0.012 | slew 0.053102 ns, load 0.0005 pF, state !B_N | pass |
| sky130_fd_sc_hd__nor2b_2 | B_N | hidden | - | 0.006 | -0.006 | 0.012 | 193.01 | 0.006 | slew 0.012282 ns, load 0.0005 pF, state A | pass |
| sky130_fd_sc_hd__xnor2_1 | A | arc | - | 0.063 | 0.143 | 0.080 | 56.11 | 0.040 | slew 0.43472 ns, load 0.01405 pF, state B | pass |
| sky130_fd_sc_hd__xnor2_1 | B | arc | - | 0.005 | -0.201 | 0.206 | 102.39 | 0.103 | slew 0.032717 ns, load 0.0008685 pF, state !A | pass |

Overall worst: sky130_fd_sc_hd__a221oi_1/Y/A2/A1&!B1&!B2&!C1/fall_power at slew 0.016696 ns, load 0.027129 pF, state A1&!B1&!B2&!C1: 0.635 fJ (9.73 %), 0.317 of the allowance, pass.

The worst late charge is sky130_fd_sc_hd__a221oi_1/B2/late charge at hidden points (-) at slew 0.58262 ns, load 0.0005 pF, state A1&A2&!B1&!C1, where the library charges -0.859 fJ and ngspice gives -2.562 fJ, 0.851 of the allowance, pass.

All 1140 table points and all 570 late-charge points pass; 570 transients in 156.6 s.
