# Power tables at unseen points

Made by `trawlib check unseen configs/sg13g2_fast.toml -j 2 --report reports/sg13g2_fast/unseen_energy.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_fast_1p32V_m40C.lib`, cells sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8, sg13g2_inv_1. Each internal_power group of an output, and each hidden power group of an input, gets 5 points drawn log-uniformly inside its intervals (seed 20261223), away from every grid and probe value, and its rise_power and fall_power tables are both compared there, since one transient measures both edges. Each point is simulated in every state its group names, with windows four times the longest segment that the characteriser used at the grid and probe points next to it in that state. No step is longer than 7 % of the ramp or 0.02 ns over each input ramp and the 1 ns after it, nor longer than 0.1 ns elsewhere. An edge's reference energy is what the power supplies deliver less the leakage of the state before and after the input's half-supply crossing, less the supply voltage times the load charge through an ammeter on a rising output. A point passes within 5 % of the reference or 2 fJ, whichever is larger. Each row is the table's worst point by error over allowance. No point is drawn in the groups of late input charge, which the second table checks at these same points.

| cell | pin | related pin | when | table | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | Y | A | B&C | rise_power | 0.131 | 0.81 | 0.066 | slew 1.8876 ns, load 0.077598 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | A | B&C | fall_power | 0.122 | 1.38 | 0.061 | slew 1.8876 ns, load 0.077598 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | rise_power | 0.048 | 0.33 | 0.024 | slew 0.79277 ns, load 0.0033714 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | fall_power | 0.078 | 1.15 | 0.039 | slew 1.8655 ns, load 0.10706 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | C | A&B | rise_power | 0.124 | 0.67 | 0.062 | slew 0.99015 ns, load 0.0017073 pF, state A&B | pass |
| sg13g2_nand3_1 | Y | C | A&B | fall_power | 0.139 | 1.82 | 0.070 | slew 0.99015 ns, load 0.0017073 pF, state A&B | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | rise_power | 0.011 | 0.36 | 0.005 | slew 0.39884 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | fall_power | 0.003 | 0.11 | 0.002 | slew 0.2094 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | rise_power | 0.007 | 0.33 | 0.004 | slew 0.29505 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | fall_power | 0.031 | 1.35 | 0.016 | slew 0.6258 ns, load 0.001 pF, state A&!C | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | rise_power | 0.002 | 0.07 | 0.001 | slew 0.80606 ns, load 0.001 pF, state !A&!B | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | fall_power | 0.001 | 0.06 | 0.001 | slew 0.12124 ns, load 0.001 pF, state A&!B | pass |
| sg13g2_mux2_1 | X | A0 | !A1&!S | rise_power | 0.035 | 0.21 | 0.017 | slew 1.2956 ns, load 0.046467 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | !A1&!S | fall_power | 0.028 | 0.12 | 0.014 | slew 1.1528 ns, load 0.014883 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | A1&!S | rise_power | 0.120 | 2.09 | 0.060 | slew 0.044278 ns, load 0.043767 pF, state A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | A1&!S | fall_power | 0.061 | 0.41 | 0.030 | slew 0.044278 ns, load 0.043767 pF, state A1&!S | pass |
| sg13g2_mux2_1 | X | A1 | !A0&S | rise_power | 0.028 | 0.16 | 0.014 | slew 1.5999 ns, load 0.096941 pF, state !A0&S | pass |
| sg13g2_mux2_1 | X | A1 | !A0&S | fall_power | 0.043 | 0.22 | 0.022 | slew 0.64547 ns, load 0.13626 pF, state !A0&S | pass |
| sg13g2_mux2_1 | X | A1 | A0&S | rise_power | 0.150 | 3.15 | 0.075 | slew 0.043911 ns, load 0.051906 pF, state A0&S | pass |
| sg13g2_mux2_1 | X | A1 | A0&S | fall_power | 0.078 | 0.47 | 0.039 | slew 0.043911 ns, load 0.051906 pF, state A0&S | pass |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_power | 0.105 | 0.41 | 0.052 | slew 1.2162 ns, load 0.010987 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_power | 0.077 | 0.19 | 0.038 | slew 1.2162 ns, load 0.010987 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_power | 0.039 | 0.11 | 0.019 | slew 2.1754 ns, load 0.2298 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_power | 0.096 | 0.37 | 0.048 | slew 1.2985 ns, load 0.061554 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | A0 | - | !A1&S | rise_power | 0.028 | 1.23 | 0.014 | slew 0.032826 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A0 | - | !A1&S | fall_power | 0.029 | 1.25 | 0.015 | slew 0.032826 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A0 | - | A1&S | rise_power | 0.001 | 0.14 | 0.000 | slew 0.11134 ns, load 0.001 pF, state A1&S | pass |
| sg13g2_mux2_1 | A0 | - | A1&S | fall_power | 0.001 | 0.24 | 0.001 | slew 0.39976 ns, load 0.001 pF, state A1&S | pass |
| sg13g2_mux2_1 | A1 | - | !A0&!S | rise_power | 0.014 | 0.41 | 0.007 | slew 0.052294 ns, load 0.001 pF, state !A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | !A0&!S | fall_power | 0.015 | 0.44 | 0.007 | slew 0.038889 ns, load 0.001 pF, state !A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | A0&!S | rise_power | 0.001 | 0.09 | 0.000 | slew 0.16689 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | A0&!S | fall_power | 0.001 | 0.10 | 0.000 | slew 0.1516 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | S | - | !A0&!A1 | rise_power | 0.075 | 6.25 | 0.038 | slew 0.04269 ns, load 0.001 pF, state !A0&!A1 | pass |
| sg13g2_mux2_1 | S | - | !A0&!A1 | fall_power | 0.078 | 1.00 | 0.039 | slew 0.04269 ns, load 0.001 pF, state !A0&!A1 | pass |
| sg13g2_mux2_1 | S | - | A0&A1 | rise_power | 0.046 | 7.02 | 0.023 | slew 0.073981 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_mux2_1 | S | - | A0&A1 | fall_power | 0.039 | 0.21 | 0.019 | slew 1.2639 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | rise_power | 0.149 | 1.06 | 0.074 | slew 0.11179 ns, load 0.10385 pF, state A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | fall_power | 0.086 | 4.84 | 0.043 | slew 0.11179 ns, load 0.10385 pF, state A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | rise_power | 0.072 | 0.43 | 0.036 | slew 1.3634 ns, load 0.079727 pF, state A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | fall_power | 0.117 | 2.31 | 0.058 | slew 0.66208 ns, load 0.0045889 pF, state A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | rise_power | 0.225 | 1.51 | 0.112 | slew 0.031886 ns, load 0.0043793 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | fall_power | 0.098 | 6.13 | 0.049 | slew 0.031886 ns, load 0.0043793 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | rise_power | 0.196 | 1.28 | 0.098 | slew 0.11368 ns, load 0.014971 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | fall_power | 0.081 | 5.08 | 0.041 | slew 0.11368 ns, load 0.014971 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | rise_power | 0.179 | 1.21 | 0.090 | slew 0.13809 ns, load 0.0035971 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | fall_power | 0.065 | 4.34 | 0.032 | slew 0.13809 ns, load 0.0035971 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | rise_power | 0.290 | 1.72 | 0.145 | slew 0.086928 ns, load 0.074334 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | fall_power | 0.105 | 6.19 | 0.053 | slew 0.048393 ns, load 0.045071 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1 | rise_power | 0.104 | 0.51 | 0.052 | slew 1.5202 ns, load 0.008717 pF, state !A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1 | fall_power | 0.066 | 2.27 | 0.033 | slew 0.35092 ns, load 0.0010077 pF, state !A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&A2&B2&!C1 | rise_power | 0.047 | 0.42 | 0.024 | slew 0.41281 ns, load 0.11212 pF, state !A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&A2&B2&!C1 | fall_power | 0.050 | 2.45 | 0.025 | slew 0.41281 ns, load 0.11212 pF, state !A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | rise_power | 0.133 | 1.02 | 0.066 | slew 0.12616 ns, load 0.23414 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | fall_power | 0.084 | 0.94 | 0.042 | slew 2.425 ns, load 0.16358 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1 | rise_power | 0.124 | 0.98 | 0.062 | slew 0.020671 ns, load 0.010945 pF, state !A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1 | fall_power | 0.094 | 1.47 | 0.047 | slew 1.5152 ns, load 0.073882 pF, state !A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&A2&B1&!C1 | rise_power | 0.134 | 1.04 | 0.067 | slew 0.082147 ns, load 0.22477 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&A2&B1&!C1 | fall_power | 0.150 | 1.40 | 0.075 | slew 2.3972 ns, load 0.081552 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | rise_power | 0.177 | 1.24 | 0.088 | slew 0.11774 ns, load 0.02432 pF, state A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | fall_power | 0.048 | 2.95 | 0.024 | slew 0.11774 ns, load 0.02432 pF, state A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2 | rise_power | 0.031 | 0.14 | 0.015 | slew 1.8875 ns, load 0.038646 pF, state !A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2 | fall_power | 0.043 | 0.36 | 0.022 | slew 1.8875 ns, load 0.038646 pF, state !A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | rise_power | 0.060 | 0.22 | 0.030 | slew 2.3043 ns, load 0.012381 pF, state !A1&!A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | fall_power | 0.075 | 0.40 | 0.038 | slew 2.3043 ns, load 0.012381 pF, state !A1&A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+A1&!A2&!B1&!B2 | rise_power | 0.043 | 0.39 | 0.022 | slew 0.20077 ns, load 0.0039203 pF, state A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+A1&!A2&!B1&!B2 | fall_power | 0.024 | 1.95 | 0.012 | slew 0.39157 ns, load 0.067046 pF, state A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | rise_power | 0.036 | 0.37 | 0.018 | slew 0.4266 ns, load 0.057459 pF, state !A1&A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | fall_power | 0.042 | 1.22 | 0.021 | slew 0.78987 ns, load 0.031703 pF, state !A1&A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&B1&!B2+A1&!A2&!B1&B2 | rise_power | 0.066 | 0.60 | 0.033 | slew 0.064752 ns, load 0.23509 pF, state A1&!A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&B1&!B2+A1&!A2&!B1&B2 | fall_power | 0.095 | 2.18 | 0.047 | slew 1.1985 ns, load 0.076982 pF, state !A1&A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | rise_power | 0.132 | 0.50 | 0.066 | slew 1.7088 ns, load 0.0013456 pF, state A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | fall_power | 0.050 | 0.28 | 0.025 | slew 2.1669 ns, load 0.0071372 pF, state A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | rise_power | 0.009 | 0.32 | 0.005 | slew 0.024366 ns, load 0.001 pF, state !A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | fall_power | 0.003 | 0.12 | 0.002 | slew 0.024366 ns, load 0.001 pF, state !A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | rise_power | 0.003 | 0.17 | 0.002 | slew 0.018631 ns, load 0.001 pF, state !A2&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | fall_power | 0.004 | 0.20 | 0.002 | slew 0.018631 ns, load 0.001 pF, state !A2&B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | rise_power | 0.066 | 3.80 | 0.033 | slew 0.04074 ns, load 0.001 pF, state A2&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | fall_power | 0.070 | 4.00 | 0.035 | slew 0.04074 ns, load 0.001 pF, state A2&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | rise_power | 0.001 | 0.05 | 0.001 | slew 0.64399 ns, load 0.001 pF, state !A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | fall_power | 0.011 | 0.44 | 0.006 | slew 0.14156 ns, load 0.001 pF, state !A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | rise_power | 0.001 | 0.06 | 0.001 | slew 0.1304 ns, load 0.001 pF, state !A1&B1&B2&C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | fall_power | 0.001 | 0.05 | 0.001 | slew 0.1304 ns, load 0.001 pF, state !A1&!B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | rise_power | 0.024 | 1.36 | 0.012 | slew 0.12413 ns, load 0.001 pF, state A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | fall_power | 0.026 | 1.43 | 0.013 | slew 0.12413 ns, load 0.001 pF, state A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | rise_power | 0.003 | 0.11 | 0.001 | slew 0.027303 ns, load 0.001 pF, state A1&!A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | fall_power | 0.002 | 0.08 | 0.001 | slew 0.027303 ns, load 0.001 pF, state !A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | rise_power | 0.002 | 0.12 | 0.001 | slew 0.049055 ns, load 0.001 pF, state !A1&A2&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | fall_power | 0.001 | 0.05 | 0.000 | slew 0.049055 ns, load 0.001 pF, state !A1&!A2&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | rise_power | 0.002 | 0.13 | 0.001 | slew 0.19867 ns, load 0.001 pF, state !A1&!A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | fall_power | 0.006 | 0.32 | 0.003 | slew 0.19867 ns, load 0.001 pF, state !A1&!A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | rise_power | 0.097 | 12.35 | 0.049 | slew 0.67366 ns, load 0.001 pF, state A1&A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | fall_power | 0.085 | 10.85 | 0.043 | slew 0.047497 ns, load 0.001 pF, state A1&A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | rise_power | 0.001 | 0.04 | 0.000 | slew 0.58789 ns, load 0.001 pF, state !A1&!A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | fall_power | 0.011 | 0.46 | 0.005 | slew 0.19229 ns, load 0.001 pF, state !A1&!A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | rise_power | 0.001 | 0.03 | 0.000 | slew 0.14945 ns, load 0.001 pF, state !A1&!A2&!B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | fall_power | 0.001 | 0.03 | 0.000 | slew 0.078645 ns, load 0.001 pF, state A1&!A2&!B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | rise_power | 0.004 | 0.24 | 0.002 | slew 0.11245 ns, load 0.001 pF, state !A1&!A2&B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | fall_power | 0.009 | 0.49 | 0.004 | slew 0.11245 ns, load 0.001 pF, state !A1&!A2&B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | rise_power | 0.099 | 12.94 | 0.050 | slew 1.2543 ns, load 0.001 pF, state A1&A2&B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | fall_power | 0.085 | 11.16 | 0.043 | slew 1.2543 ns, load 0.001 pF, state A1&A2&B1&C1 | pass |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | rise_power | 0.037 | 8.57 | 0.018 | slew 0.17519 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | fall_power | 0.037 | 8.59 | 0.019 | slew 0.17519 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_nor2b_2 | Y | A | B_N | rise_power | 0.089 | 0.68 | 0.045 | slew 0.73457 ns, load 0.50016 pF, state B_N | pass |
| sg13g2_nor2b_2 | Y | A | B_N | fall_power | 0.098 | 0.26 | 0.049 | slew 2.2933 ns, load 0.024292 pF, state B_N | pass |
| sg13g2_nor2b_2 | Y | B_N | !A | rise_power | 0.052 | 0.39 | 0.026 | slew 0.125 ns, load 0.0044519 pF, state !A | pass |
| sg13g2_nor2b_2 | Y | B_N | !A | fall_power | 0.098 | 0.32 | 0.049 | slew 1.4932 ns, load 0.0015054 pF, state !A | pass |
| sg13g2_nor2b_2 | A | - | !B_N | rise_power | 0.001 | 0.10 | 0.001 | slew 0.17637 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | A | - | !B_N | fall_power | 0.001 | 0.07 | 0.001 | slew 0.25447 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | B_N | - | A | rise_power | 0.039 | 0.76 | 0.019 | slew 0.34888 ns, load 0.001 pF, state A | pass |
| sg13g2_nor2b_2 | B_N | - | A | fall_power | 0.045 | 0.50 | 0.023 | slew 0.037586 ns, load 0.001 pF, state A | pass |
| sg13g2_xnor2_1 | Y | A | !B | rise_power | 0.152 | 1.71 | 0.076 | slew 0.02598 ns, load 0.0038879 pF, state !B | pass |
| sg13g2_xnor2_1 | Y | A | !B | fall_power | 0.111 | 1.97 | 0.055 | slew 0.92875 ns, load 0.014502 pF, state !B | pass |
| sg13g2_xnor2_1 | Y | A | B | rise_power | 0.088 | 2.25 | 0.044 | slew 0.25168 ns, load 0.0025635 pF, state B | pass |
| sg13g2_xnor2_1 | Y | A | B | fall_power | 0.061 | 0.43 | 0.030 | slew 0.037748 ns, load 0.009929 pF, state B | pass |
| sg13g2_xnor2_1 | Y | B | !A | rise_power | 0.078 | 0.91 | 0.039 | slew 0.018972 ns, load 0.11574 pF, state !A | pass |
| sg13g2_xnor2_1 | Y | B | !A | fall_power | 0.061 | 2.57 | 0.031 | slew 0.88928 ns, load 0.045749 pF, state !A | pass |
| sg13g2_xnor2_1 | Y | B | A | rise_power | 0.050 | 0.24 | 0.025 | slew 2.0583 ns, load 0.06481 pF, state A | pass |
| sg13g2_xnor2_1 | Y | B | A | fall_power | 0.075 | 0.25 | 0.037 | slew 2.0583 ns, load 0.06481 pF, state A | pass |
| sg13g2_buf_8 | X | A | - | rise_power | 0.471 | 0.70 | 0.139 | slew 1.1245 ns, load 1.6493 pF, state - | pass |
| sg13g2_buf_8 | X | A | - | fall_power | 0.196 | 0.40 | 0.080 | slew 0.075484 ns, load 0.0096388 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | rise_power | 0.061 | 0.72 | 0.030 | slew 0.83791 ns, load 0.069672 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | fall_power | 0.059 | 2.40 | 0.030 | slew 0.83791 ns, load 0.069672 pF, state - | pass |

