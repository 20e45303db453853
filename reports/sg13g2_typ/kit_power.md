# Power tables against the kit

Made by `trawlib check kit configs/sg13g2_typ.toml --report reports/sg13g2_typ/kit_power.md --leakage-report reports/sg13g2_typ/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sg13g2_typ_1p20V_25C.lib` against the shipped tables in `/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`, cells sg13g2_inv_1, sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8. Each internal_power group of our library stands for the side-input states where its `when` holds, or without a `when` the states where its related pin switches the output (hidden power, where it does not). The late input charge groups of our inputs are left out of the comparison. Our pin capacitance is the median whole charge of the pin's grid arc points over VDD; the input group without `when` holds what a rising input takes beyond rise_capacitance times VDD squared in the states that leave the output still, and the groups with a `when` what sensitizing classes take beyond that. The kit's pin capacitance splits that charge otherwise. Each state is matched by logic to the kit group of the same pin and related pin whose `when` holds in it, or to the kit group of those pins without a `when`. The two are compared at the grid points of the kit table, with our value looked up in our table. A state that meets the same kit groups as another state of the group adds no points of its own, because both values are then the same.

A toggle that switches the output is charged with the output pin's group of the toggling pin and also with the input-pin group of that pin that holds in the state, found by the same rule (trawlib's own power sum, which follows OpenSTA 3.1.0, charges an input-pin group without `when` on every toggle of its pin). The energy compared for an output group is therefore its rise plus fall energy plus the rise plus fall energy of that input-pin group at the same slew, in each library. A kit group written as `X + A Y` is the output group X together with the input-pin group Y of pin A. Such an input-pin group is added at 147 of the points of output groups.

Our library's units are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ. The kit's are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ. The kit's indices and energies are converted to our units before lookup and comparison.

The sum error at a point is our rise plus fall energy less the kit's, over the magnitude of the kit's. Where the kit's sum is 0 the error is undefined, and such points are counted apart and left out of every median. A group without kit table has no kit group for its pins and is not compared. The medians of output groups and of input-pin groups (hidden power) are given apart as well.

| cell | groups | groups without kit table | points | kit sum 0 | output groups median % | input-pin groups median % | median of magnitude % |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 0 | 49 | 0 | 7.69 | - | 7.69 |
| sg13g2_nand3_1 | 6 | 3 | 147 | 0 | 6.99 | - | 6.99 |
| sg13g2_mux2_1 | 12 | 4 | 308 | 0 | 3.46 | 2.93 | 3.44 |
| sg13g2_a221oi_1 | 33 | 15 | 980 | 0 | 13.95 | - | 13.95 |
| sg13g2_nor2b_2 | 4 | 1 | 105 | 0 | 7.03 | 25.65 | 8.12 |
| sg13g2_xnor2_1 | 4 | 0 | 196 | 0 | 3.56 | - | 3.56 |
| sg13g2_buf_8 | 1 | 0 | 49 | 0 | 6.71 | - | 6.71 |
| all | 61 | 23 | 1834 | 0 | 7.50 | 4.64 | 7.47 |

The median magnitude of the sum error over all 1834 compared points is 7.47 %, 7.50 % over output groups and 4.64 % over input-pin groups. The largest is 109.17 % in sg13g2_a221oi_1 Y related C1 when A1&!A2&B1&!B2 at slew 0.174 ns, load 0.3 pF (ours 11.19 fJ, kit 5.348 fJ). Every kit point lies inside the grids that are looked up.

Over the points of input-pin groups the median magnitude of the kit's rise plus fall energy is 12.38 fJ, and that of the larger of its two edges 6.265 fJ.

![Sum error](kit_power_sum.png)

The errors of rise and fall apart are not comparable one by one, and they compare the tables of each group alone, without the input-pin group. trawlib charges each edge with the energy that the power supplies deliver during that edge, while the kit splits the energy of a toggle between its two edges by a rule of its own. The kit's rise and fall values have opposite signs at 0 of the 1834 points. The edges are drawn apart from the sums for that reason. No edge value of the kit is 0.

