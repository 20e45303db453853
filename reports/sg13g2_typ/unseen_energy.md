# Power tables at unseen points

Made by `trawlib check unseen configs/sg13g2_typ.toml -j 2 --report reports/sg13g2_typ/unseen_energy.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_typ_1p20V_25C.lib`, cells sg13g2_inv_1, sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8. Each internal_power group of an output, and each hidden power group of an input, gets 5 points drawn log-uniformly inside its intervals (seed 20261219), away from every grid and probe value, and its rise_power and fall_power tables are both compared there, since one transient measures both edges. Each point is simulated in every state its group names, with windows four times the longest segment that the characteriser used at the grid and probe points next to it in that state. No step is longer than 7 % of the ramp or 0.02 ns over each input ramp and the 1 ns after it, nor longer than 0.1 ns elsewhere. An edge's reference energy is what the power supplies deliver less the leakage of the state before and after the input's half-supply crossing, less the supply voltage times the load charge through an ammeter on a rising output. A point passes within 5 % of the reference or 2 fJ, whichever is larger. Each row is the table's worst point by error over allowance. No point is drawn in the groups of late input charge, which the second table checks at these same points.

| cell | pin | related pin | when | table | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | Y | A | - | rise_power | 0.021 | 0.51 | 0.010 | slew 0.11344 ns, load 0.079169 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | fall_power | 0.015 | 2.84 | 0.008 | slew 0.12436 ns, load 0.0058812 pF, state - | pass |
| sg13g2_nand3_1 | Y | A | B&C | rise_power | 0.029 | 0.48 | 0.015 | slew 1.0533 ns, load 0.093994 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | A | B&C | fall_power | 0.033 | 2.82 | 0.017 | slew 1.0533 ns, load 0.093994 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | rise_power | 0.051 | 0.76 | 0.025 | slew 0.065179 ns, load 0.0093535 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | fall_power | 0.008 | 1.04 | 0.004 | slew 0.4891 ns, load 0.086256 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | C | A&B | rise_power | 0.147 | 1.82 | 0.073 | slew 0.3037 ns, load 0.0010112 pF, state A&B | pass |
| sg13g2_nand3_1 | Y | C | A&B | fall_power | 0.037 | 6.54 | 0.019 | slew 0.3037 ns, load 0.0010112 pF, state A&B | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | rise_power | 0.012 | 0.51 | 0.006 | slew 0.11323 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | fall_power | 0.002 | 0.10 | 0.001 | slew 0.15339 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | rise_power | 0.007 | 0.37 | 0.003 | slew 0.10177 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | fall_power | 0.040 | 2.17 | 0.020 | slew 0.022148 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | rise_power | 0.001 | 0.06 | 0.001 | slew 0.46446 ns, load 0.001 pF, state !A&!B | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | fall_power | 0.003 | 0.18 | 0.001 | slew 1.6026 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_mux2_1 | X | A0 | !A1&!S | rise_power | 0.057 | 0.90 | 0.028 | slew 0.64934 ns, load 0.0017387 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | !A1&!S | fall_power | 0.016 | 0.14 | 0.008 | slew 0.19132 ns, load 0.065582 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | A1&!S | rise_power | 0.029 | 0.30 | 0.015 | slew 2.0371 ns, load 0.044468 pF, state A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | A1&!S | fall_power | 0.056 | 0.45 | 0.028 | slew 0.53575 ns, load 0.040918 pF, state A1&!S | pass |
| sg13g2_mux2_1 | X | A1 | !A0&S | rise_power | 0.027 | 0.25 | 0.014 | slew 2.4678 ns, load 0.039573 pF, state !A0&S | pass |
| sg13g2_mux2_1 | X | A1 | !A0&S | fall_power | 0.041 | 0.30 | 0.020 | slew 0.69554 ns, load 0.052028 pF, state !A0&S | pass |
| sg13g2_mux2_1 | X | A1 | A0&S | rise_power | 0.032 | 0.89 | 0.016 | slew 0.2562 ns, load 0.007018 pF, state A0&S | pass |
| sg13g2_mux2_1 | X | A1 | A0&S | fall_power | 0.085 | 0.61 | 0.043 | slew 0.66092 ns, load 0.013285 pF, state A0&S | pass |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_power | 0.047 | 0.71 | 0.024 | slew 0.33305 ns, load 0.019796 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_power | 0.089 | 0.50 | 0.045 | slew 0.33305 ns, load 0.019796 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_power | 0.073 | 0.51 | 0.036 | slew 0.34539 ns, load 0.025456 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_power | 0.127 | 0.87 | 0.064 | slew 0.67376 ns, load 0.048195 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | A0 | - | !A1&S | rise_power | 0.014 | 0.72 | 0.007 | slew 2.2901 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A0 | - | !A1&S | fall_power | 0.013 | 0.66 | 0.006 | slew 2.2901 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A0 | - | A1&S | rise_power | 0.001 | 0.19 | 0.000 | slew 0.26578 ns, load 0.001 pF, state A1&S | pass |
| sg13g2_mux2_1 | A0 | - | A1&S | fall_power | 0.002 | 0.44 | 0.001 | slew 0.10395 ns, load 0.001 pF, state A1&S | pass |
| sg13g2_mux2_1 | A1 | - | !A0&!S | rise_power | 0.006 | 0.22 | 0.003 | slew 1.5713 ns, load 0.001 pF, state !A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | !A0&!S | fall_power | 0.005 | 0.18 | 0.002 | slew 1.5713 ns, load 0.001 pF, state !A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | A0&!S | rise_power | 0.001 | 0.09 | 0.000 | slew 0.92183 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | A0&!S | fall_power | 0.001 | 0.13 | 0.000 | slew 0.4991 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | S | - | !A0&!A1 | rise_power | 0.045 | 4.15 | 0.022 | slew 0.050416 ns, load 0.001 pF, state !A0&!A1 | pass |
| sg13g2_mux2_1 | S | - | !A0&!A1 | fall_power | 0.046 | 0.75 | 0.023 | slew 0.050416 ns, load 0.001 pF, state !A0&!A1 | pass |
| sg13g2_mux2_1 | S | - | A0&A1 | rise_power | 0.020 | 3.29 | 0.010 | slew 0.17119 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_mux2_1 | S | - | A0&A1 | fall_power | 0.020 | 0.30 | 0.010 | slew 0.17119 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | rise_power | 0.180 | 1.63 | 0.090 | slew 0.22361 ns, load 0.047283 pF, state A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | fall_power | 0.145 | 7.75 | 0.073 | slew 0.42606 ns, load 0.0010443 pF, state A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | rise_power | 0.215 | 1.96 | 0.107 | slew 0.24686 ns, load 0.10817 pF, state A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | fall_power | 0.134 | 4.05 | 0.067 | slew 1.2704 ns, load 0.015312 pF, state A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | rise_power | 0.240 | 1.94 | 0.120 | slew 0.7382 ns, load 0.1941 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | fall_power | 0.126 | 2.70 | 0.063 | slew 1.4791 ns, load 0.002059 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | rise_power | 0.222 | 1.77 | 0.111 | slew 0.49687 ns, load 0.08525 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | fall_power | 0.098 | 5.78 | 0.049 | slew 0.49687 ns, load 0.08525 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | rise_power | 0.233 | 1.88 | 0.116 | slew 0.47602 ns, load 0.19045 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | fall_power | 0.114 | 6.50 | 0.057 | slew 0.47602 ns, load 0.19045 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | rise_power | 0.332 | 2.40 | 0.166 | slew 1.1978 ns, load 0.13365 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | fall_power | 0.097 | 6.07 | 0.049 | slew 0.22817 ns, load 0.055002 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1 | rise_power | 0.068 | 0.76 | 0.034 | slew 0.028558 ns, load 0.0057257 pF, state !A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1 | fall_power | 0.079 | 2.56 | 0.039 | slew 0.95029 ns, load 0.001079 pF, state !A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&A2&B2&!C1 | rise_power | 0.065 | 0.71 | 0.033 | slew 0.84635 ns, load 0.23885 pF, state !A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&A2&B2&!C1 | fall_power | 0.070 | 4.57 | 0.035 | slew 0.35187 ns, load 0.0012737 pF, state !A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | rise_power | 0.142 | 1.32 | 0.071 | slew 1.4767 ns, load 0.11443 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | fall_power | 0.064 | 3.70 | 0.032 | slew 0.64904 ns, load 0.04595 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1 | rise_power | 0.117 | 1.13 | 0.058 | slew 0.54077 ns, load 0.10654 pF, state !A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1 | fall_power | 0.037 | 2.35 | 0.018 | slew 0.54077 ns, load 0.10654 pF, state !A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&A2&B1&!C1 | rise_power | 0.124 | 1.17 | 0.062 | slew 0.048853 ns, load 0.2498 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&A2&B1&!C1 | fall_power | 0.066 | 3.78 | 0.033 | slew 0.048853 ns, load 0.2498 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | rise_power | 0.170 | 1.43 | 0.085 | slew 0.51098 ns, load 0.28631 pF, state A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | fall_power | 0.053 | 3.08 | 0.026 | slew 0.51098 ns, load 0.28631 pF, state A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2 | rise_power | 0.012 | 0.14 | 0.006 | slew 1.2987 ns, load 0.047019 pF, state !A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2 | fall_power | 0.013 | 0.70 | 0.006 | slew 1.2987 ns, load 0.047019 pF, state !A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | rise_power | 0.037 | 0.44 | 0.019 | slew 1.4481 ns, load 0.095309 pF, state !A1&!A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | fall_power | 0.048 | 3.00 | 0.024 | slew 1.4481 ns, load 0.095309 pF, state !A1&A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+A1&!A2&!B1&!B2 | rise_power | 0.072 | 0.80 | 0.036 | slew 0.053266 ns, load 0.15052 pF, state A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+A1&!A2&!B1&!B2 | fall_power | 0.047 | 1.43 | 0.024 | slew 2.1022 ns, load 0.048861 pF, state A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | rise_power | 0.024 | 0.24 | 0.012 | slew 2.1073 ns, load 0.064257 pF, state !A1&A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | fall_power | 0.032 | 1.11 | 0.016 | slew 2.1073 ns, load 0.064257 pF, state !A1&A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&B1&!B2+A1&!A2&!B1&B2 | rise_power | 0.091 | 1.01 | 0.045 | slew 0.022803 ns, load 0.07094 pF, state A1&!A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&B1&!B2+A1&!A2&!B1&B2 | fall_power | 0.021 | 2.43 | 0.010 | slew 0.52362 ns, load 0.013768 pF, state !A1&A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | rise_power | 0.132 | 1.28 | 0.066 | slew 0.66702 ns, load 0.2354 pF, state A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | fall_power | 0.012 | 1.59 | 0.006 | slew 0.28677 ns, load 0.056112 pF, state A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | rise_power | 0.003 | 0.12 | 0.001 | slew 0.040428 ns, load 0.001 pF, state !A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | fall_power | 0.003 | 0.13 | 0.001 | slew 0.040428 ns, load 0.001 pF, state !A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | rise_power | 0.001 | 0.06 | 0.000 | slew 0.11302 ns, load 0.001 pF, state !A2&!B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | fall_power | 0.001 | 0.04 | 0.000 | slew 0.11302 ns, load 0.001 pF, state !A2&B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | rise_power | 0.022 | 1.58 | 0.011 | slew 0.098618 ns, load 0.001 pF, state A2&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | fall_power | 0.025 | 1.78 | 0.012 | slew 0.098746 ns, load 0.001 pF, state A2&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | rise_power | 0.001 | 0.04 | 0.000 | slew 0.46834 ns, load 0.001 pF, state !A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | fall_power | 0.017 | 0.84 | 0.008 | slew 1.5893 ns, load 0.001 pF, state !A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | rise_power | 0.001 | 0.07 | 0.001 | slew 0.10162 ns, load 0.001 pF, state !A1&!B1&B2&C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | fall_power | 0.001 | 0.05 | 0.000 | slew 0.10162 ns, load 0.001 pF, state !A1&!B1&B2&C1 | pass |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | rise_power | 0.022 | 1.57 | 0.011 | slew 0.10391 ns, load 0.001 pF, state A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | fall_power | 0.024 | 1.75 | 0.012 | slew 0.10391 ns, load 0.001 pF, state A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | rise_power | 0.002 | 0.11 | 0.001 | slew 0.15188 ns, load 0.001 pF, state !A1&!A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | fall_power | 0.001 | 0.06 | 0.001 | slew 0.052876 ns, load 0.001 pF, state !A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | rise_power | 0.001 | 0.06 | 0.001 | slew 0.097001 ns, load 0.001 pF, state A1&!A2&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | fall_power | 0.001 | 0.06 | 0.001 | slew 0.021556 ns, load 0.001 pF, state !A1&A2&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | rise_power | 0.026 | 1.87 | 0.013 | slew 0.067416 ns, load 0.001 pF, state !A1&!A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | fall_power | 0.029 | 2.08 | 0.015 | slew 0.067416 ns, load 0.001 pF, state !A1&!A2&B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | rise_power | 0.112 | 22.32 | 0.056 | slew 0.73659 ns, load 0.001 pF, state A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | fall_power | 0.087 | 16.19 | 0.044 | slew 1.4356 ns, load 0.001 pF, state A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | rise_power | 0.001 | 0.05 | 0.001 | slew 0.098913 ns, load 0.001 pF, state !A1&!A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | fall_power | 0.018 | 0.95 | 0.009 | slew 0.098913 ns, load 0.001 pF, state !A1&!A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | rise_power | 0.001 | 0.06 | 0.000 | slew 0.1042 ns, load 0.001 pF, state A1&!A2&!B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | fall_power | 0.001 | 0.04 | 0.000 | slew 0.1042 ns, load 0.001 pF, state !A1&A2&!B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | rise_power | 0.034 | 2.51 | 0.017 | slew 0.049832 ns, load 0.001 pF, state !A1&!A2&B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | fall_power | 0.038 | 2.76 | 0.019 | slew 0.049832 ns, load 0.001 pF, state !A1&!A2&B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | rise_power | 0.111 | 22.79 | 0.055 | slew 0.87921 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | fall_power | 0.087 | 16.63 | 0.043 | slew 1.6766 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | rise_power | 0.028 | 7.65 | 0.014 | slew 1.5489 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | fall_power | 0.028 | 7.62 | 0.014 | slew 1.5489 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_nor2b_2 | Y | A | B_N | rise_power | 0.042 | 0.48 | 0.021 | slew 0.076496 ns, load 0.014417 pF, state B_N | pass |
| sg13g2_nor2b_2 | Y | A | B_N | fall_power | 0.028 | 2.08 | 0.014 | slew 0.076496 ns, load 0.014417 pF, state B_N | pass |
| sg13g2_nor2b_2 | Y | B_N | !A | rise_power | 0.129 | 1.16 | 0.064 | slew 0.01918 ns, load 0.011206 pF, state !A | pass |
| sg13g2_nor2b_2 | Y | B_N | !A | fall_power | 0.137 | 1.18 | 0.069 | slew 0.01918 ns, load 0.011206 pF, state !A | pass |
| sg13g2_nor2b_2 | A | - | !B_N | rise_power | 0.003 | 0.23 | 0.001 | slew 0.032562 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | A | - | !B_N | fall_power | 0.002 | 0.16 | 0.001 | slew 0.032562 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | B_N | - | A | rise_power | 0.040 | 1.65 | 0.020 | slew 0.10998 ns, load 0.001 pF, state A | pass |
| sg13g2_nor2b_2 | B_N | - | A | fall_power | 0.026 | 0.37 | 0.013 | slew 0.10998 ns, load 0.001 pF, state A | pass |
| sg13g2_xnor2_1 | Y | A | !B | rise_power | 0.176 | 2.43 | 0.088 | slew 0.21853 ns, load 0.069581 pF, state !B | pass |
| sg13g2_xnor2_1 | Y | A | !B | fall_power | 0.066 | 5.46 | 0.033 | slew 0.21853 ns, load 0.069581 pF, state !B | pass |
| sg13g2_xnor2_1 | Y | A | B | rise_power | 0.082 | 1.56 | 0.041 | slew 1.3676 ns, load 0.069533 pF, state B | pass |
| sg13g2_xnor2_1 | Y | A | B | fall_power | 0.078 | 0.53 | 0.039 | slew 1.3676 ns, load 0.069533 pF, state B | pass |
| sg13g2_xnor2_1 | Y | B | !A | rise_power | 0.082 | 0.70 | 0.041 | slew 1.8348 ns, load 0.0021724 pF, state !A | pass |
| sg13g2_xnor2_1 | Y | B | !A | fall_power | 0.104 | 4.77 | 0.052 | slew 1.4516 ns, load 0.0067812 pF, state !A | pass |
| sg13g2_xnor2_1 | Y | B | A | rise_power | 0.020 | 0.38 | 0.010 | slew 0.83513 ns, load 0.16298 pF, state A | pass |
| sg13g2_xnor2_1 | Y | B | A | fall_power | 0.029 | 0.26 | 0.015 | slew 0.02392 ns, load 0.0032985 pF, state A | pass |
| sg13g2_buf_8 | X | A | - | rise_power | 0.200 | 0.53 | 0.100 | slew 1.1277 ns, load 0.011396 pF, state - | pass |
| sg13g2_buf_8 | X | A | - | fall_power | 0.192 | 0.37 | 0.074 | slew 1.1277 ns, load 0.011396 pF, state - | pass |

