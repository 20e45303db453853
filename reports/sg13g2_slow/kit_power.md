# Power tables against the kit

Made by `trawlib check kit configs/sg13g2_slow.toml --report reports/sg13g2_slow/kit_power.md --leakage-report reports/sg13g2_slow/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_slow_1p08V_125C.lib` against the shipped tables in `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib`, cells sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8, sg13g2_inv_1. Each internal_power group of our library stands for the side-input states where its `when` holds, or without a `when` the states where its related pin switches the output (hidden power, where it does not). The late input charge groups of our inputs are left out of the comparison. Our pin capacitance is the median whole charge of the pin's grid arc points over VDD; the input group without `when` holds what a rising input takes beyond rise_capacitance times VDD squared in the states that leave the output still, and the groups with a `when` what sensitizing classes take beyond that. The kit's pin capacitance splits that charge otherwise. Each state is matched by logic to the kit group of the same pin and related pin whose `when` holds in it, or to the kit group of those pins without a `when`. The two are compared at the grid points of the kit table, with our value looked up in our table. A state that meets the same kit groups as another state of the group adds no points of its own, because both values are then the same.

A toggle that switches the output is charged with the output pin's group of the toggling pin and also with the input-pin group of that pin that holds in the state, found by the same rule (trawlib's own power sum, which follows OpenSTA 3.1.0, charges an input-pin group without `when` on every toggle of its pin). The energy compared for an output group is therefore its rise plus fall energy plus the rise plus fall energy of that input-pin group at the same slew, in each library. A kit group written as `X + A Y` is the output group X together with the input-pin group Y of pin A. Such an input-pin group is added at 147 of the points of output groups.

Our library's units are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ. The kit's are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ. The kit's indices and energies are converted to our units before lookup and comparison.

The sum error at a point is our rise plus fall energy less the kit's, over the magnitude of the kit's. Where the kit's sum is 0 the error is undefined, and such points are counted apart and left out of every median. A group without kit table has no kit group for its pins and is not compared. The medians of output groups and of input-pin groups (hidden power) are given apart as well.

| cell | groups | groups without kit table | points | kit sum 0 | output groups median % | input-pin groups median % | median of magnitude % |
|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | 6 | 3 | 147 | 0 | 6.55 | - | 6.55 |
| sg13g2_mux2_1 | 12 | 4 | 308 | 0 | 3.80 | 3.43 | 3.77 |
| sg13g2_a221oi_1 | 26 | 13 | 980 | 0 | 15.27 | - | 15.27 |
| sg13g2_nor2b_2 | 4 | 1 | 105 | 0 | 8.47 | 19.97 | 8.83 |
| sg13g2_xnor2_1 | 4 | 0 | 196 | 0 | 4.16 | - | 4.16 |
| sg13g2_buf_8 | 1 | 0 | 49 | 0 | 7.26 | - | 7.26 |
| sg13g2_inv_1 | 1 | 0 | 49 | 0 | 6.65 | - | 6.65 |
| all | 54 | 21 | 1834 | 0 | 7.92 | 5.01 | 7.86 |

The median magnitude of the sum error over all 1834 compared points is 7.86 %, 7.92 % over output groups and 5.01 % over input-pin groups. The largest is 106.94 % in sg13g2_a221oi_1 Y related C1 when A1&!A2&B1&!B2 at slew 0.3294 ns, load 0.3 pF (ours 9.168 fJ, kit 4.43 fJ). Every kit point lies inside the grids that are looked up.

Over the points of input-pin groups the median magnitude of the kit's rise plus fall energy is 7.067 fJ, and that of the larger of its two edges 3.61 fJ.

![Sum error](kit_power_sum.png)

The errors of rise and fall apart are not comparable one by one, and they compare the tables of each group alone, without the input-pin group. trawlib charges each edge with the energy that the power supplies deliver during that edge, while the kit splits the energy of a toggle between its two edges by a rule of its own. The kit's rise and fall values have opposite signs at 0 of the 1834 points. The edges are drawn apart from the sums for that reason. No edge value of the kit is 0.

![Per-edge errors, not comparable one by one](kit_power_edges.png)

Each histogram spans the 1st to 99th percentile of its errors widened by half that span on each side, and errors beyond it are counted in its end bins.

Each row below is one group of our library with the median and the largest magnitude of its sum error.