![Per-edge errors, not comparable one by one](kit_power_edges.png)

Each histogram spans the 1st to 99th percentile of its errors widened by half that span on each side, and errors beyond it are counted in its end bins.

Each row below is one group of our library with the median and the largest magnitude of its sum error.

| cell | pin | related pin | when | kit group | states | points | kit sum 0 | median % | worst % | worst point |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | Y | A | - | no when | 1 | 49 | 0 | 7.69 | 44.95 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_nand3_1 | Y | A | B&C | no when | 1 | 49 | 0 | 12.22 | 45.17 | slew 0.174 ns, load 0.3 pF |
| sg13g2_nand3_1 | Y | B | A&C | no when | 1 | 49 | 0 | 4.96 | 23.54 | slew 0.0186 ns, load 0.3 pF |
| sg13g2_nand3_1 | Y | C | A&B | no when | 1 | 49 | 0 | 4.99 | 11.18 | slew 0.0966 ns, load 0.3 pF |
| sg13g2_nand3_1 | A | - | !B&!C+!B&C+B&!C | none | 3 | 0 | 0 | - | - | - |
| sg13g2_nand3_1 | B | - | !A&!C+!A&C+A&!C | none | 3 | 0 | 0 | - | - | - |
| sg13g2_nand3_1 | C | - | !A&!B+!A&B+A&!B | none | 3 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | X | A0 | !A1&!S | no when | 1 | 49 | 0 | 3.79 | -6.65 | slew 0.0186 ns, load 0.0234 pF |
| sg13g2_mux2_1 | X | A0 | A1&!S | no when | 1 | 49 | 0 | 5.15 | -7.88 | slew 0.0186 ns, load 0.0234 pF |
| sg13g2_mux2_1 | X | A1 | !A0&S | no when | 1 | 49 | 0 | 3.39 | -4.94 | slew 0.3294 ns, load 0.001 pF |
| sg13g2_mux2_1 | X | A1 | A0&S | no when | 1 | 49 | 0 | 3.02 | -4.55 | slew 0.6408 ns, load 0.001 pF |
| sg13g2_mux2_1 | X | S | !A0&A1 | `(!A0 * A1)` + S no when | 1 | 49 | 0 | 5.81 | -9.51 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_mux2_1 | X | S | A0&!A1 | `(A0 * !A1)` + S no when | 1 | 49 | 0 | 2.45 | 7.54 | slew 0.0186 ns, load 0.3 pF |
| sg13g2_mux2_1 | A0 | - | !A1&S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | A0 | - | A1&S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | A1 | - | !A0&!S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | A1 | - | A0&!S | none | 1 | 0 | 0 | - | - | - |
| sg13g2_mux2_1 | S | - | !A0&!A1 | `(!A0 * !A1)` | 1 | 7 | 0 | 2.96 | -5.91 | slew 0.0186 ns |
| sg13g2_mux2_1 | S | - | A0&A1 | `(A0 * A1)` | 1 | 7 | 0 | 2.89 | -6.53 | slew 0.0186 ns |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | `(A2 * !B1 * !B2 * !C1)` | 1 | 49 | 0 | 4.64 | -10.76 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | `(A2 * !B1 * B2 * !C1)` | 1 | 49 | 0 | 3.71 | 7.19 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | `(A2 * B1 * !B2 * !C1)` | 1 | 49 | 0 | 4.71 | -9.96 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | `(A1 * !B1 * !B2 * !C1)` | 1 | 49 | 0 | 6.31 | -12.30 | slew 0.174 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | `(A1 * !B1 * B2 * !C1)` | 1 | 49 | 0 | 4.23 | -8.90 | slew 0.174 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | `(A1 * B1 * !B2 * !C1)` | 1 | 49 | 0 | 4.95 | -11.37 | slew 0.174 ns, load 0.001 pF |
| sg13g2_a221oi_1 | Y | B1 | !A1&!A2&B2&!C1 | `(!A1 * !A2 * B2 * !C1)` | 1 | 49 | 0 | 15.14 | 28.50 | slew 0.6408 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | B1 | !A1&A2&B2&!C1 | `(!A1 * A2 * B2 * !C1)` | 1 | 49 | 0 | 14.98 | 28.55 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | `(A1 * !A2 * B2 * !C1)` | 1 | 49 | 0 | 9.07 | 19.12 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | B2 | !A1&!A2&B1&!C1 | `(!A1 * !A2 * B1 * !C1)` | 1 | 49 | 0 | 9.99 | 25.02 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | B2 | !A1&A2&B1&!C1 | `(!A1 * A2 * B1 * !C1)` | 1 | 49 | 0 | 9.88 | 23.71 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | `(A1 * !A2 * B1 * !C1)` | 1 | 49 | 0 | 5.31 | 17.33 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2 | `(!A1 * !A2 * !B1 * !B2)` | 1 | 49 | 0 | 35.85 | 58.64 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | `(!A1 * !A2 * !B1 * B2)` (1 state), `(!A1 * A2 * !B1 * !B2)` (1 state) | 2 | 98 | 0 | 35.16 | 56.56 | slew 0.0966 ns, load 0.3 pF, kit group `(!A1 * !A2 * !B1 * B2)` |
| sg13g2_a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+A1&!A2&!B1&!B2 | `(!A1 * !A2 * B1 * !B2)` (1 state), `(A1 * !A2 * !B1 * !B2)` (1 state) | 2 | 98 | 0 | 20.97 | 42.46 | slew 0.0186 ns, load 0.3 pF, kit group `(!A1 * !A2 * B1 * !B2)` |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | no when | 1 | 49 | 0 | 35.41 | 57.73 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | C1 | !A1&A2&B1&!B2+A1&!A2&!B1&B2 | no when | 2 | 49 | 0 | 56.66 | 83.45 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | no when | 1 | 49 | 0 | 78.33 | 109.17 | slew 0.174 ns, load 0.3 pF |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1+A2&B1&B2&!C1+A2&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1+A1&B1&B2&!C1+A1&B1&B2&C1 | none | 5 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&!B2&C1+A1&A2&B2&!C1+A1&A2&B2&C1 | none | 4 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | none | 3 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&!B1&C1+A1&A2&B1&!C1+A1&A2&B1&C1 | none | 4 | 0 | 0 | - | - | - |
| sg13g2_a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | none | 7 | 0 | 0 | - | - | - |
| sg13g2_nor2b_2 | Y | A | B_N | no when | 1 | 49 | 0 | 3.41 | 24.76 | slew 0.3294 ns, load 0.6 pF |
| sg13g2_nor2b_2 | Y | B_N | !A | no when + B_N no when | 1 | 49 | 0 | 11.01 | -16.35 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_nor2b_2 | A | - | !B_N | none | 1 | 0 | 0 | - | - | - |
| sg13g2_nor2b_2 | B_N | - | A | `A` | 1 | 7 | 0 | 25.65 | -28.64 | slew 0.0966 ns |
| sg13g2_xnor2_1 | Y | A | !B | `!B` | 1 | 49 | 0 | 11.39 | -18.55 | slew 0.0186 ns, load 0.001 pF |
| sg13g2_xnor2_1 | Y | A | B | `B` | 1 | 49 | 0 | 2.45 | 7.95 | slew 0.174 ns, load 0.3 pF |
| sg13g2_xnor2_1 | Y | B | !A | `!A` | 1 | 49 | 0 | 4.88 | 14.79 | slew 0.0186 ns, load 0.3 pF |
| sg13g2_xnor2_1 | Y | B | A | `A` | 1 | 49 | 0 | 2.18 | 13.43 | slew 0.3294 ns, load 0.3 pF |
| sg13g2_buf_8 | X | A | - | no when | 1 | 49 | 0 | 6.71 | -11.78 | slew 0.0966 ns, load 0.312 pF |

The median error of delays and slews against the kit is the reference check of signoff and is not computed here. This comparison is a report and has no bound.
