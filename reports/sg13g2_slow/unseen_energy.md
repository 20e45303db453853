# Power tables at unseen points

Made by `trawlib check unseen configs/sg13g2_slow.toml -j 2 --report reports/sg13g2_slow/unseen_energy.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_slow_1p08V_125C.lib`, cells sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8, sg13g2_inv_1. Each internal_power group of an output, and each hidden power group of an input, gets 5 points drawn log-uniformly inside its intervals (seed 20261222), away from every grid and probe value, and its rise_power and fall_power tables are both compared there, since one transient measures both edges. Each point is simulated in every state its group names, with windows four times the longest segment that the characteriser used at the grid and probe points next to it in that state. No step is longer than 7 % of the ramp or 0.02 ns over each input ramp and the 1 ns after it, nor longer than 0.1 ns elsewhere. An edge's reference energy is what the power supplies deliver less the leakage of the state before and after the input's half-supply crossing, less the supply voltage times the load charge through an ammeter on a rising output. A point passes within 5 % of the reference or 2 fJ, whichever is larger. Each row is the table's worst point by error over allowance. No point is drawn in the groups of late input charge, which the second table checks at these same points.

| cell | pin | related pin | when | table | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | Y | A | B&C | rise_power | 0.022 | 0.48 | 0.011 | slew 0.040159 ns, load 0.24842 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | A | B&C | fall_power | 0.022 | 2.48 | 0.011 | slew 0.040159 ns, load 0.24842 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | rise_power | 0.093 | 1.62 | 0.046 | slew 2.089 ns, load 0.28119 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | fall_power | 0.079 | 3.57 | 0.039 | slew 2.0771 ns, load 0.001164 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | C | A&B | rise_power | 0.189 | 2.94 | 0.095 | slew 0.82821 ns, load 0.12185 pF, state A&B | pass |
| sg13g2_nand3_1 | Y | C | A&B | fall_power | 0.128 | 7.94 | 0.064 | slew 2.3546 ns, load 0.016927 pF, state A&B | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | rise_power | 0.012 | 0.64 | 0.006 | slew 0.27157 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | fall_power | 0.004 | 0.19 | 0.002 | slew 0.098593 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | rise_power | 0.012 | 0.89 | 0.006 | slew 1.6485 ns, load 0.001 pF, state A&!C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | fall_power | 0.049 | 3.39 | 0.025 | slew 1.3775 ns, load 0.001 pF, state A&!C | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | rise_power | 0.002 | 0.15 | 0.001 | slew 0.023178 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | fall_power | 0.013 | 1.00 | 0.006 | slew 0.023178 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_mux2_1 | X | A0 | !A1&!S | rise_power | 0.052 | 1.17 | 0.026 | slew 0.28933 ns, load 0.0032128 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | !A1&!S | fall_power | 0.024 | 0.26 | 0.012 | slew 0.8357 ns, load 0.13007 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | A1&!S | rise_power | 0.033 | 0.56 | 0.016 | slew 2.1677 ns, load 0.0022758 pF, state A1&!S | pass |
| sg13g2_mux2_1 | X | A0 | A1&!S | fall_power | 0.063 | 0.64 | 0.032 | slew 0.87327 ns, load 0.030018 pF, state A1&!S | pass |
| sg13g2_mux2_1 | X | A1 | !A0&S | rise_power | 0.034 | 0.65 | 0.017 | slew 1.9111 ns, load 0.0019159 pF, state !A0&S | pass |
| sg13g2_mux2_1 | X | A1 | !A0&S | fall_power | 0.045 | 0.42 | 0.023 | slew 1.1161 ns, load 0.1182 pF, state !A0&S | pass |
| sg13g2_mux2_1 | X | A1 | A0&S | rise_power | 0.019 | 0.41 | 0.010 | slew 1.8497 ns, load 0.035946 pF, state A0&S | pass |
| sg13g2_mux2_1 | X | A1 | A0&S | fall_power | 0.090 | 0.82 | 0.045 | slew 1.0472 ns, load 0.0036675 pF, state A0&S | pass |
| sg13g2_mux2_1 | X | S | !A0&A1 | rise_power | 0.072 | 1.33 | 0.036 | slew 0.040849 ns, load 0.0042607 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | X | S | !A0&A1 | fall_power | 0.089 | 0.64 | 0.045 | slew 0.040849 ns, load 0.0042607 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | X | S | A0&!A1 | rise_power | 0.117 | 0.98 | 0.059 | slew 1.3289 ns, load 0.013534 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | X | S | A0&!A1 | fall_power | 0.164 | 1.40 | 0.082 | slew 1.3289 ns, load 0.013534 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | A0 | - | !A1&S | rise_power | 0.028 | 1.87 | 0.014 | slew 0.87245 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A0 | - | !A1&S | fall_power | 0.025 | 1.63 | 0.012 | slew 0.87245 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A0 | - | A1&S | rise_power | 0.002 | 0.55 | 0.001 | slew 1.141 ns, load 0.001 pF, state A1&S | pass |
| sg13g2_mux2_1 | A0 | - | A1&S | fall_power | 0.001 | 0.39 | 0.001 | slew 0.13084 ns, load 0.001 pF, state A1&S | pass |
| sg13g2_mux2_1 | A1 | - | !A0&!S | rise_power | 0.015 | 0.70 | 0.007 | slew 0.042424 ns, load 0.001 pF, state !A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | !A0&!S | fall_power | 0.015 | 0.70 | 0.007 | slew 0.042424 ns, load 0.001 pF, state !A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | A0&!S | rise_power | 0.001 | 0.11 | 0.000 | slew 1.4673 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | A1 | - | A0&!S | fall_power | 0.002 | 0.28 | 0.001 | slew 1.4673 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | S | - | !A0&!A1 | rise_power | 0.020 | 2.11 | 0.010 | slew 0.17473 ns, load 0.001 pF, state !A0&!A1 | pass |
| sg13g2_mux2_1 | S | - | !A0&!A1 | fall_power | 0.035 | 0.70 | 0.018 | slew 0.021511 ns, load 0.001 pF, state !A0&!A1 | pass |
| sg13g2_mux2_1 | S | - | A0&A1 | rise_power | 0.028 | 1.73 | 0.014 | slew 1.4545 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_mux2_1 | S | - | A0&A1 | fall_power | 0.040 | 0.63 | 0.020 | slew 1.4545 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | rise_power | 0.197 | 2.22 | 0.098 | slew 0.089651 ns, load 0.028009 pF, state A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | fall_power | 0.176 | 4.63 | 0.088 | slew 2.3947 ns, load 0.0011432 pF, state A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | rise_power | 0.247 | 2.92 | 0.124 | slew 0.7547 ns, load 0.0010595 pF, state A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | fall_power | 0.238 | 12.94 | 0.119 | slew 0.7547 ns, load 0.0010595 pF, state A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | rise_power | 0.316 | 3.27 | 0.158 | slew 0.021188 ns, load 0.0059423 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | fall_power | 0.177 | 10.63 | 0.088 | slew 0.021188 ns, load 0.0059423 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | rise_power | 0.278 | 2.74 | 0.139 | slew 0.66085 ns, load 0.11136 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | fall_power | 0.128 | 7.21 | 0.064 | slew 0.66085 ns, load 0.11136 pF, state A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | rise_power | 0.226 | 2.36 | 0.113 | slew 0.10514 ns, load 0.0047111 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | fall_power | 0.129 | 8.35 | 0.065 | slew 0.10514 ns, load 0.0047111 pF, state A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | rise_power | 0.415 | 3.81 | 0.207 | slew 0.15441 ns, load 0.030228 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | fall_power | 0.156 | 9.41 | 0.078 | slew 0.15441 ns, load 0.030228 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1+!A1&A2&B2&!C1 | rise_power | 0.075 | 1.04 | 0.037 | slew 0.20601 ns, load 0.016745 pF, state !A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1+!A1&A2&B2&!C1 | fall_power | 0.094 | 6.81 | 0.047 | slew 0.20601 ns, load 0.016745 pF, state !A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | rise_power | 0.163 | 1.97 | 0.081 | slew 0.17607 ns, load 0.018837 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | fall_power | 0.084 | 5.30 | 0.042 | slew 0.76915 ns, load 0.0012833 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1+!A1&A2&B1&!C1 | rise_power | 0.197 | 2.36 | 0.098 | slew 0.15865 ns, load 0.029839 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1+!A1&A2&B1&!C1 | fall_power | 0.113 | 7.48 | 0.056 | slew 0.15865 ns, load 0.029839 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | rise_power | 0.207 | 2.17 | 0.103 | slew 1.3019 ns, load 0.10719 pF, state A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | fall_power | 0.053 | 3.54 | 0.026 | slew 0.61218 ns, load 0.062151 pF, state A1&!A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2 | rise_power | 0.051 | 0.77 | 0.025 | slew 1.4806 ns, load 0.014202 pF, state !A1&A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2 | fall_power | 0.043 | 7.12 | 0.022 | slew 0.41144 ns, load 0.048318 pF, state !A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2 | rise_power | 0.078 | 1.08 | 0.039 | slew 0.033186 ns, load 0.051569 pF, state A1&!A2&!B1&B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2 | fall_power | 0.048 | 4.20 | 0.024 | slew 2.4049 ns, load 0.1478 pF, state A1&!A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | rise_power | 0.142 | 1.70 | 0.071 | slew 0.59585 ns, load 0.12402 pF, state A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | fall_power | 0.019 | 2.32 | 0.009 | slew 0.86452 ns, load 0.0047864 pF, state A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | rise_power | 0.003 | 0.17 | 0.001 | slew 0.15586 ns, load 0.001 pF, state !A2&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | fall_power | 0.003 | 0.16 | 0.001 | slew 0.02301 ns, load 0.001 pF, state !A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | rise_power | 0.001 | 0.09 | 0.001 | slew 0.079894 ns, load 0.001 pF, state !A2&!B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | fall_power | 0.001 | 0.06 | 0.000 | slew 0.17969 ns, load 0.001 pF, state !A2&B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | rise_power | 0.022 | 2.04 | 0.011 | slew 0.1298 ns, load 0.001 pF, state A2&B1&B2&C1 | pass |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | fall_power | 0.036 | 3.13 | 0.018 | slew 1.3497 ns, load 0.001 pF, state A2&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | rise_power | 0.001 | 0.09 | 0.001 | slew 0.10085 ns, load 0.001 pF, state !A1&!B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | fall_power | 0.026 | 1.69 | 0.013 | slew 0.10085 ns, load 0.001 pF, state !A1&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | rise_power | 0.001 | 0.07 | 0.000 | slew 0.15135 ns, load 0.001 pF, state !A1&B1&B2&C1 | pass |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | fall_power | 0.001 | 0.07 | 0.000 | slew 0.19056 ns, load 0.001 pF, state !A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | rise_power | 0.035 | 3.41 | 0.018 | slew 0.059786 ns, load 0.001 pF, state A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | fall_power | 0.047 | 4.52 | 0.024 | slew 0.059786 ns, load 0.001 pF, state A1&B1&B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | rise_power | 0.004 | 0.22 | 0.002 | slew 0.046575 ns, load 0.001 pF, state !A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | fall_power | 0.003 | 0.15 | 0.001 | slew 1.2721 ns, load 0.001 pF, state A1&!A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&!A2&B2&C1+!A1&A2&!B2&C1+!A1&A2&B2&C1+A1&!A2&!B2&C1+A1&!A2&B2&C1 | rise_power | 0.109 | 8.85 | 0.054 | slew 0.02876 ns, load 0.001 pF, state !A1&!A2&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&!A2&B2&C1+!A1&A2&!B2&C1+!A1&A2&B2&C1+A1&!A2&!B2&C1+A1&!A2&B2&C1 | fall_power | 0.099 | 8.09 | 0.050 | slew 0.02876 ns, load 0.001 pF, state !A1&!A2&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | rise_power | 0.253 | 98.35 | 0.126 | slew 1.7244 ns, load 0.001 pF, state A1&A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | fall_power | 0.206 | 64.66 | 0.103 | slew 1.7244 ns, load 0.001 pF, state A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | rise_power | 0.001 | 0.08 | 0.001 | slew 0.043527 ns, load 0.001 pF, state !A1&!A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | fall_power | 0.024 | 1.63 | 0.012 | slew 0.12082 ns, load 0.001 pF, state !A1&!A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&!A2&B1&C1+!A1&A2&!B1&C1+!A1&A2&B1&C1+A1&!A2&!B1&C1+A1&!A2&B1&C1 | rise_power | 0.095 | 7.87 | 0.048 | slew 0.053542 ns, load 0.001 pF, state !A1&!A2&!B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&!A2&B1&C1+!A1&A2&!B1&C1+!A1&A2&B1&C1+A1&!A2&!B1&C1+A1&!A2&B1&C1 | fall_power | 0.090 | 7.39 | 0.045 | slew 0.053542 ns, load 0.001 pF, state A1&!A2&!B1&C1 | pass |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | rise_power | 0.107 | 26.98 | 0.054 | slew 0.19205 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | fall_power | 0.082 | 18.87 | 0.041 | slew 0.19205 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | rise_power | 0.049 | 17.81 | 0.025 | slew 1.5115 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | fall_power | 0.030 | 10.15 | 0.015 | slew 1.0111 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_nor2b_2 | Y | A | B_N | rise_power | 0.019 | 0.25 | 0.009 | slew 0.62358 ns, load 0.2772 pF, state B_N | pass |
| sg13g2_nor2b_2 | Y | A | B_N | fall_power | 0.024 | 1.98 | 0.012 | slew 0.21375 ns, load 0.0036851 pF, state B_N | pass |
| sg13g2_nor2b_2 | Y | B_N | !A | rise_power | 0.086 | 0.95 | 0.043 | slew 0.028487 ns, load 0.059615 pF, state !A | pass |
| sg13g2_nor2b_2 | Y | B_N | !A | fall_power | 0.123 | 1.29 | 0.061 | slew 0.48476 ns, load 0.089297 pF, state !A | pass |
| sg13g2_nor2b_2 | A | - | !B_N | rise_power | 0.002 | 0.18 | 0.001 | slew 0.20926 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | A | - | !B_N | fall_power | 0.002 | 0.19 | 0.001 | slew 0.29592 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | B_N | - | A | rise_power | 0.065 | 2.73 | 0.032 | slew 0.65037 ns, load 0.001 pF, state A | pass |
| sg13g2_nor2b_2 | B_N | - | A | fall_power | 0.050 | 0.85 | 0.025 | slew 0.65037 ns, load 0.001 pF, state A | pass |
| sg13g2_xnor2_1 | Y | A | !B | rise_power | 0.239 | 3.99 | 0.120 | slew 1.4318 ns, load 0.1193 pF, state !B | pass |
| sg13g2_xnor2_1 | Y | A | !B | fall_power | 0.058 | 5.91 | 0.029 | slew 0.3216 ns, load 0.001432 pF, state !B | pass |
| sg13g2_xnor2_1 | Y | A | B | rise_power | 0.072 | 1.86 | 0.036 | slew 2.1428 ns, load 0.14766 pF, state B | pass |
| sg13g2_xnor2_1 | Y | A | B | fall_power | 0.086 | 0.84 | 0.043 | slew 1.2069 ns, load 0.21211 pF, state B | pass |
| sg13g2_xnor2_1 | Y | B | !A | rise_power | 0.129 | 1.76 | 0.065 | slew 2.0028 ns, load 0.0011633 pF, state !A | pass |
| sg13g2_xnor2_1 | Y | B | !A | fall_power | 0.080 | 5.62 | 0.040 | slew 2.0028 ns, load 0.0011633 pF, state !A | pass |
| sg13g2_xnor2_1 | Y | B | A | rise_power | 0.007 | 0.23 | 0.003 | slew 0.11797 ns, load 0.0013842 pF, state A | pass |
| sg13g2_xnor2_1 | Y | B | A | fall_power | 0.062 | 0.69 | 0.031 | slew 0.63862 ns, load 0.0020629 pF, state A | pass |
| sg13g2_buf_8 | X | A | - | rise_power | 0.063 | 0.28 | 0.031 | slew 0.18702 ns, load 0.31856 pF, state - | pass |
| sg13g2_buf_8 | X | A | - | fall_power | 0.067 | 0.20 | 0.034 | slew 1.0465 ns, load 0.048006 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | rise_power | 0.015 | 0.45 | 0.008 | slew 0.74015 ns, load 0.013081 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | fall_power | 0.019 | 306.27 | 0.009 | slew 0.74015 ns, load 0.013081 pF, state - | pass |

