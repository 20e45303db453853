# Power tables against the kit

Made by `trawlib check kit configs/sky130hd_tt.toml --report reports/sky130hd_tt/kit_power.md --leakage-report reports/sky130hd_tt/kit_leakage.md` at commit fff58f8.

Library `build/lib/trawlib_sky130hd_tt_1p80V_25C.lib` against the shipped tables in `/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, cells sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__a221oi_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__nor2b_2, sky130_fd_sc_hd__xnor2_1. Each internal_power group of our library stands for the side-input states where its `when` holds, or without a `when` the states where its related pin switches the output (hidden power, where it does not). The late input charge groups of our inputs are left out of the comparison. Our pin capacitance is the median whole charge of the pin's grid arc points over VDD; the input group without `when` holds what a rising input takes beyond rise_capacitance times VDD squared in the states that leave the output still, and the groups with a `when` what sensitizing classes take beyond that. The kit's pin capacitance splits that charge otherwise. Each state is matched by logic to the kit group of the same pin and related pin whose `when` holds in it, or to the kit group of those pins without a `when`. The two are compared at the grid points of the kit table, with our value looked up in our table. A state that meets the same kit groups as another state of the group adds no points of its own, because both values are then the same.

A toggle that switches the output is charged with the output pin's group of the toggling pin and also with the input-pin group of that pin that holds in the state, found by the same rule (trawlib's own power sum, which follows OpenSTA 3.1.0, charges an input-pin group without `when` on every toggle of its pin). The energy compared for an output group is therefore its rise plus fall energy plus the rise plus fall energy of that input-pin group at the same slew, in each library. A kit group written as `X + A Y` is the output group X together with the input-pin group Y of pin A. Such an input-pin group is added at 1225 of the points of output groups.

Our library's units are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ. The kit's are time 1 ns, capacitance 1 pF and voltage 1 V, so energy 1 pJ. The kit's indices and energies are converted to our units before lookup and comparison.

The sum error at a point is our rise plus fall energy less the kit's, over the magnitude of the kit's. Where the kit's sum is 0 the error is undefined, and such points are counted apart and left out of every median. A group without kit table has no kit group for its pins and is not compared. The medians of output groups and of input-pin groups (hidden power) are given apart as well.

| cell | groups | groups without kit table | points | kit sum 0 | output groups median % | input-pin groups median % | median of magnitude % |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 1 | 0 | 49 | 0 | 11.02 | - | 11.02 |
| sky130_fd_sc_hd__nand3_1 | 6 | 0 | 168 | 0 | 10.33 | 95.75 | 10.80 |
| sky130_fd_sc_hd__mux2_1 | 12 | 0 | 336 | 0 | 9.53 | 97.15 | 10.01 |
| sky130_fd_sc_hd__a221oi_1 | 35 | 0 | 833 | 0 | 7.80 | 99.98 | 9.42 |
| sky130_fd_sc_hd__buf_8 | 1 | 0 | 49 | 0 | 7.45 | - | 7.45 |
| sky130_fd_sc_hd__nor2b_2 | 4 | 0 | 112 | 0 | 4.12 | 53.19 | 4.70 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 0 | 196 | 0 | 22.42 | - | 22.42 |
| all | 63 | 0 | 1743 | 0 | 8.60 | 99.85 | 9.49 |

The median magnitude of the sum error over all 1743 compared points is 9.49 %, 8.60 % over output groups and 99.85 % over input-pin groups. The largest is -715.00 % in sky130_fd_sc_hd__a221oi_1 B2 hidden power when !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 at slew 0.023051 ns (ours -0.00738 fJ, kit 0.0012 fJ). Every kit point lies inside the grids that are looked up.

Over the points of input-pin groups the median magnitude of the kit's rise plus fall energy is 0.7189 fJ, and that of the larger of its two edges 4.465 fJ.

![Sum error](kit_power_sum.png)

The errors of rise and fall apart are not comparable one by one, and they compare the tables of each group alone, without the input-pin group. trawlib charges each edge with the energy that the power supplies deliver during that edge, while the kit splits the energy of a toggle between its two edges by a rule of its own. The kit's rise and fall values have opposite signs at 1096 of the 1743 points. The edges are drawn apart from the sums for that reason. No edge value of the kit is 0.

![Per-edge errors, not comparable one by one](kit_power_edges.png)

Each histogram spans the 1st to 99th percentile of its errors widened by half that span on each side, and errors beyond it are counted in its end bins.

Each row below is one group of our library with the median and the largest magnitude of its sum error.

| cell | pin | related pin | when | kit group | states | points | kit sum 0 | median % | worst % | worst point |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | Y | A | - | no when | 1 | 49 | 0 | 11.02 | 199.60 | slew 1.5 ns, load 0.18128 pF |
| sky130_fd_sc_hd__nand3_1 | Y | A | B&C | no when + A no when | 1 | 49 | 0 | 10.77 | 69.48 | slew 0.65074 ns, load 0.14649 pF |
| sky130_fd_sc_hd__nand3_1 | Y | B | A&C | no when + B no when | 1 | 49 | 0 | 10.70 | 56.03 | slew 0.28231 ns, load 0.14649 pF |
| sky130_fd_sc_hd__nand3_1 | Y | C | A&B | no when + C no when | 1 | 49 | 0 | 9.89 | 51.82 | slew 0.65074 ns, load 0.14649 pF |
| sky130_fd_sc_hd__nand3_1 | A | - | !B&!C+!B&C+B&!C | no when | 3 | 7 | 0 | 96.24 | -96.77 | slew 1.5 ns |
| sky130_fd_sc_hd__nand3_1 | B | - | !A&!C+!A&C+A&!C | no when | 3 | 7 | 0 | 94.27 | -96.56 | slew 1.5 ns |
| sky130_fd_sc_hd__nand3_1 | C | - | !A&!B+!A&B+A&!B | no when | 3 | 7 | 0 | 95.00 | -142.88 | slew 0.023051 ns |
| sky130_fd_sc_hd__mux2_1 | X | A0 | !A1&!S | no when + A0 no when | 1 | 49 | 0 | 9.58 | 28.83 | slew 0.28231 ns, load 0.17304 pF |
| sky130_fd_sc_hd__mux2_1 | X | A0 | A1&!S | no when + A0 no when | 1 | 49 | 0 | 11.14 | 30.69 | slew 0.28231 ns, load 0.17304 pF |
| sky130_fd_sc_hd__mux2_1 | X | A1 | !A0&S | no when + A1 no when | 1 | 49 | 0 | 11.02 | 24.78 | slew 0.01 ns, load 0.17304 pF |
| sky130_fd_sc_hd__mux2_1 | X | A1 | A0&S | no when + A1 no when | 1 | 49 | 0 | 12.29 | 26.45 | slew 0.01 ns, load 0.17304 pF |
| sky130_fd_sc_hd__mux2_1 | X | S | !A0&A1 | no when + S no when | 1 | 49 | 0 | 7.61 | 15.22 | slew 0.01 ns, load 0.0005 pF |
| sky130_fd_sc_hd__mux2_1 | X | S | A0&!A1 | no when + S no when | 1 | 49 | 0 | 6.43 | 13.58 | slew 1.5 ns, load 0.17304 pF |
| sky130_fd_sc_hd__mux2_1 | A0 | - | !A1&S | no when | 1 | 7 | 0 | 97.28 | -98.53 | slew 0.01 ns |
| sky130_fd_sc_hd__mux2_1 | A0 | - | A1&S | no when | 1 | 7 | 0 | 100.04 | -100.12 | slew 0.053133 ns |
| sky130_fd_sc_hd__mux2_1 | A1 | - | !A0&!S | no when | 1 | 7 | 0 | 96.98 | -97.80 | slew 0.01 ns |
| sky130_fd_sc_hd__mux2_1 | A1 | - | A0&!S | no when | 1 | 7 | 0 | 99.98 | -100.63 | slew 0.01 ns |
| sky130_fd_sc_hd__mux2_1 | S | - | !A0&!A1 | no when | 1 | 7 | 0 | 2.85 | -6.57 | slew 0.65074 ns |
| sky130_fd_sc_hd__mux2_1 | S | - | A0&A1 | no when | 1 | 7 | 0 | 2.56 | -6.32 | slew 0.65074 ns |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&!B1&!B2&!C1 | no when + A1 no when | 1 | 49 | 0 | 4.17 | -7.69 | slew 1.5 ns, load 0.0023949 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&!B1&B2&!C1 | no when + A1 no when | 1 | 49 | 0 | 12.57 | -15.85 | slew 1.5 ns, load 0.0023949 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | A1 | A2&B1&!B2&!C1 | no when + A1 no when | 1 | 49 | 0 | 1.64 | -4.98 | slew 1.5 ns, load 0.0023949 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&!B1&!B2&!C1 | no when + A2 no when | 1 | 49 | 0 | 3.36 | -4.95 | slew 1.5 ns, load 0.0023949 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&!B1&B2&!C1 | no when + A2 no when | 1 | 49 | 0 | 11.22 | -12.55 | slew 1.5 ns, load 0.0023949 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | A2 | A1&B1&!B2&!C1 | no when + A2 no when | 1 | 49 | 0 | 1.39 | 4.41 | slew 1.5 ns, load 0.054942 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | B1 | !A1&!A2&B2&!C1+!A1&A2&B2&!C1 | no when + B1 no when | 2 | 49 | 0 | 10.70 | -13.82 | slew 1.5 ns, load 0.0010943 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | B1 | A1&!A2&B2&!C1 | no when + B1 no when | 1 | 49 | 0 | 4.53 | 11.86 | slew 0.01 ns, load 0.054942 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | B2 | !A1&!A2&B1&!C1+!A1&A2&B1&!C1 | no when + B2 no when | 2 | 49 | 0 | 9.39 | -10.13 | slew 0.65074 ns, load 0.0010943 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | B2 | A1&!A2&B1&!C1 | no when + B2 no when | 1 | 49 | 0 | 3.96 | 9.99 | slew 0.65074 ns, load 0.054942 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&!A2&!B1&!B2+!A1&!A2&!B1&B2+!A1&A2&!B1&!B2 | no when + C1 no when | 3 | 49 | 0 | 25.82 | -31.58 | slew 1.5 ns, load 0.0052413 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&!A2&B1&!B2+!A1&A2&B1&!B2+A1&!A2&!B1&!B2+A1&!A2&!B1&B2 | no when + C1 no when | 4 | 49 | 0 | 8.76 | -18.16 | slew 1.5 ns, load 0.0052413 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | !A1&A2&!B1&B2 | no when + C1 no when | 1 | 49 | 0 | 25.55 | -32.14 | slew 1.5 ns, load 0.0052413 pF |
| sky130_fd_sc_hd__a221oi_1 | Y | C1 | A1&!A2&B1&!B2 | no when + C1 no when | 1 | 49 | 0 | 8.19 | 15.28 | slew 0.01 ns, load 0.054942 pF |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | !A2&!B1&!B2&!C1+!A2&!B1&B2&!C1+!A2&B1&!B2&!C1 | no when | 3 | 7 | 0 | 96.86 | -98.02 | slew 0.01 ns |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | !A2&!B1&!B2&C1+!A2&!B1&B2&C1+!A2&B1&!B2&C1+!A2&B1&B2&!C1+!A2&B1&B2&C1 | no when | 5 | 7 | 0 | 99.99 | -100.50 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | A2&!B1&!B2&C1+A2&!B1&B2&C1+A2&B1&!B2&C1 | no when | 3 | 7 | 0 | 100.02 | -100.34 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | A1 | - | A2&B1&B2&!C1+A2&B1&B2&C1 | no when | 2 | 7 | 0 | 100.03 | -100.28 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | !A1&!B1&!B2&!C1+!A1&!B1&B2&!C1+!A1&B1&!B2&!C1 | no when | 3 | 7 | 0 | 101.19 | 159.27 | slew 0.01 ns |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | !A1&!B1&!B2&C1+!A1&!B1&B2&C1+!A1&B1&!B2&C1+!A1&B1&B2&!C1+!A1&B1&B2&C1 | no when | 5 | 7 | 0 | 100.34 | -106.22 | slew 0.053133 ns |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | A1&!B1&!B2&C1+A1&!B1&B2&C1+A1&B1&!B2&C1 | no when | 3 | 7 | 0 | 100.85 | 123.62 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | A2 | - | A1&B1&B2&!C1+A1&B1&B2&C1 | no when | 2 | 7 | 0 | 94.68 | -98.97 | slew 0.65074 ns |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&!B2&!C1+!A1&A2&!B2&!C1+A1&!A2&!B2&!C1 | no when | 3 | 7 | 0 | 96.73 | -97.66 | slew 0.01 ns |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&!B2&C1+!A1&A2&!B2&C1+A1&!A2&!B2&C1 | no when | 3 | 7 | 0 | 100.01 | -100.67 | slew 0.01 ns |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | !A1&!A2&B2&C1+!A1&A2&B2&C1+A1&!A2&B2&C1 | no when | 3 | 7 | 0 | 100.11 | -100.31 | slew 0.12247 ns |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&!B2&!C1+A1&A2&B2&!C1 | no when | 2 | 7 | 0 | 99.95 | -100.49 | slew 0.01 ns |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&!B2&C1 | no when | 1 | 7 | 0 | 99.93 | -100.23 | slew 0.053133 ns |
| sky130_fd_sc_hd__a221oi_1 | B1 | - | A1&A2&B2&C1 | no when | 1 | 7 | 0 | 99.64 | -100.16 | slew 0.053133 ns |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&!B1&!C1+!A1&A2&!B1&!C1+A1&!A2&!B1&!C1 | no when | 3 | 7 | 0 | 118.55 | 178.24 | slew 0.01 ns |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&!B1&C1+!A1&A2&!B1&C1+A1&!A2&!B1&C1 | no when | 3 | 7 | 0 | 109.81 | -715.00 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | !A1&!A2&B1&C1+!A1&A2&B1&C1+A1&!A2&B1&C1 | no when | 3 | 7 | 0 | 93.33 | -295.00 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&!B1&!C1+A1&A2&B1&!C1 | no when | 2 | 7 | 0 | 116.30 | -444.17 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&!B1&C1 | no when | 1 | 7 | 0 | 102.22 | -353.33 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | B2 | - | A1&A2&B1&C1 | no when | 1 | 7 | 0 | 134.64 | -475.00 | slew 0.023051 ns |
| sky130_fd_sc_hd__a221oi_1 | C1 | - | !A1&!A2&B1&B2+!A1&A2&B1&B2+A1&!A2&B1&B2+A1&A2&!B1&!B2+A1&A2&!B1&B2+A1&A2&B1&!B2+A1&A2&B1&B2 | no when | 7 | 7 | 0 | 100.01 | -100.74 | slew 0.023051 ns |
| sky130_fd_sc_hd__buf_8 | X | A | - | no when | 1 | 49 | 0 | 7.45 | 449.22 | slew 0.22361 ns, load 5 pF |
| sky130_fd_sc_hd__nor2b_2 | Y | A | B_N | no when + A no when | 1 | 49 | 0 | 2.24 | 18.82 | slew 0.65074 ns, load 0.14283 pF |
| sky130_fd_sc_hd__nor2b_2 | Y | B_N | !A | no when + B_N no when | 1 | 49 | 0 | 6.23 | 12.37 | slew 0.28231 ns, load 0.14283 pF |
| sky130_fd_sc_hd__nor2b_2 | A | - | !B_N | no when | 1 | 7 | 0 | 99.89 | -101.52 | slew 0.053133 ns |
| sky130_fd_sc_hd__nor2b_2 | B_N | - | A | no when | 1 | 7 | 0 | 5.08 | -11.91 | slew 1.5 ns |
| sky130_fd_sc_hd__xnor2_1 | Y | A | !B | no when | 1 | 49 | 0 | 41.36 | -45.63 | slew 1.5 ns, load 0.06959 pF |
| sky130_fd_sc_hd__xnor2_1 | Y | A | B | no when | 1 | 49 | 0 | 2.31 | 6.95 | slew 0.12247 ns, load 0.06959 pF |
| sky130_fd_sc_hd__xnor2_1 | Y | B | !A | no when | 1 | 49 | 0 | 53.92 | -56.18 | slew 1.5 ns, load 0.06959 pF |
| sky130_fd_sc_hd__xnor2_1 | Y | B | A | no when | 1 | 49 | 0 | 0.80 | 4.57 | slew 0.65074 ns, load 0.06959 pF |

The median error of delays and slews against the kit is the reference check of signoff and is not computed here. This comparison is a report and has no bound.
