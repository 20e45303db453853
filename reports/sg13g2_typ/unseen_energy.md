# Power tables at unseen points

Made by `trawlib check unseen configs/sg13g2_typ.toml -j 2 --report reports/sg13g2_typ/unseen_energy.md` at commit 818ec5f.

Library `build/lib/trawlib_sg13g2_typ_1p20V_25C.lib`, cells sg13g2_inv_1, sg13g2_nand3_1, sg13g2_buf_8. Each rise_power and fall_power table gets 5 points drawn log-uniformly inside its intervals (seed 20261219), away from every grid and probe value, each simulated in every state its group names with a window four times the characteriser's longest segment. An edge's reference energy is what VDD delivers less the leakage of the state before and after the input's half-supply crossing, less VDD times the load charge through an ammeter on a rising output. A point passes within 5 % of the reference or 2 fJ, whichever is larger; each row is the table's worst point by error over allowance.

| cell | pin | related pin | when | table | worst error fJ | worst error % | ratio | point | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | Y | A | - | rise_power | 0.023 | 0.20 | 0.012 | slew 2.3566 ns, load 0.0081755 pF, state - | pass |
| sg13g2_inv_1 | Y | A | - | fall_power | 0.009 | 1.84 | 0.004 | slew 0.11144 ns, load 0.012221 pF, state - | pass |
| sg13g2_nand3_1 | Y | A | B&C | rise_power | 0.022 | 0.31 | 0.011 | slew 1.0502 ns, load 0.013728 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | A | B&C | fall_power | 0.034 | 1.01 | 0.017 | slew 2.0109 ns, load 0.046014 pF, state B&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | rise_power | 0.124 | 1.77 | 0.062 | slew 0.33554 ns, load 0.0023322 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | B | A&C | fall_power | 0.096 | 3.93 | 0.048 | slew 1.5345 ns, load 0.020979 pF, state A&C | pass |
| sg13g2_nand3_1 | Y | C | A&B | rise_power | 0.270 | 3.41 | 0.135 | slew 0.17508 ns, load 0.0050764 pF, state A&B | pass |
| sg13g2_nand3_1 | Y | C | A&B | fall_power | 0.044 | 5.15 | 0.022 | slew 0.80716 ns, load 0.067903 pF, state A&B | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | rise_power | 0.013 | 0.55 | 0.007 | slew 0.050838 ns, load 0.001 pF, state !B&C | pass |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | fall_power | 0.001 | 0.06 | 0.001 | slew 0.036225 ns, load 0.001 pF, state !B&!C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | rise_power | 0.006 | 0.33 | 0.003 | slew 0.64449 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | fall_power | 0.092 | 4.83 | 0.046 | slew 0.031482 ns, load 0.001 pF, state !A&C | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | rise_power | 0.002 | 0.10 | 0.001 | slew 0.057414 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | fall_power | 0.010 | 0.60 | 0.005 | slew 0.070616 ns, load 0.001 pF, state !A&B | pass |
| sg13g2_buf_8 | X | A | - | rise_power | 0.221 | 0.41 | 0.083 | slew 2.4987 ns, load 1.7962 pF, state - | pass |
| sg13g2_buf_8 | X | A | - | fall_power | 0.077 | 0.19 | 0.037 | slew 0.37516 ns, load 0.081307 pF, state - | pass |

Overall worst: sg13g2_nand3_1/Y/C/A&B/rise_power at slew 0.17508 ns, load 0.0050764 pF, state A&B: 0.270 fJ (3.41 %), 0.135 of the allowance, pass.

All 140 points pass; 140 transients in 511.7 s.
