# Power tables at unseen points

Made by `trawlib check unseen configs/sg13g2_typ.toml -j 8 --report reports/sg13g2_typ/unseen_energy.md` at commit 7146404.

Library `build/lib/trawlib_sg13g2_typ_1p20V_25C.lib`, cells sg13g2_inv_1, sg13g2_nand3_1, sg13g2_buf_8. Each rise_power and fall_power table gets 5 points drawn log-uniformly inside its intervals (seed 20261219), away from every grid and probe value, each simulated in every state its group names with a window four times the characteriser's longest segment. An edge's reference energy is what VDD delivers less the leakage of the state before and after the input's half-supply crossing, less VDD times the load charge through an ammeter on a rising output. A point passes within 5 % of the reference or 2 fJ, whichever is larger; each row is the table's worst point by error over allowance.

| cell | pin | related pin | when | table | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | Y | A | - | rise_power | 0.024 | 0.21 | 0.012 | slew 2.3566 ns, load 0.0081755 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | fall_power | 0.013 | 2.65 | 0.006 | slew 0.11144 ns, load 0.012221 pF, state - | pass |
| sg13g2_nand3_1 | Y | A | B&C | rise_power | 0.024 | 0.34 | 0.012 | slew 1.0502 ns, load 0.013728 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | A | B&C | fall_power | 0.033 | 0.97 | 0.017 | slew 2.0109 ns, load 0.046014 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | rise_power | 0.135 | 1.93 | 0.067 | slew 0.33554 ns, load 0.0022648 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | fall_power | 0.140 | 5.50 | 0.070 | slew 1.5345 ns, load 0.018808 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | C | A&B | rise_power | 0.282 | 3.38 | 0.141 | slew 0.38796 ns, load 0.0033974 pF, state A&B | pass |
| sg13g2_nand3_1 | Y | C | A&B | fall_power | 0.050 | 5.88 | 0.025 | slew 0.80716 ns, load 0.067903 pF, state A&B | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | rise_power | 0.010 | 0.43 | 0.005 | slew 0.55801 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | fall_power | 0.002 | 0.10 | 0.001 | slew 0.10607 ns, load 0.001 pF, state B&!C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | rise_power | 0.006 | 0.33 | 0.003 | slew 1.4703 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | fall_power | 0.089 | 4.71 | 0.045 | slew 0.031482 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | rise_power | 0.001 | 0.06 | 0.001 | slew 0.057414 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | fall_power | 0.008 | 0.49 | 0.004 | slew 0.070616 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_buf_8 | X | A | - | rise_power | 0.034 | 0.12 | 0.017 | slew 0.38025 ns, load 0.19681 pF, state - | pass |
| sg13g2_buf_8 | X | A | - | fall_power | 0.165 | 0.42 | 0.083 | slew 0.21724 ns, load 0.011429 pF, state - | pass |

Overall worst: sg13g2_nand3_1/Y/C/A&B/rise_power at slew 0.38796 ns, load 0.0033974 pF, state A&B: 0.282 fJ (3.38 %), 0.141 of the allowance, pass.

All 140 points pass; 140 transients in 248.7 s.