## Late input charge

On a rising edge an input takes charge from its driver, whose supply delivers the supply voltage times that charge. The switching energy of the driving net counts rise_capacitance times the supply voltage squared of this energy, and the library charges the rest as late input charge, in the rise_power of the input's groups without `when` and of its groups whose `when` covers only states that move the output. A group whose `when` covers only states that leave the output still is hidden power, as above, and a group that covers both fails the check. At every point of the table above, hidden points with the output still and arc points with it moving, the bench integrates the current of the input's source over the window of the rising input edge, the window whose energy the table above compares. The reference is the supply voltage times that charge, less the input's rise_capacitance as written times the supply voltage squared. The library's figure is the sum of rise_power at the point's slew over the input's late-charge groups that hold in the point's state. The bound is the same. Each row is the worst point of one input at one kind of point, and its groups column gives the `when` of each group summed there, with - for the group without `when`.

| cell | pin | points | groups | library fJ | reference fJ | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | A | arc | - + B&C | -0.000 | 0.004 | 0.005 | 108.64 | 0.002 | slew 2.4289 ns, load 0.066407 pF, state B&C | pass |
| sg13g2_nand3_1 | B | arc | - + A&C | -0.003 | 0.036 | 0.038 | 107.19 | 0.019 | slew 0.34525 ns, load 0.24684 pF, state A&C | pass |
| sg13g2_nand3_1 | C | arc | - + A&B | -0.003 | 0.036 | 0.039 | 108.92 | 0.020 | slew 0.21875 ns, load 0.28263 pF, state A&B | pass |
| sg13g2_nand3_1 | A | hidden | - | -2.266 | -2.150 | 0.117 | 5.43 | 0.058 | slew 0.0533 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | hidden | - | -2.100 | -1.372 | 0.729 | 53.11 | 0.364 | slew 0.6258 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | C | hidden | - | -1.138 | -1.094 | 0.044 | 3.98 | 0.022 | slew 0.16005 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_mux2_1 | A0 | arc | - + !A1&!S+A1&!S | -0.000 | -0.006 | 0.006 | 99.62 | 0.003 | slew 0.11066 ns, load 0.012047 pF, state A1&!S | pass |
| sg13g2_mux2_1 | A1 | arc | - + !A0&S+A0&S | 0.008 | 0.022 | 0.014 | 61.96 | 0.007 | slew 0.22637 ns, load 0.099359 pF, state A0&S | pass |
| sg13g2_mux2_1 | S | arc | - + !A0&A1 | 0.680 | 0.749 | 0.069 | 9.22 | 0.035 | slew 0.35843 ns, load 0.26692 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | S | arc | - + A0&!A1 | -0.708 | -0.677 | 0.031 | 4.63 | 0.016 | slew 0.14058 ns, load 0.11399 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | A0 | hidden | - | -1.967 | -1.975 | 0.008 | 0.41 | 0.004 | slew 0.1331 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A1 | hidden | - | -2.758 | -2.725 | 0.033 | 1.20 | 0.016 | slew 0.088548 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | S | hidden | - | -0.436 | -0.415 | 0.022 | 5.22 | 0.011 | slew 0.080491 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_a221oi_1 | A1 | arc | - + A2&!B1&!B2&!C1+A2&!B1&B2&!C1+A2&B1&!B2&!C1 | -0.007 | 0.040 | 0.046 | 117.46 | 0.023 | slew 0.080324 ns, load 0.24934 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | arc | - + A1&!B1&!B2&!C1+A1&!B1&B2&!C1+A1&B1&!B2&!C1 | 0.001 | 0.077 | 0.075 | 98.20 | 0.038 | slew 0.97576 ns, load 0.19835 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | arc | - + !A1&!A2&B2&!C1+!A1&A2&B2&!C1+A1&!A2&B2&!C1 | -0.002 | 0.039 | 0.041 | 105.17 | 0.020 | slew 0.5619 ns, load 0.21763 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | arc | - + !A1&!A2&B1&!C1+!A1&A2&B1&!C1+A1&!A2&B1&!C1 | -0.007 | 0.070 | 0.078 | 110.17 | 0.039 | slew 0.34528 ns, load 0.25088 pF, state !A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | arc | - + !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&!A2&B1&!B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2+A1&!A2&B1&!B2 | -0.001 | -0.011 | 0.010 | 91.18 | 0.005 | slew 0.061072 ns, load 0.017667 pF, state !A1&A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | A1 | hidden | - | -1.291 | -1.925 | 0.634 | 32.95 | 0.317 | slew 1.0708 ns, load 0.001 pF, state !A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | hidden | - | -1.416 | -1.354 | 0.062 | 4.57 | 0.031 | slew 0.12413 ns, load 0.001 pF, state A1&!B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | hidden | - | -1.681 | -1.290 | 0.391 | 30.35 | 0.196 | slew 0.85128 ns, load 0.001 pF, state A1&!A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B2 | hidden | - | -1.342 | -2.025 | 0.683 | 33.73 | 0.342 | slew 0.11199 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | hidden | - | -2.118 | -2.109 | 0.010 | 0.45 | 0.005 | slew 2.4904 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_nor2b_2 | A | arc | - + B_N | 0.001 | 0.011 | 0.010 | 95.01 | 0.005 | slew 0.73457 ns, load 0.50016 pF, state B_N | pass |
| sg13g2_nor2b_2 | B_N | arc | - + !A | -0.001 | 0.001 | 0.002 | 275.93 | 0.001 | slew 0.061848 ns, load 0.14643 pF, state !A | pass |
| sg13g2_nor2b_2 | A | hidden | - | -4.163 | -4.167 | 0.004 | 0.10 | 0.002 | slew 0.17637 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | B_N | hidden | - | 0.004 | 0.002 | 0.002 | 92.60 | 0.001 | slew 0.78151 ns, load 0.001 pF, state A | pass |
| sg13g2_xnor2_1 | A | arc | - | 0.016 | 0.083 | 0.067 | 80.80 | 0.034 | slew 0.75294 ns, load 0.0099212 pF, state B | pass |
| sg13g2_xnor2_1 | B | arc | - | 0.010 | -0.435 | 0.445 | 102.26 | 0.222 | slew 1.6659 ns, load 0.021299 pF, state A | pass |
| sg13g2_buf_8 | A | arc | - | 0.001 | 0.019 | 0.018 | 96.04 | 0.009 | slew 1.1245 ns, load 1.6493 pF, state - | pass |
| sg13g2_inv_1 | A | arc | - | 0.000 | 0.004 | 0.004 | 97.52 | 0.002 | slew 0.1139 ns, load 0.27819 pF, state - | pass |

Overall worst: sg13g2_a221oi_1/Y/A2/A1&B1&!B2&!C1/rise_power at slew 0.086928 ns, load 0.074334 pF, state A1&B1&!B2&!C1: 0.290 fJ (1.72 %), 0.145 of the allowance, pass.

The worst late charge is sg13g2_nand3_1/B/late charge at hidden points (-) at slew 0.6258 ns, load 0.001 pF, state !A&C, where the library charges -2.100 fJ and ngspice gives -1.372 fJ, 0.364 of the allowance, pass.

All 1140 table points and all 570 late-charge points pass; 570 transients in 200.2 s.
