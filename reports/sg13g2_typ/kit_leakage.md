# Leakage against the kit

Made by `trawlib check kit configs/sg13g2_typ.toml --report reports/sg13g2_typ/kit_power.md --leakage-report reports/sg13g2_typ/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_typ_1p20V_25C.lib` against the shipped leakage in `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`, cells sg13g2_inv_1, sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8. Each leakage_power group of our library holds in exactly one full input state. That state is matched by logic to the kit's leakage_power group whose `when` holds in it. The kit's conditions are evaluated with the inputs of the state and the output level that the cell's function gives, so a condition may name the output pin. The output pin is named in 34 of the kit's 55 conditions of these cells. Both values are converted to W with the leakage_power_unit of their own file (ours 1 pW, the kit's 1 pW) and are shown in pW. The error of a state is our value less the kit's, over the kit's.

Each row below gives the cell_leakage_power of both libraries, its error and the median error of the cell's states.

| cell | states compared | ours pW | kit pW | error % | median state error % |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 2 of 2 | 58 | 63 | -7.94 | -9.35 |
| sg13g2_nand3_1 | 8 of 8 | 77.69 | 87.18 | -10.89 | -14.22 |
| sg13g2_mux2_1 | 8 of 8 | 224.5 | 246.3 | -8.86 | -8.77 |
| sg13g2_a221oi_1 | 32 of 32 | 143.6 | 157.9 | -9.03 | -7.65 |
| sg13g2_nor2b_2 | 4 of 4 | 200.3 | 219 | -8.56 | -8.41 |
| sg13g2_xnor2_1 | 4 of 4 | 177.8 | 194.8 | -8.72 | -7.73 |
| sg13g2_buf_8 | 2 of 2 | 638 | 692.7 | -7.90 | -8.17 |

The median magnitude of the error over all 60 compared states is 8.07 %. The largest is -26.40 % in sg13g2_a221oi_1 with !A1&!A2&B1&!B2&!C1 (ours 113.9 pW, kit 154.7 pW). The errors fall into these bins, each of which holds its lower bound.

| from % | to % | states |
|---|---|---|
| -30 | -25 | 2 |
| -25 | -20 | 2 |
| -20 | -15 | 5 |
| -15 | -10 | 9 |
| -10 | -5 | 36 |
| -5 | 0 | 5 |
| 0 | 5 | 1 |

## Shares of the sources

The raw measurements hold the current that each source of the deck delivers at the operating point of each state (gmin 1e-18 S, reltol 0.0001). A state's power is the sum of level times current over every source, and our library writes that sum with each level taken against the highest, which gives the same power because the currents sum to zero. The share of a supply pin is the part that its source delivers, and the share of the input sources is the part that they deliver into the gates of the cell. The shares of a cell below are of its power summed over its measured states. VDD is the primary power pin. VSS delivers no power in any measured state and has no column.

| cell | states measured | power pW | VDD % | inputs % |
|---|---|---|---|---|
| sg13g2_inv_1 | 2 of 2 | 116 | 78.9 | 21.1 |
| sg13g2_nand3_1 | 8 of 8 | 621.5 | 71.9 | 28.1 |
| sg13g2_mux2_1 | 8 of 8 | 1796 | 82.9 | 17.1 |
| sg13g2_a221oi_1 | 32 of 32 | 4595 | 61.3 | 38.7 |
| sg13g2_nor2b_2 | 4 of 4 | 801.1 | 83.1 | 16.9 |
| sg13g2_xnor2_1 | 4 of 4 | 711.1 | 78.0 | 22.0 |
| sg13g2_buf_8 | 2 of 2 | 1276 | 94.2 | 5.8 |

Counting VDD alone would leave out the other sources. In sg13g2_a221oi_1 with A1&A2&B1&B2&C1, the state with the largest share outside VDD, VDD delivers 14.01 pW and all sources together 133.5 pW, where the kit holds 138.6 pW.

## Failed states

Every leakage state of the raw measurements has converged.

## Every state

| cell | state | kit when | ours pW | kit pW | error % | inputs % |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | !A | `!A&Y` | 37.48 | 43.54 | -13.91 | 0.0 |
| sg13g2_inv_1 | A | `A&!Y` | 78.51 | 82.47 | -4.80 | 31.2 |
| sg13g2_nand3_1 | !A&!B&!C | `!A&!B&!C` | 57.73 | 68.49 | -15.71 | 0.0 |
| sg13g2_nand3_1 | !A&!B&C | `!A&!B&C` | 64.85 | 73.32 | -11.55 | 36.6 |
| sg13g2_nand3_1 | !A&B&!C | `!A&B&!C` | 43.74 | 52.5 | -16.68 | 14.7 |
| sg13g2_nand3_1 | !A&B&C | `!A&B&C` | 84.94 | 92.02 | -7.70 | 55.9 |
| sg13g2_nand3_1 | A&!B&!C | `A&!B&!C` | 40.8 | 51.08 | -20.12 | 0.0 |
| sg13g2_nand3_1 | A&!B&C | `A&!B&C` | 59 | 67.61 | -12.73 | 40.2 |
| sg13g2_nand3_1 | A&B&!C | `A&B&!C` | 34.93 | 45.28 | -22.87 | 0.0 |
| sg13g2_nand3_1 | A&B&C | `A&B&C` | 235.5 | 247.2 | -4.71 | 31.2 |
| sg13g2_mux2_1 | !A0&!A1&!S | `!A0&!A1&!S` | 200.7 | 223.5 | -10.18 | 0.0 |
| sg13g2_mux2_1 | !A0&!A1&S | `!A0&!A1&S` | 233.8 | 255 | -8.29 | 17.2 |
| sg13g2_mux2_1 | !A0&A1&!S | `!A0&A1&!S` | 197 | 220.2 | -10.54 | 0.0 |
| sg13g2_mux2_1 | !A0&A1&S | `!A0&A1&S` | 252.4 | 274.3 | -7.97 | 25.8 |
| sg13g2_mux2_1 | A0&!A1&!S | `A0&!A1&!S` | 219.3 | 242.8 | -9.66 | 11.1 |
| sg13g2_mux2_1 | A0&!A1&S | `A0&!A1&S` | 230.2 | 251.8 | -8.58 | 17.5 |
| sg13g2_mux2_1 | A0&A1&!S | `A0&A1&!S` | 214.7 | 235.8 | -8.96 | 22.7 |
| sg13g2_mux2_1 | A0&A1&S | `A0&A1&S` | 247.8 | 267.4 | -7.31 | 35.9 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&!C1 | `!A1&!A2&!B1&!B2&!C1&Y` | 119.7 | 141.7 | -15.51 | 0.0 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&C1 | `!A1&!A2&!B1&!B2&C1&!Y` | 151.7 | 167.1 | -9.20 | 16.1 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 139.8 | 154.7 | -9.63 | 17.0 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&C1 | `!A1&!A2&!B1&B2&C1&!Y` | 157.2 | 170.2 | -7.65 | 30.7 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 113.9 | 154.7 | -26.40 | 0.0 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&C1 | `!A1&!A2&B1&!B2&C1&!Y` | 157.2 | 170.2 | -7.65 | 30.7 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&!C1 | `!A1&!A2&B1&B2&!C1&!Y` | 173.8 | 188.4 | -7.74 | 27.9 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&C1 | `!A1&!A2&B1&B2&C1&!Y` | 130.7 | 140.7 | -7.06 | 55.1 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 139.8 | 154.7 | -9.63 | 17.0 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&C1 | `!A1&A2&!B1&!B2&C1&!Y` | 157.2 | 170.2 | -7.66 | 30.7 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 159.9 | 154.7 | 3.35 | 29.7 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&C1 | `!A1&A2&!B1&B2&C1&!Y` | 162.6 | 173.3 | -6.17 | 44.3 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&!C1 | `!A1&A2&B1&!B2&!C1&Y` | 134 | 154.7 | -13.41 | 17.7 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&C1 | `!A1&A2&B1&!B2&C1&!Y` | 162.6 | 173.3 | -6.17 | 44.3 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&!C1 | `!A1&A2&B1&B2&!C1&!Y` | 179.2 | 191.5 | -6.40 | 40.3 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&C1 | `!A1&A2&B1&B2&C1&!Y` | 136.2 | 143.8 | -5.29 | 70.3 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 113.9 | 154.7 | -26.40 | 0.0 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&C1 | `A1&!A2&!B1&!B2&C1&!Y` | 157.2 | 170.2 | -7.66 | 30.7 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 134 | 154.7 | -13.41 | 17.7 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&C1 | `A1&!A2&!B1&B2&C1&!Y` | 162.6 | 173.3 | -6.17 | 44.3 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&!C1 | `A1&!A2&B1&!B2&!C1&Y` | 108 | 130.3 | -17.08 | 0.0 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&C1 | `A1&!A2&B1&!B2&C1&!Y` | 162.6 | 173.3 | -6.17 | 44.3 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&!C1 | `A1&!A2&B1&B2&!C1&!Y` | 179.2 | 191.5 | -6.40 | 40.3 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&C1 | `A1&!A2&B1&B2&C1&!Y` | 136.2 | 143.8 | -5.29 | 70.3 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&!C1 | `A1&A2&!B1&!B2&!C1&!Y` | 136 | 149.4 | -8.94 | 35.6 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&C1 | `A1&A2&!B1&!B2&C1&!Y` | 106 | 112.2 | -5.46 | 67.9 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&!C1 | `A1&A2&!B1&B2&!C1&!Y` | 159.9 | 174.2 | -8.22 | 45.7 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&C1 | `A1&A2&!B1&B2&C1&!Y` | 124.3 | 130.2 | -4.52 | 77.0 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&!C1 | `A1&A2&B1&!B2&!C1&!Y` | 159.9 | 174.2 | -8.22 | 45.7 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&C1 | `A1&A2&B1&!B2&C1&!Y` | 124.3 | 130.2 | -4.52 | 77.0 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&!C1 | `A1&A2&B1&B2&!C1&!Y` | 122.6 | 131.3 | -6.65 | 78.4 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&C1 | `A1&A2&B1&B2&C1&!Y` | 133.5 | 138.6 | -3.71 | 89.5 |
| sg13g2_nor2b_2 | !A&!B_N | `!A*!B_N` | 169.4 | 186.7 | -9.25 | 0.0 |
| sg13g2_nor2b_2 | !A&B_N | `!A*B_N` | 216.9 | 244.9 | -11.42 | 9.4 |
| sg13g2_nor2b_2 | A&!B_N | `A*!B_N` | 153.1 | 165.7 | -7.58 | 30.9 |
| sg13g2_nor2b_2 | A&B_N | `A*B_N` | 261.6 | 278.9 | -6.18 | 25.8 |
| sg13g2_xnor2_1 | !A&!B | `!A&!B&Y` | 100.4 | 120.3 | -16.54 | 0.0 |
| sg13g2_xnor2_1 | !A&B | `!A&B&!Y` | 202.7 | 220.7 | -8.16 | 12.1 |
| sg13g2_xnor2_1 | A&!B | `A&!B&!Y` | 196.8 | 212.3 | -7.29 | 22.3 |
| sg13g2_xnor2_1 | A&B | `A&B&Y` | 211.2 | 225.8 | -6.45 | 41.6 |
| sg13g2_buf_8 | !A | `!A&!X` | 740.6 | 789.9 | -6.24 | 0.0 |
| sg13g2_buf_8 | A | `A&X` | 535.4 | 595.5 | -10.10 | 13.7 |

This comparison is a report and has no bound.
