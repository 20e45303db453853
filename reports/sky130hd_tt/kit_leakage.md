# Leakage against the kit

Made by `trawlib check kit configs/sky130hd_tt.toml --report reports/sky130hd_tt/kit_power.md --leakage-report reports/sky130hd_tt/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sky130hd_tt_1p80V_25C.lib` against the shipped leakage in `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, cells sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__xnor2_1. Each leakage_power group of our library holds in exactly one full input state. That state is matched by logic to the kit's leakage_power group whose `when` holds in it. The kit's conditions are evaluated with the inputs of the state and the output level that the cell's function gives, so a condition may name the output pin. The output pin is named in 0 of the kit's 60 conditions of these cells. Both values are converted to W with the leakage_power_unit of their own file (ours 1 nW, the kit's 1 nW) and are shown in pW. The error of a state is our value less the kit's, over the kit's.

Each row below gives the cell_leakage_power of both libraries, its error and the median error of the cell's states.

| cell | states compared | ours pW | kit pW | error % | median state error % |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2 of 2 | 1.456 | 5.327 | -72.66 | -34.74 |
| sky130_fd_sc_hd__nand3_1 | 8 of 8 | 1.088 | 1.027 | 5.85 | -47.91 |
| sky130_fd_sc_hd__mux2_1 | 8 of 8 | 6.625 | 4.028 | 64.49 | 138.63 |
| sky130_fd_sc_hd__a221oi_1 | 32 of 32 | 1.534 | 1.778 | -13.72 | -20.58 |
| sky130_fd_sc_hd__buf_8 | 2 of 2 | 16.01 | 7.42 | 115.77 | 118.56 |
| sky130_fd_sc_hd__nor2b_2 | 4 of 4 | 5.024 | 3.215 | 56.26 | 32.49 |
| sky130_fd_sc_hd__xnor2_1 | 4 of 4 | 3.638 | 2.065 | 76.13 | 61.90 |

The median magnitude of the error over all 60 compared states is 43.30 %. The largest is 1335.43 % in sky130_fd_sc_hd__a221oi_1 with A1&A2&B1&B2&C1 (ours 2.701 pW, kit 0.1882 pW). The errors fall into these bins, each of which holds its lower bound.

| from % | to % | states |
|---|---|---|
| -200 | 0 | 38 |
| 0 | 200 | 9 |
| 200 | 400 | 2 |
| 400 | 600 | 4 |
| 600 | 800 | 1 |
| 800 | 1000 | 4 |
| 1000 | 1200 | 1 |
| 1200 | 1400 | 1 |

## Shares of the sources

The raw measurements hold the current that each source of the deck delivers at the operating point of each state (gmin 1e-18 S, reltol 0.0001). A state's power is the sum of level times current over every source, and our library writes that sum with each level taken against the highest, which gives the same power because the currents sum to zero. The share of a supply pin is the part that its source delivers, and the share of the input sources is the part that they deliver into the gates of the cell. The shares of a cell below are of its power summed over its measured states. VPWR is the primary power pin. VGND, VNB and the input sources deliver no power in any measured state and have no column.

| cell | states measured | power pW | VPWR % | VPB % |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 2 of 2 | 2.913 | 7.3 | 92.7 |
| sky130_fd_sc_hd__nand3_1 | 8 of 8 | 8.7 | 6.9 | 93.1 |
| sky130_fd_sc_hd__mux2_1 | 8 of 8 | 53 | 2.7 | 97.3 |
| sky130_fd_sc_hd__a221oi_1 | 32 of 32 | 49.09 | 8.7 | 91.3 |
| sky130_fd_sc_hd__buf_8 | 2 of 2 | 32.02 | 7.3 | 92.7 |
| sky130_fd_sc_hd__nor2b_2 | 4 of 4 | 20.1 | 4.8 | 95.2 |
| sky130_fd_sc_hd__xnor2_1 | 4 of 4 | 14.55 | 6.5 | 93.5 |

Counting VPWR alone would leave out the other sources. In sky130_fd_sc_hd__a221oi_1 with A1&A2&B1&B2&C1, the state with the largest share outside VPWR, VPWR delivers 0.0005855 pW and all sources together 2.701 pW, where the kit holds 0.1882 pW.

## Failed states

Every leakage state of the raw measurements has converged.

## Every state

| cell | state | kit when | ours pW | kit pW | error % | VPB % |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | !A | `!A` | 0.2049 | 0.1958 | 4.63 | 0.0 |
| sky130_fd_sc_hd__inv_1 | A | `A` | 2.708 | 10.46 | -74.11 | 99.7 |
| sky130_fd_sc_hd__nand3_1 | !A&!B&!C | `!A&!B&!C` | 0.009963 | 0.02263 | -55.97 | 1.4 |
| sky130_fd_sc_hd__nand3_1 | !A&!B&C | `!A&!B&C` | 0.01771 | 0.03956 | -55.23 | 0.8 |
| sky130_fd_sc_hd__nand3_1 | !A&B&!C | `!A&B&!C` | 0.01832 | 0.03372 | -45.66 | 0.7 |
| sky130_fd_sc_hd__nand3_1 | !A&B&C | `!A&B&C` | 0.2049 | 0.3124 | -34.42 | 0.1 |
| sky130_fd_sc_hd__nand3_1 | A&!B&!C | `A&!B&!C` | 0.01803 | 0.03936 | -54.20 | 1.0 |
| sky130_fd_sc_hd__nand3_1 | A&!B&C | `A&!B&C` | 0.1572 | 0.3155 | -50.16 | 0.1 |
| sky130_fd_sc_hd__nand3_1 | A&B&!C | `A&B&!C` | 0.1526 | 0.2441 | -37.49 | 0.1 |
| sky130_fd_sc_hd__nand3_1 | A&B&C | `A&B&C` | 8.121 | 7.212 | 12.61 | 99.7 |
| sky130_fd_sc_hd__mux2_1 | !A0&!A1&!S | `!A0&!A1&!S` | 2.823 | 6.503 | -56.59 | 95.6 |
| sky130_fd_sc_hd__mux2_1 | !A0&!A1&S | `!A0&!A1&S` | 6.82 | 6.758 | 0.93 | 98.9 |
| sky130_fd_sc_hd__mux2_1 | !A0&A1&!S | `!A0&A1&!S` | 2.86 | 6.899 | -58.54 | 94.4 |
| sky130_fd_sc_hd__mux2_1 | !A0&A1&S | `!A0&A1&S` | 8.459 | 1.451 | 482.83 | 97.4 |
| sky130_fd_sc_hd__mux2_1 | A0&!A1&!S | `A0&!A1&!S` | 4.461 | 1.185 | 276.33 | 94.0 |
| sky130_fd_sc_hd__mux2_1 | A0&!A1&S | `A0&!A1&S` | 6.857 | 7.174 | -4.42 | 98.4 |
| sky130_fd_sc_hd__mux2_1 | A0&A1&!S | `A0&A1&!S` | 8.362 | 0.991 | 743.78 | 96.8 |
| sky130_fd_sc_hd__mux2_1 | A0&A1&S | `A0&A1&S` | 12.36 | 1.262 | 879.65 | 98.3 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&!B1&!B2&!C1 | `!A1&!A2&!B1&!B2&!C1` | 0.24 | 0.373 | -35.66 | 0.1 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&!B1&!B2&C1 | `!A1&!A2&!B1&!B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&!B1&B2&!C1 | `!A1&!A2&!B1&B2&!C1` | 0.4274 | 0.6432 | -33.55 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&!B1&B2&C1 | `!A1&!A2&!B1&B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&B1&!B2&!C1 | `!A1&!A2&B1&!B2&!C1` | 0.3795 | 0.6424 | -40.93 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&B1&!B2&C1 | `!A1&!A2&B1&!B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&B1&B2&!C1 | `!A1&!A2&B1&B2&!C1` | 0.2179 | 2.833 | -92.31 | 94.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&!A2&B1&B2&C1 | `!A1&!A2&B1&B2&C1` | 2.702 | 0.2996 | 801.84 | 100.0 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&!B1&!B2&!C1 | `!A1&A2&!B1&!B2&!C1` | 0.4272 | 0.6277 | -31.94 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&!B1&!B2&C1 | `!A1&A2&!B1&!B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&!B1&B2&!C1 | `!A1&A2&!B1&B2&!C1` | 0.6146 | 0.898 | -31.56 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&!B1&B2&C1 | `!A1&A2&!B1&B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&B1&!B2&!C1 | `!A1&A2&B1&!B2&!C1` | 0.5667 | 0.8971 | -36.83 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&B1&!B2&C1 | `!A1&A2&B1&!B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&B1&B2&!C1 | `!A1&A2&B1&B2&!C1` | 0.2179 | 2.833 | -92.31 | 94.7 |
| sky130_fd_sc_hd__a221oi_1 | !A1&A2&B1&B2&C1 | `!A1&A2&B1&B2&C1` | 2.702 | 0.2996 | 801.84 | 100.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&!B1&!B2&!C1 | `A1&!A2&!B1&!B2&!C1` | 0.3795 | 0.5802 | -34.59 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&!B1&!B2&C1 | `A1&!A2&!B1&!B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&!B1&B2&!C1 | `A1&!A2&!B1&B2&!C1` | 0.5669 | 0.8505 | -33.34 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&!B1&B2&C1 | `A1&!A2&!B1&B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&B1&!B2&!C1 | `A1&!A2&B1&!B2&!C1` | 0.519 | 0.8496 | -38.92 | 0.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&B1&!B2&C1 | `A1&!A2&B1&!B2&C1` | 2.708 | 2.996 | -9.61 | 99.7 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&B1&B2&!C1 | `A1&!A2&B1&B2&!C1` | 0.2179 | 2.833 | -92.31 | 94.8 |
| sky130_fd_sc_hd__a221oi_1 | A1&!A2&B1&B2&C1 | `A1&!A2&B1&B2&C1` | 2.702 | 0.2996 | 801.84 | 99.9 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&!B1&!B2&!C1 | `A1&A2&!B1&!B2&!C1` | 0.1874 | 4.135 | -95.47 | 94.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&!B1&!B2&C1 | `A1&A2&!B1&!B2&C1` | 2.702 | 0.4348 | 521.50 | 99.9 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&!B1&B2&!C1 | `A1&A2&!B1&B2&!C1` | 0.3169 | 4.096 | -92.26 | 96.5 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&!B1&B2&C1 | `A1&A2&!B1&B2&C1` | 2.702 | 0.4361 | 519.64 | 100.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&B1&!B2&!C1 | `A1&A2&B1&!B2&!C1` | 0.3169 | 4.006 | -92.09 | 96.5 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&B1&!B2&C1 | `A1&A2&B1&!B2&C1` | 2.702 | 0.4363 | 519.36 | 100.0 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&B1&B2&!C1 | `A1&A2&B1&B2&!C1` | 0.2105 | 0.4438 | -52.57 | 99.3 |
| sky130_fd_sc_hd__a221oi_1 | A1&A2&B1&B2&C1 | `A1&A2&B1&B2&C1` | 2.701 | 0.1882 | 1335.43 | 100.0 |
| sky130_fd_sc_hd__buf_8 | !A | `!A` | 22.27 | 7.193 | 209.57 | 97.0 |
| sky130_fd_sc_hd__buf_8 | A | `A` | 9.754 | 7.647 | 27.55 | 83.0 |
| sky130_fd_sc_hd__nor2b_2 | !A&!B_N | `!A&!B_N` | 5.469 | 3.908 | 39.96 | 98.7 |
| sky130_fd_sc_hd__nor2b_2 | !A&B_N | `!A&B_N` | 4.869 | 3.894 | 25.03 | 83.1 |
| sky130_fd_sc_hd__nor2b_2 | A&!B_N | `A&!B_N` | 5.456 | 0.4672 | 1067.78 | 99.0 |
| sky130_fd_sc_hd__nor2b_2 | A&B_N | `A&B_N` | 4.303 | 4.592 | -6.28 | 99.6 |
| sky130_fd_sc_hd__xnor2_1 | !A&!B | `!A&!B` | 0.3253 | 0.4804 | -32.29 | -0.0 |
| sky130_fd_sc_hd__xnor2_1 | !A&B | `!A&B` | 5.571 | 2.557 | 117.89 | 96.9 |
| sky130_fd_sc_hd__xnor2_1 | A&!B | `A&!B` | 3.036 | 2.237 | 35.72 | 92.8 |
| sky130_fd_sc_hd__xnor2_1 | A&B | `A&B` | 5.619 | 2.987 | 88.08 | 96.1 |

This comparison is a report and has no bound.