## Late input charge

On a rising edge an input takes charge from its driver, whose supply delivers the supply voltage times that charge. The switching energy of the driving net counts rise_capacitance times the supply voltage squared of this energy, and the library charges the rest as late input charge, in the rise_power of the input's groups without `when` and of its groups whose `when` covers only states that move the output. A group whose `when` covers only states that leave the output still is hidden power, as above, and a group that covers both fails the check. At every point of the table above, hidden points with the output still and arc points with it moving, the bench integrates the current of the input's source over the window of the rising input edge, the window whose energy the table above compares. The reference is the supply voltage times that charge, less the input's rise_capacitance as written times the supply voltage squared. The library's figure is the sum of rise_power at the point's slew over the input's late-charge groups that hold in the point's state. The bound is the same. Each row is the worst point of one input at one kind of point, and its groups column gives the `when` of each group summed there, with - for the group without `when`.

| cell | pin | points | groups | library fJ | reference fJ | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | arc | - | 0.000 | -0.007 | 0.007 | 101.67 | 0.004 | slew 0.068868 ns, load 0.0013225 pF, state - | pass |
| sg13g2_nand3_1 | A | arc | - + B&C | 0.001 | -0.003 | 0.004 | 129.14 | 0.002 | slew 0.14179 ns, load 0.0069742 pF, state B&C | pass |
| sg13g2_nand3_1 | B | arc | - + A&C | -0.001 | 0.024 | 0.025 | 104.27 | 0.013 | slew 0.4891 ns, load 0.086256 pF, state A&C | pass |
| sg13g2_nand3_1 | C | arc | - + A&B | -0.003 | 0.026 | 0.029 | 113.00 | 0.015 | slew 0.24937 ns, load 0.10682 pF, state A&B | pass |
| sg13g2_nand3_1 | A | hidden | - | -1.776 | -1.690 | 0.086 | 5.09 | 0.043 | slew 0.15339 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | hidden | - | -1.645 | -1.102 | 0.543 | 49.29 | 0.272 | slew 2.0229 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | C | hidden | - | -0.909 | -0.876 | 0.033 | 3.78 | 0.017 | slew 0.39577 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_mux2_1 | A0 | arc | - + !A1&!S+A1&!S | 0.001 | -0.002 | 0.003 | 140.14 | 0.001 | slew 0.64934 ns, load 0.0017387 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | A1 | arc | - + !A0&S+A0&S | 0.006 | -0.004 | 0.011 | 245.14 | 0.005 | slew 0.29337 ns, load 0.014164 pF, state !A0&S | pass |
| sg13g2_mux2_1 | S | arc | - + !A0&A1 | 0.544 | 0.602 | 0.058 | 9.56 | 0.029 | slew 0.040953 ns, load 0.11871 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | S | arc | - + A0&!A1 | -0.561 | -0.525 | 0.036 | 6.92 | 0.018 | slew 0.1528 ns, load 0.28948 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | A0 | hidden | - | -1.523 | -1.517 | 0.005 | 0.35 | 0.003 | slew 2.2901 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A1 | hidden | - | -2.213 | -2.184 | 0.029 | 1.34 | 0.015 | slew 0.053044 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | S | hidden | - | -0.326 | -0.310 | 0.015 | 4.95 | 0.008 | slew 0.26575 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_a221oi_1 | A1 | arc | - + A2&!B1&!B2&!C1+A2&!B1&B2&!C1+A2&B1&!B2&!C1 | -0.004 | 0.050 | 0.054 | 108.10 | 0.027 | slew 0.7382 ns, load 0.1941 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | arc | - + A1&!B1&!B2&!C1+A1&!B1&B2&!C1+A1&B1&!B2&!C1 | -0.001 | 0.091 | 0.092 | 101.33 | 0.046 | slew 2.4789 ns, load 0.21753 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | arc | - + !A1&!A2&B2&!C1+!A1&A2&B2&!C1+A1&!A2&B2&!C1 | 0.000 | 0.049 | 0.049 | 99.82 | 0.025 | slew 0.84635 ns, load 0.23885 pF, state !A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | arc | - + !A1&!A2&B1&!C1+!A1&A2&B1&!C1+A1&!A2&B1&!C1 | -0.015 | 0.077 | 0.092 | 119.29 | 0.046 | slew 0.048853 ns, load 0.2498 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | arc | - + !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&!A2&B1&!B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2+A1&!A2&B1&!B2 | -0.001 | -0.009 | 0.008 | 90.95 | 0.004 | slew 0.063605 ns, load 0.061098 pF, state A1&!A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | A1 | hidden | - | -1.041 | -1.486 | 0.446 | 29.99 | 0.223 | slew 0.83382 ns, load 0.001 pF, state !A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | hidden | - | -1.136 | -1.085 | 0.051 | 4.73 | 0.026 | slew 0.15107 ns, load 0.001 pF, state A1&!B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | hidden | - | -1.231 | -1.587 | 0.356 | 22.42 | 0.178 | slew 0.075833 ns, load 0.001 pF, state A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | hidden | - | -1.094 | -1.585 | 0.491 | 30.99 | 0.246 | slew 0.048072 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | hidden | - | -1.668 | -1.661 | 0.007 | 0.44 | 0.004 | slew 1.8611 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_nor2b_2 | A | arc | - + B_N | 0.000 | -0.009 | 0.010 | 104.27 | 0.005 | slew 0.086603 ns, load 0.0052008 pF, state B_N | pass |
| sg13g2_nor2b_2 | B_N | arc | - + !A | -0.000 | 0.001 | 0.001 | 123.36 | 0.001 | slew 1.6635 ns, load 0.13748 pF, state !A | pass |
| sg13g2_nor2b_2 | A | hidden | - | -3.276 | -3.285 | 0.009 | 0.28 | 0.005 | slew 0.032562 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | B_N | hidden | - | 0.001 | -0.001 | 0.002 | 301.85 | 0.001 | slew 0.10998 ns, load 0.001 pF, state A | pass |
| sg13g2_xnor2_1 | A | arc | - | 0.024 | 0.102 | 0.078 | 76.51 | 0.039 | slew 1.3676 ns, load 0.069533 pF, state B | pass |
| sg13g2_xnor2_1 | B | arc | - | 0.010 | 0.228 | 0.218 | 95.58 | 0.109 | slew 1.8348 ns, load 0.0021724 pF, state !A | pass |
| sg13g2_buf_8 | A | arc | - | -0.001 | 0.004 | 0.004 | 116.01 | 0.002 | slew 2.0152 ns, load 1.7418 pF, state - | pass |

Overall worst: sg13g2_a221oi_1/Y/A2/A1&B1&!B2&!C1/rise_power at slew 1.1978 ns, load 0.13365 pF, state A1&B1&!B2&!C1: 0.332 fJ (2.40 %), 0.166 of the allowance, pass.

The worst late charge is sg13g2_nand3_1/B/late charge at hidden points (-) at slew 2.0229 ns, load 0.001 pF, state !A&C, where the library charges -1.645 fJ and ngspice gives -1.102 fJ, 0.272 of the allowance, pass.

All 1140 table points and all 570 late-charge points pass; 570 transients in 227.5 s.
