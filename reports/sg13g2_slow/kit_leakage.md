# Leakage against the kit

Made by `trawlib check kit configs/sg13g2_slow.toml --report reports/sg13g2_slow/kit_power.md --leakage-report reports/sg13g2_slow/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_slow_1p08V_125C.lib` against the shipped leakage in `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib`, cells sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8, sg13g2_inv_1. Each leakage_power group of our library holds in exactly one full input state. That state is matched by logic to the kit's leakage_power group whose `when` holds in it. The kit's conditions are evaluated with the inputs of the state and the output level that the cell's function gives, so a condition may name the output pin. The output pin is named in 34 of the kit's 55 conditions of these cells. Both values are converted to W with the leakage_power_unit of their own file (ours 1 pW, the kit's 1 pW) and are shown in pW. The error of a state is our value less the kit's, over the kit's.

Each row below gives the cell_leakage_power of both libraries, its error and the median error of the cell's states.

| cell | states compared | ours pW | kit pW | error % | median state error % |
|---|---|---|---|---|---|
| sg13g2_nand3_1 | 8 of 8 | 246.3 | 251.5 | -2.04 | -6.45 |
| sg13g2_mux2_1 | 8 of 8 | 1044 | 1057 | -1.23 | -1.22 |
| sg13g2_a221oi_1 | 32 of 32 | 546 | 594 | -8.09 | -1.08 |
| sg13g2_nor2b_2 | 4 of 4 | 1071 | 1082 | -1.04 | -1.04 |
| sg13g2_xnor2_1 | 4 of 4 | 846.9 | 857.2 | -1.20 | -1.04 |
| sg13g2_buf_8 | 2 of 2 | 3337 | 3371 | -0.99 | -1.07 |
| sg13g2_inv_1 | 2 of 2 | 303.5 | 306.5 | -1.00 | -1.54 |

The median magnitude of the error over all 60 compared states is 1.13 %. The largest is -26.52 % in sg13g2_a221oi_1 with !A1&!A2&B1&!B2&!C1 (ours 293.3 pW, kit 399.2 pW). The errors fall into these bins, each of which holds its lower bound.

| from % | to % | states |
|---|---|---|
| -30 | -25 | 2 |
| -25 | -20 | 2 |
| -20 | -15 | 0 |
| -15 | -10 | 2 |
| -10 | -5 | 3 |
| -5 | 0 | 50 |
| 0 | 5 | 1 |

## Shares of the sources

The raw measurements hold the current that each source of the deck delivers at the operating point of each state (gmin 1e-18 S, reltol 0.0001). A state's power is the sum of level times current over every source, and our library writes that sum with each level taken against the highest, which gives the same power because the currents sum to zero. The share of a supply pin is the part that its source delivers, and the share of the input sources is the part that they deliver into the gates of the cell. The shares of a cell below are of its power summed over its measured states. VDD is the primary power pin. VSS delivers no power in any measured state and has no column.

| cell | states measured | power pW | VDD % | inputs % |
|---|---|---|---|---|
| sg13g2_nand3_1 | 8 of 8 | 1971 | 98.4 | 1.6 |
| sg13g2_mux2_1 | 8 of 8 | 8352 | 99.4 | 0.6 |
| sg13g2_a221oi_1 | 32 of 32 | 1.747e+04 | 98.3 | 1.7 |
| sg13g2_nor2b_2 | 4 of 4 | 4284 | 99.4 | 0.6 |
| sg13g2_xnor2_1 | 4 of 4 | 3388 | 99.2 | 0.8 |
| sg13g2_buf_8 | 2 of 2 | 6675 | 99.8 | 0.2 |
| sg13g2_inv_1 | 2 of 2 | 606.9 | 99.3 | 0.7 |

Counting VDD alone would leave out the other sources. In sg13g2_nand3_1 with !A&!B&C, the state with the largest share outside VDD, VDD delivers 42.01 pW and all sources together 46.02 pW, where the kit holds 49.7 pW.

## Failed states

Every leakage state of the raw measurements has converged.

## Every state

| cell | state | kit when | ours pW | kit pW | error % | inputs % |
|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | !A&!B&!C | `!A&!B&!C` | 34.15 | 38.56 | -11.44 | 0.0 |
| sg13g2_nand3_1 | !A&!B&C | `!A&!B&C` | 46.02 | 49.7 | -7.41 | 8.7 |
| sg13g2_nand3_1 | !A&B&!C | `!A&B&!C` | 42.78 | 46.41 | -7.82 | 6.6 |
| sg13g2_nand3_1 | !A&B&C | `!A&B&C` | 139.9 | 143.6 | -2.53 | 5.7 |
| sg13g2_nand3_1 | A&!B&!C | `A&!B&!C` | 41.94 | 47.45 | -11.61 | 0.0 |
| sg13g2_nand3_1 | A&!B&C | `A&!B&C` | 123.4 | 128.6 | -4.02 | 3.2 |
| sg13g2_nand3_1 | A&B&!C | `A&B&!C` | 117.5 | 124.4 | -5.50 | 0.0 |
| sg13g2_nand3_1 | A&B&C | `A&B&C` | 1425 | 1433 | -0.56 | 0.9 |
| sg13g2_mux2_1 | !A0&!A1&!S | `!A0&!A1&!S` | 739 | 751.6 | -1.68 | 0.0 |
| sg13g2_mux2_1 | !A0&!A1&S | `!A0&!A1&S` | 1007 | 1020 | -1.19 | 0.7 |
| sg13g2_mux2_1 | !A0&A1&!S | `!A0&A1&!S` | 817 | 831.2 | -1.71 | 0.0 |
| sg13g2_mux2_1 | !A0&A1&S | `!A0&A1&S` | 1478 | 1492 | -0.92 | 0.8 |
| sg13g2_mux2_1 | A0&!A1&!S | `A0&!A1&!S` | 1210 | 1224 | -1.16 | 0.4 |
| sg13g2_mux2_1 | A0&!A1&S | `A0&!A1&S` | 1086 | 1099 | -1.25 | 0.6 |
| sg13g2_mux2_1 | A0&A1&!S | `A0&A1&!S` | 873.1 | 885.3 | -1.37 | 1.0 |
| sg13g2_mux2_1 | A0&A1&S | `A0&A1&S` | 1142 | 1153 | -1.01 | 1.4 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&!C1 | `!A1&!A2&!B1&!B2&!C1&Y` | 215.9 | 226.4 | -4.63 | 0.0 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&C1 | `!A1&!A2&!B1&!B2&C1&!Y` | 496.1 | 502.5 | -1.28 | 0.9 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 309.8 | 399.2 | -22.38 | 1.3 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&C1 | `!A1&!A2&!B1&B2&C1&!Y` | 494.8 | 500.4 | -1.13 | 1.7 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 293.3 | 399.2 | -26.52 | 0.0 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&C1 | `!A1&!A2&B1&!B2&C1&!Y` | 494.8 | 500.4 | -1.13 | 1.7 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&!C1 | `!A1&!A2&B1&B2&!C1&!Y` | 1025 | 1033 | -0.78 | 0.8 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&C1 | `!A1&!A2&B1&B2&C1&!Y` | 318.7 | 323 | -1.34 | 3.9 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 309.8 | 399.2 | -22.38 | 1.3 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&C1 | `!A1&A2&!B1&!B2&C1&!Y` | 494.8 | 500.5 | -1.13 | 1.7 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 403.8 | 399.2 | 1.15 | 2.0 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&C1 | `!A1&A2&!B1&B2&C1&!Y` | 493.5 | 498.4 | -0.97 | 2.5 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&!C1 | `!A1&A2&B1&!B2&!C1&Y` | 387.2 | 399.2 | -2.99 | 1.0 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&C1 | `!A1&A2&B1&!B2&C1&!Y` | 493.5 | 498.4 | -0.97 | 2.5 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&!C1 | `!A1&A2&B1&B2&!C1&!Y` | 1024 | 1031 | -0.70 | 1.2 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&C1 | `!A1&A2&B1&B2&C1&!Y` | 317.4 | 321 | -1.10 | 5.1 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 293.3 | 399.2 | -26.52 | 0.0 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&C1 | `A1&!A2&!B1&!B2&C1&!Y` | 494.8 | 500.5 | -1.13 | 1.7 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 387.2 | 399.2 | -2.99 | 1.0 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&C1 | `A1&!A2&!B1&B2&C1&!Y` | 493.5 | 498.4 | -0.97 | 2.5 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&!C1 | `A1&!A2&B1&!B2&!C1&Y` | 370.7 | 384.2 | -3.51 | 0.0 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&C1 | `A1&!A2&B1&!B2&C1&!Y` | 493.5 | 498.4 | -0.97 | 2.5 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&!C1 | `A1&!A2&B1&B2&!C1&!Y` | 1024 | 1031 | -0.70 | 1.2 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&C1 | `A1&!A2&B1&B2&C1&!Y` | 317.4 | 321 | -1.10 | 5.1 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&!C1 | `A1&A2&!B1&!B2&!C1&!Y` | 1378 | 1388 | -0.69 | 0.6 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&C1 | `A1&A2&!B1&!B2&C1&!Y` | 321.5 | 325 | -1.06 | 3.8 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&!C1 | `A1&A2&!B1&B2&!C1&!Y` | 1374 | 1383 | -0.71 | 0.9 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&C1 | `A1&A2&!B1&B2&C1&!Y` | 323 | 326.1 | -0.97 | 5.1 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&!C1 | `A1&A2&B1&!B2&!C1&!Y` | 1374 | 1383 | -0.71 | 0.9 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&C1 | `A1&A2&B1&!B2&C1&!Y` | 323 | 326.1 | -0.97 | 5.1 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&!C1 | `A1&A2&B1&B2&!C1&!Y` | 662.5 | 668 | -0.84 | 2.5 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&C1 | `A1&A2&B1&B2&C1&!Y` | 268.3 | 270.9 | -0.98 | 7.6 |
| sg13g2_nor2b_2 | !A&!B_N | `!A*!B_N` | 1361 | 1373 | -0.85 | 0.0 |
| sg13g2_nor2b_2 | !A&B_N | `!A*B_N` | 933.1 | 949.2 | -1.70 | 0.4 |
| sg13g2_nor2b_2 | A&!B_N | `A*!B_N` | 605.4 | 612.9 | -1.23 | 1.4 |
| sg13g2_nor2b_2 | A&B_N | `A*B_N` | 1385 | 1395 | -0.71 | 0.9 |
| sg13g2_xnor2_1 | !A&!B | `!A&!B&Y` | 268.2 | 279.2 | -3.91 | 0.0 |
| sg13g2_xnor2_1 | !A&B | `!A&B&!Y` | 1053 | 1064 | -1.05 | 0.4 |
| sg13g2_xnor2_1 | A&!B | `A&!B&!Y` | 1212 | 1223 | -0.83 | 0.6 |
| sg13g2_xnor2_1 | A&B | `A&B&Y` | 854.3 | 863.2 | -1.04 | 1.8 |
| sg13g2_buf_8 | !A | `!A&!X` | 4195 | 4227 | -0.75 | 0.0 |
| sg13g2_buf_8 | A | `A&X` | 2479 | 2514 | -1.40 | 0.5 |
| sg13g2_inv_1 | !A | `!A&Y` | 131.9 | 135.3 | -2.49 | 0.0 |
| sg13g2_inv_1 | A | `A&!Y` | 475 | 477.8 | -0.58 | 0.9 |

This comparison is a report and has no bound.