| cell | pin | related pin | when | kit group | states | points | kit sum 0 | median % | worst % | worst point |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1 | Y | A | B&C | no when | 1 | 49 | 0 | 13.34 | 42.73 | slew 1.263 ns, load 0.3 pF |
| sg13g2_nand3_1 | Y | B | A&C | no when | 1 | 49 | 0 | 4.46 | 25.28 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_nand3_1 | Y | C | A&B | no when | 1 | 49 | 0 | 4.23 | 12.90 | slew 0.0966 ns, load 0.3 pF |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | none | 3 | 0 | 0 | - | - | - |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | none | 3 | 0 | 0 | - | - | - |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | none | 3 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | X | A0 | !A1&!S | no when | 1 | 49 | 0 | 3.32 | 10.05 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_mux2_1 | X | A0 | A1&!S | no when | 1 | 49 | 0 | 1.54 | 7.90 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_mux2_1 | X | A1 | !A0&S | no when | 1 | 49 | 0 | 4.09 | 10.85 | slew 0.174 ns, load 0.3 pF |
| sg13g2_mux2_1 | X | A1 | A0&S | no when | 1 | 49 | 0 | 4.51 | 11.40 | slew 0.174 ns, load 0.3 pF |
| sg13g2_mux2_1 | X | S | !A0&A1 | `(!A0 * A1)` + S no when | 1 | 49 | 0 | 5.17 | -8.11 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_mux2_1 | X | S | A0&!A1 | `(A0 * !A1)` + S no when | 1 | 49 | 0 | 3.39 | 8.31 | slew 0.0186 ns, load 0.3 pF |
| sg13g2_mux2_1 | A0 | - | !A1&S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | A0 | - | A1&S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | A1 | - | !A0&!S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | A1 | - | A0&!S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | S | - | !A0&!A1 | `(!A0 * !A1)` | 1 | 7 | 0 | 2.54 | -5.46 | slew 0.0186 ns |
| sg13g2_mux2_1 | S | - | A0&A1 | `(A0 * A1)` | 1 | 7 | 0 | 4.35 | 5.73 | slew 0.6408 ns |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | `(A2 * !B1 * !B2 * !C1)` | 1 | 49 | 0 | 3.68 | -9.70 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | `(A2 * !B1 * B2 * !C1)` | 1 | 49 | 0 | 3.12 | 11.28 | slew 0.0966 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | `(A2 * B1 * !B2 * !C1)` | 1 | 49 | 0 | 3.54 | -9.62 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | `(A1 * !B1 * !B2 * !C1)` | 1 | 49 | 0 | 3.63 | -11.01 | slew 0.174 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | `(A1 * !B1 * B2 * !C1)` | 1 | 49 | 0 | 3.58 | 8.45 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | `(A1 * B1 * !B2 * !C1)` | 1 | 49 | 0 | 4.93 | -10.91 | slew 0.174 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1+!A1&A2&B2&!C1 | `(!A1 * !A2 * B2 * !C1)` (1 state), `(!A1 * A2 * B2 * !C1)` (1 state) | 2 | 98 | 0 | 15.83 | 30.28 | slew 0.174 ns, load 0.3 pF, kit group `(!A1 * !A2 * B2 * !C1)` |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | `(A1 * !A2 * B2 * !C1)` | 1 | 49 | 0 | 9.50 | 20.88 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1+!A1&A2&B1&!C1 | `(!A1 * !A2 * B1 * !C1)` (1 state), `(!A1 * A2 * B1 * !C1)` (1 state) | 2 | 98 | 0 | 10.85 | 26.50 | slew 0.174 ns, load 0.3 pF, kit group `(!A1 * !A2 * B1 * !C1)` |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | `(A1 * !A2 * B1 * !C1)` | 1 | 49 | 0 | 5.95 | 20.16 | slew 0.0186 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&A2&!B1&!B2+!A1&A2&!B1&B2 | `(!A1 * !A2 * !B1 * !B2)` (1 state), `(!A1 * !A2 * !B1 * B2)` (1 state), `(!A1 * A2 * !B1 * !B2)` (1 state), no when (1 state) | 4 | 196 | 0 | 36.58 | 57.26 | slew 0.3294 ns, load 0.3 pF, kit group `(!A1 * !A2 * !B1 * !B2)` |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2 | `(!A1 * !A2 * B1 * !B2)` (1 state), no when (2 states), `(A1 * !A2 * !B1 * !B2)` (1 state) | 4 | 147 | 0 | 28.50 | 80.91 | slew 0.3294 ns, load 0.3 pF, kit group no when |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | no when | 1 | 49 | 0 | 78.90 | 106.94 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&!A2&B2&C1+!A1&A2&!B2&C1+!A1&A2&B2&C1+A1&!A2&!B2&C1+A1&!A2&B2&C1 | none | 6 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | none | 4 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&!A2&B1&C1+!A1&A2&!B1&C1+!A1&A2&B1&C1+A1&!A2&!B1&C1+A1&!A2&B1&C1 | none | 6 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | none | 4 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | none | 7 | 0 | 0 | - | - | - |
| sg13g2_nor2b_2 | Y | A | B_N | no when | 1 | 49 | 0 | 2.84 | 29.12 | slew 0.3294 ns, load 0.6 pF |
| sg13g2_nor2b_2 | Y | B_N | !A | no when + B_N no when | 1 | 49 | 0 | 10.73 | -15.14 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_nor2b_2 | A | - | !B_N | none | 1 | 0 | 0 | - | - | - |
| sg13g2_nor2b_2 | B_N | - | A | `A` | 1 | 7 | 0 | 19.97 | -21.64 | slew 0.0186 ns |
| sg13g2_xnor2_1 | Y | A | !B | `!B` | 1 | 49 | 0 | 10.07 | -18.37 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_xnor2_1 | Y | A | B | `B` | 1 | 49 | 0 | 1.58 | 7.61 | slew 2.5074 ns, load 0.3 pF |
| sg13g2_xnor2_1 | Y | B | !A | `!A` | 1 | 49 | 0 | 6.01 | -9.87 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_xnor2_1 | Y | B | A | `A` | 1 | 49 | 0 | 2.51 | 13.45 | slew 0.0966 ns, load 0.3 pF |
| sg13g2_buf_8 | X | A | - | no when | 1 | 49 | 0 | 7.26 | 13.00 | slew 2.5074 ns, load 2.4 pF |
| sg13g2_inv_1 | Y | A | - | no when | 1 | 49 | 0 | 6.65 | 49.02 | slew 2.5074 ns, load 0.3 pF |

The median error of delays and slews against the kit is the reference check of signoff and is not computed here. This comparison is a report and has no bound.
