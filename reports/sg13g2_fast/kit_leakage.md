# Leakage against the kit

Made by `trawlib check kit configs/sg13g2_fast.toml --report reports/sg13g2_fast/kit_power.md --leakage-report reports/sg13g2_fast/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_fast_1p32V_m40C.lib` against the shipped leakage in `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib`, cells sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8, sg13g2_inv_1. Each leakage_power group of our library holds in exactly one full input state. That state is matched by logic to the kit's leakage_power group whose `when` holds in it. The kit's conditions are evaluated with the inputs of the state and the output level that the cell's function gives, so a condition may name the output pin. The output pin is named in 34 of the kit's 55 conditions of these cells. Both values are converted to W with the leakage_power_unit of their own file (ours 1 pW, the kit's 1 pW) and are shown in pW. The error of a state is our value less the kit's, over the kit's.

Each row below gives the cell_leakage_power of both libraries, its error and the median error of the cell's states.

| cell | states compared | ours pW | kit pW | error % | median state error % |
|---|---|---|---|---|---|
| sg13g2_nand3_1 | 8 of 8 | 208.8 | 230.6 | -9.42 | -11.65 |
| sg13g2_mux2_1 | 8 of 8 | 513.9 | 559.1 | -8.08 | -7.79 |
| sg13g2_a221oi_1 | 32 of 32 | 424.3 | 469.3 | -9.59 | -5.28 |
| sg13g2_nor2b_2 | 4 of 4 | 451.3 | 489.6 | -7.82 | -7.25 |
| sg13g2_xnor2_1 | 4 of 4 | 405.9 | 440.2 | -7.80 | -6.97 |
| sg13g2_buf_8 | 2 of 2 | 1193 | 1303 | -8.44 | -8.84 |
| sg13g2_inv_1 | 2 of 2 | 108.4 | 118.5 | -8.47 | -10.57 |

The median magnitude of the error over all 60 compared states is 7.32 %. The largest is -30.40 % in sg13g2_a221oi_1 with !A1&!A2&B1&!B2&!C1 (ours 250.6 pW, kit 360.1 pW). The errors fall into these bins, each of which holds its lower bound.

| from % | to % | states |
|---|---|---|
| -35 | -30 | 2 |
| -30 | -25 | 0 |
| -25 | -20 | 1 |
| -20 | -15 | 6 |
| -15 | -10 | 5 |
| -10 | -5 | 33 |
| -5 | 0 | 10 |
| 0 | 5 | 2 |
| 5 | 10 | 0 |
| 10 | 15 | 0 |
| 15 | 20 | 0 |
| 20 | 25 | 1 |

## Shares of the sources

The raw measurements hold the current that each source of the deck delivers at the operating point of each state (gmin 1e-18 S, reltol 0.0001). A state's power is the sum of level times current over every source, and our library writes that sum with each level taken against the highest, which gives the same power because the currents sum to zero. The share of a supply pin is the part that its source delivers, and the share of the input sources is the part that they deliver into the gates of the cell. The shares of a cell below are of its power summed over its measured states. VDD is the primary power pin. VSS delivers no power in any measured state and has no column.

| cell | states measured | power pW | VDD % | inputs % |
|---|---|---|---|---|
| sg13g2_nand3_1 | 8 of 8 | 1671 | 49.1 | 50.9 |
| sg13g2_mux2_1 | 8 of 8 | 4111 | 62.6 | 37.4 |
| sg13g2_a221oi_1 | 32 of 32 | 1.358e+04 | 34.0 | 66.0 |
| sg13g2_nor2b_2 | 4 of 4 | 1805 | 62.7 | 37.3 |
| sg13g2_xnor2_1 | 4 of 4 | 1624 | 51.7 | 48.3 |
| sg13g2_buf_8 | 2 of 2 | 2386 | 84.6 | 15.4 |
| sg13g2_inv_1 | 2 of 2 | 216.9 | 43.6 | 56.4 |

Counting VDD alone would leave out the other sources. In sg13g2_a221oi_1 with A1&A2&B1&B2&C1, the state with the largest share outside VDD, VDD delivers 6.16 pW and all sources together 609.5 pW, where the kit holds 622.8 pW.

## Failed states

Every leakage state of the raw measurements has converged.

## Every state

| cell | state | kit when | ours pW | kit pW | error % | inputs % |
|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | !A&!B&!C | `!A&!B&!C` | 179.1 | 209.4 | -14.51 | 0.0 |
| sg13g2_nand3_1 | !A&!B&C | `!A&!B&C` | 240.8 | 264 | -8.79 | 49.9 |
| sg13g2_nand3_1 | !A&B&!C | `!A&B&!C` | 122.6 | 146.4 | -16.22 | 2.4 |
| sg13g2_nand3_1 | !A&B&C | `!A&B&C` | 306.2 | 323.3 | -5.30 | 78.5 |
| sg13g2_nand3_1 | A&!B&!C | `A&!B&!C` | 119.8 | 143.4 | -16.49 | 0.0 |
| sg13g2_nand3_1 | A&!B&C | `A&!B&C` | 184.5 | 202 | -8.63 | 65.2 |
| sg13g2_nand3_1 | A&B&!C | `A&B&!C` | 64.14 | 82.4 | -22.16 | 0.0 |
| sg13g2_nand3_1 | A&B&C | `A&B&C` | 453.6 | 473.5 | -4.21 | 80.9 |
| sg13g2_mux2_1 | !A0&!A1&!S | `!A0&!A1&!S` | 484.2 | 535.3 | -9.55 | 0.0 |
| sg13g2_mux2_1 | !A0&!A1&S | `!A0&!A1&S` | 542.6 | 588.7 | -7.84 | 37.1 |
| sg13g2_mux2_1 | !A0&A1&!S | `!A0&A1&!S` | 434.9 | 481.2 | -9.62 | 0.0 |
| sg13g2_mux2_1 | !A0&A1&S | `!A0&A1&S` | 515.7 | 558.1 | -7.58 | 62.9 |
| sg13g2_mux2_1 | A0&!A1&!S | `A0&!A1&!S` | 457.4 | 504.7 | -9.37 | 26.7 |
| sg13g2_mux2_1 | A0&!A1&S | `A0&!A1&S` | 493.2 | 534.6 | -7.74 | 40.8 |
| sg13g2_mux2_1 | A0&A1&!S | `A0&A1&!S` | 562.4 | 608.3 | -7.55 | 43.4 |
| sg13g2_mux2_1 | A0&A1&S | `A0&A1&S` | 620.7 | 661.7 | -6.19 | 71.8 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&!C1 | `!A1&!A2&!B1&!B2&!C1&Y` | 306.9 | 362.9 | -15.42 | 0.0 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&!B2&C1 | `!A1&!A2&!B1&!B2&C1&!Y` | 386.5 | 428.9 | -9.88 | 31.6 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 372.2 | 360.1 | 3.38 | 32.3 |
| sg13g2_a221oi_1 | !A1&!A2&!B1&B2&C1 | `!A1&!A2&!B1&B2&C1&!Y` | 447.9 | 483.3 | -7.32 | 54.1 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 250.6 | 360.1 | -30.40 | 0.0 |
| sg13g2_a221oi_1 | !A1&!A2&B1&!B2&C1 | `!A1&!A2&B1&!B2&C1&!Y` | 447.9 | 483.3 | -7.32 | 54.1 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&!C1 | `!A1&!A2&B1&B2&!C1&!Y` | 406.2 | 438.1 | -7.30 | 59.9 |
| sg13g2_a221oi_1 | !A1&!A2&B1&B2&C1 | `!A1&!A2&B1&B2&C1&!Y` | 490.6 | 517.9 | -5.29 | 74.0 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 372.2 | 360.1 | 3.38 | 32.3 |
| sg13g2_a221oi_1 | !A1&A2&!B1&!B2&C1 | `!A1&A2&!B1&!B2&C1&!Y` | 447.9 | 483.3 | -7.32 | 54.1 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 437.6 | 360.1 | 21.52 | 55.0 |
| sg13g2_a221oi_1 | !A1&A2&!B1&B2&C1 | `!A1&A2&!B1&B2&C1&!Y` | 509.3 | 537.7 | -5.28 | 71.2 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&!C1 | `!A1&A2&B1&!B2&!C1&Y` | 315.9 | 360.1 | -12.26 | 38.1 |
| sg13g2_a221oi_1 | !A1&A2&B1&!B2&C1 | `!A1&A2&B1&!B2&C1&!Y` | 509.3 | 537.7 | -5.28 | 71.2 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&!C1 | `!A1&A2&B1&B2&!C1&!Y` | 467.6 | 492.5 | -5.07 | 77.7 |
| sg13g2_a221oi_1 | !A1&A2&B1&B2&C1 | `!A1&A2&B1&B2&C1&!Y` | 551.9 | 572.3 | -3.56 | 87.5 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 250.6 | 360.1 | -30.40 | 0.0 |
| sg13g2_a221oi_1 | A1&!A2&!B1&!B2&C1 | `A1&!A2&!B1&!B2&C1&!Y` | 447.9 | 483.3 | -7.32 | 54.1 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+!A1&!A2&B1&!B2&!C1+!A1&!B1&B2&!C1` | 315.9 | 360.1 | -12.26 | 38.1 |
| sg13g2_a221oi_1 | A1&!A2&!B1&B2&C1 | `A1&!A2&!B1&B2&C1&!Y` | 509.3 | 537.7 | -5.28 | 71.2 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&!C1 | `A1&!A2&B1&!B2&!C1&Y` | 194.3 | 238.7 | -18.60 | 0.0 |
| sg13g2_a221oi_1 | A1&!A2&B1&!B2&C1 | `A1&!A2&B1&!B2&C1&!Y` | 509.3 | 537.7 | -5.28 | 71.2 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&!C1 | `A1&!A2&B1&B2&!C1&!Y` | 467.6 | 492.5 | -5.07 | 77.7 |
| sg13g2_a221oi_1 | A1&!A2&B1&B2&C1 | `A1&!A2&B1&B2&C1&!Y` | 551.9 | 572.3 | -3.56 | 87.5 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&!C1 | `A1&A2&!B1&!B2&!C1&!Y` | 287.8 | 307.4 | -6.38 | 84.5 |
| sg13g2_a221oi_1 | A1&A2&!B1&!B2&C1 | `A1&A2&!B1&!B2&C1&!Y` | 387.3 | 402.1 | -3.70 | 93.9 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&!C1 | `A1&A2&!B1&B2&!C1&!Y` | 410.2 | 433 | -5.27 | 89.2 |
| sg13g2_a221oi_1 | A1&A2&!B1&B2&C1 | `A1&A2&!B1&B2&C1&!Y` | 504.3 | 519.7 | -2.96 | 96.0 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&!C1 | `A1&A2&B1&!B2&!C1&!Y` | 410.2 | 433 | -5.27 | 89.2 |
| sg13g2_a221oi_1 | A1&A2&B1&!B2&C1 | `A1&A2&B1&!B2&C1&!Y` | 504.3 | 519.7 | -2.96 | 96.0 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&!C1 | `A1&A2&B1&B2&!C1&!Y` | 495.3 | 511.8 | -3.21 | 97.7 |
| sg13g2_a221oi_1 | A1&A2&B1&B2&C1 | `A1&A2&B1&B2&C1&!Y` | 609.5 | 622.8 | -2.13 | 99.0 |
| sg13g2_nor2b_2 | !A&!B_N | `!A*!B_N` | 338.6 | 368.1 | -8.03 | 0.0 |
| sg13g2_nor2b_2 | !A&B_N | `!A*B_N` | 389.7 | 449.2 | -13.25 | 25.8 |
| sg13g2_nor2b_2 | A&!B_N | `A*!B_N` | 538 | 564.7 | -4.74 | 43.9 |
| sg13g2_nor2b_2 | A&B_N | `A*B_N` | 539.2 | 576.4 | -6.47 | 62.4 |
| sg13g2_xnor2_1 | !A&!B | `!A&!B&Y` | 215.9 | 260.3 | -17.06 | 0.0 |
| sg13g2_xnor2_1 | !A&B | `!A&B&!Y` | 408.4 | 443.8 | -7.99 | 29.9 |
| sg13g2_xnor2_1 | A&!B | `A&!B&!Y` | 443 | 471.1 | -5.95 | 49.7 |
| sg13g2_xnor2_1 | A&B | `A&B&Y` | 556.2 | 585.6 | -5.02 | 79.3 |
| sg13g2_buf_8 | !A | `!A&!X` | 1407 | 1500 | -6.22 | 0.0 |
| sg13g2_buf_8 | A | `A&X` | 979.2 | 1106 | -11.45 | 37.5 |
| sg13g2_inv_1 | !A | `!A&Y` | 65.7 | 79.04 | -16.87 | 0.0 |
| sg13g2_inv_1 | A | `A&!Y` | 151.2 | 157.9 | -4.26 | 80.9 |

This comparison is a report and has no bound.