## Late input charge

On a rising edge an input takes charge from its driver, whose supply delivers the supply voltage times that charge. The switching energy of the driving net counts rise_capacitance times the supply voltage squared of this energy, and the library charges the rest as late input charge, in the rise_power of the input's groups without `when` and of its groups whose `when` covers only states that move the output. A group whose `when` covers only states that leave the output still is hidden power, as above, and a group that covers both fails the check. At every point of the table above, hidden points with the output still and arc points with it moving, the bench integrates the current of the input's source over the window of the rising input edge, the window whose energy the table above compares. The reference is the supply voltage times that charge, less the input's rise_capacitance as written times the supply voltage squared. The library's figure is the sum of rise_power at the point's slew over the input's late-charge groups that hold in the point's state. The bound is the same. Each row is the worst point of one input at one kind of point, and its groups column gives the `when` of each group summed there, with - for the group without `when`.

| cell | pin | points | groups | library fJ | reference fJ | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | A | arc | - + B&C | -0.002 | -0.007 | 0.005 | 76.44 | 0.003 | slew 0.040159 ns, load 0.24842 pF, state B&C | pass |
| sg13g2_nand3_1 | B | arc | - + A&C | 0.005 | 0.047 | 0.041 | 88.97 | 0.021 | slew 2.089 ns, load 0.28119 pF, state A&C | pass |
| sg13g2_nand3_1 | C | arc | - + A&B | -0.002 | 0.040 | 0.042 | 104.60 | 0.021 | slew 0.82821 ns, load 0.12185 pF, state A&B | pass |
| sg13g2_nand3_1 | A | hidden | - | -1.376 | -1.312 | 0.064 | 4.91 | 0.032 | slew 0.083337 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | hidden | - | -1.264 | -0.869 | 0.395 | 45.47 | 0.198 | slew 1.3775 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | C | hidden | - | -0.741 | -0.709 | 0.031 | 4.41 | 0.016 | slew 0.023178 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_mux2_1 | A0 | arc | - + !A1&!S+A1&!S | -0.000 | -0.002 | 0.001 | 94.44 | 0.001 | slew 0.15095 ns, load 0.26514 pF, state !A1&!S | pass |
| sg13g2_mux2_1 | A1 | arc | - + !A0&S+A0&S | 0.005 | 0.013 | 0.008 | 61.16 | 0.004 | slew 1.8497 ns, load 0.035946 pF, state A0&S | pass |
| sg13g2_mux2_1 | S | arc | - + !A0&A1 | 0.447 | 0.502 | 0.055 | 10.89 | 0.027 | slew 2.185 ns, load 0.10898 pF, state !A0&A1 | pass |
| sg13g2_mux2_1 | S | arc | - + A0&!A1 | -0.440 | -0.396 | 0.044 | 11.02 | 0.022 | slew 0.17112 ns, load 0.20556 pF, state A0&!A1 | pass |
| sg13g2_mux2_1 | A0 | hidden | - | -1.164 | -1.151 | 0.014 | 1.17 | 0.007 | slew 2.0169 ns, load 0.001 pF, state !A1&S | pass |
| sg13g2_mux2_1 | A1 | hidden | - | -1.699 | -1.682 | 0.018 | 1.04 | 0.009 | slew 0.33956 ns, load 0.001 pF, state A0&!S | pass |
| sg13g2_mux2_1 | S | hidden | - | -0.249 | -0.233 | 0.016 | 6.72 | 0.008 | slew 1.4545 ns, load 0.001 pF, state A0&A1 | pass |
| sg13g2_a221oi_1 | A1 | arc | - + A2&!B1&!B2&!C1+A2&!B1&B2&!C1+A2&B1&!B2&!C1 | 0.003 | 0.038 | 0.035 | 92.71 | 0.018 | slew 2.1628 ns, load 0.29144 pF, state A2&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | arc | - + A1&!B1&!B2&!C1+A1&!B1&B2&!C1+A1&B1&!B2&!C1 | -0.023 | 0.077 | 0.100 | 129.92 | 0.050 | slew 0.37508 ns, load 0.24744 pF, state A1&B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B1 | arc | - + !A1&!A2&B2&!C1+!A1&A2&B2&!C1+A1&!A2&B2&!C1 | 0.000 | 0.040 | 0.040 | 98.81 | 0.020 | slew 1.4732 ns, load 0.22133 pF, state A1&!A2&B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | arc | - + !A1&!A2&B1&!C1+!A1&A2&B1&!C1+A1&!A2&B1&!C1 | -0.003 | 0.085 | 0.088 | 103.40 | 0.044 | slew 0.13727 ns, load 0.18594 pF, state !A1&A2&B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | arc | - + !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&!A2&B1&!B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2+A1&!A2&B1&!B2 | -0.001 | -0.007 | 0.006 | 83.50 | 0.003 | slew 0.052873 ns, load 0.063126 pF, state !A1&!A2&B1&!B2 | pass |
| sg13g2_a221oi_1 | A1 | hidden | - | -0.831 | -1.142 | 0.311 | 27.22 | 0.155 | slew 1.0546 ns, load 0.001 pF, state !A2&!B1&!B2&!C1 | pass |
| sg13g2_a221oi_1 | A2 | hidden | - | -0.924 | -0.879 | 0.044 | 5.02 | 0.022 | slew 0.066479 ns, load 0.001 pF, state A1&!B1&!B2&C1 | pass |
| sg13g2_a221oi_1 | B1 | hidden | - | -0.961 | -1.218 | 0.257 | 21.09 | 0.128 | slew 0.028773 ns, load 0.001 pF, state A1&A2&!B2&!C1 | pass |
| sg13g2_a221oi_1 | B2 | hidden | - | -0.861 | -1.196 | 0.335 | 28.05 | 0.168 | slew 0.16584 ns, load 0.001 pF, state A1&A2&!B1&!C1 | pass |
| sg13g2_a221oi_1 | C1 | hidden | - | -1.286 | -1.258 | 0.028 | 2.20 | 0.014 | slew 1.5115 ns, load 0.001 pF, state A1&A2&!B1&!B2 | pass |
| sg13g2_nor2b_2 | A | arc | - + B_N | 0.001 | -0.005 | 0.006 | 125.54 | 0.003 | slew 0.19339 ns, load 0.19256 pF, state B_N | pass |
| sg13g2_nor2b_2 | B_N | arc | - + !A | -0.003 | -0.007 | 0.004 | 53.99 | 0.002 | slew 0.028487 ns, load 0.059615 pF, state !A | pass |
| sg13g2_nor2b_2 | A | hidden | - | -2.512 | -2.516 | 0.004 | 0.15 | 0.002 | slew 0.08889 ns, load 0.001 pF, state !B_N | pass |
| sg13g2_nor2b_2 | B_N | hidden | - | 0.003 | 0.001 | 0.003 | 357.97 | 0.001 | slew 0.65037 ns, load 0.001 pF, state A | pass |
| sg13g2_xnor2_1 | A | arc | - | -0.009 | 0.076 | 0.085 | 111.82 | 0.042 | slew 0.070669 ns, load 0.18891 pF, state B | pass |
| sg13g2_xnor2_1 | B | arc | - | 0.010 | 0.182 | 0.172 | 94.57 | 0.086 | slew 1.2867 ns, load 0.047179 pF, state !A | pass |
| sg13g2_buf_8 | A | arc | - | -0.000 | -0.003 | 0.003 | 94.95 | 0.001 | slew 0.25787 ns, load 0.026733 pF, state - | pass |
| sg13g2_inv_1 | A | arc | - | 0.000 | -0.002 | 0.002 | 125.72 | 0.001 | slew 0.46904 ns, load 0.021494 pF, state - | pass |

Overall worst: sg13g2_a221oi_1/Y/A2/A1&B1&!B2&!C1/rise_power at slew 0.15441 ns, load 0.030228 pF, state A1&B1&!B2&!C1: 0.415 fJ (3.81 %), 0.207 of the allowance, pass.

The worst late charge is sg13g2_nand3_1/B/late charge at hidden points (-) at slew 1.3775 ns, load 0.001 pF, state !A&C, where the library charges -1.264 fJ and ngspice gives -0.869 fJ, 0.198 of the allowance, pass.

All 1140 table points and all 570 late-charge points pass; 570 transients in 246.9 s.
