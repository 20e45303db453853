# trawlib

trawlib is a Python library and command-line tool for Liberty files and for characterising the power of standard cells. It reads and writes Liberty with an exact round trip, and it characterises the delay, transition, internal power, hidden power and state leakage of standard cells with ngspice. Every number in a written library comes from trawlib's own ngspice runs on the kit's layouts extracted with capacitances.

There are four libraries, each with its config in `configs/` and its committed copy in `lib/`:

| Library | Kit and corner | Cells |
|---|---|---|
| `trawlib_sg13g2_typ_1p20V_25C` | ihp-sg13g2, process tt, 1.20 V, 25 C | sg13g2_inv_1, sg13g2_nand3_1, sg13g2_mux2_1, sg13g2_a221oi_1, sg13g2_nor2b_2, sg13g2_xnor2_1, sg13g2_buf_8 |
| `trawlib_sg13g2_slow_1p08V_125C` | ihp-sg13g2, process ss, 1.08 V, 125 C | the same seven sg13g2 cells |
| `trawlib_sg13g2_fast_1p32V_m40C` | ihp-sg13g2, process ff, 1.32 V, -40 C | the same seven sg13g2 cells |
| `trawlib_sky130hd_tt_1p80V_25C` | sky130A sky130_fd_sc_hd, process tt, 1.80 V, 25 C | the twins sky130_fd_sc_hd__inv_1, __nand3_1, __mux2_1, __a221oi_1, __nor2b_2, __xnor2_1, __buf_8 |

Beside each lies the library of its CI sample, built from the same raw measurements: `lib/trawlib_sg13g2_typ_sample_1p20V_25C.lib` (nor2b_2, xnor2_1 and buf_8), `lib/trawlib_sg13g2_slow_sample_1p08V_125C.lib` and `lib/trawlib_sg13g2_fast_sample_1p32V_m40C.lib` (inv_1) and `lib/trawlib_sky130hd_tt_sample_1p80V_25C.lib` (nor2b_2 and xnor2_1). The three sg13g2 libraries are one corner set, which `trawlib check corners` and OpenSTA read together. Whatever is not built yet stands on `signoff/pending`.

## Use

| Command | Does |
|---|---|
| `make lib` | set-up, extraction, characterisation of the seven cells of each library, and each library and its sample library in `build/lib/` with their copies in `lib/` (`make lib-NAME` for one of them, NAME being sg13g2_typ, sg13g2_slow, sg13g2_fast or sky130hd_tt) |
| `make test` | set-up, then each sample characterised afresh, each seven-cell library assembled from it and the committed library, the unit tests, the project's own checks (the power comparison with OpenSTA, the paths with fanout at each sg13g2 corner and the check across corners among them) and `signoff run` on each library |

Both create `.venv` with Python 3.11 and install trawlib into it. The seven sg13g2 cells took 10.7 minutes at `-j 8` and 44.1 minutes at `-j 2` in the benchmark of `reports/bench.md`, which is more than CI can spend, so `make test` characterises each sample afresh and takes the other cells from the committed library by `trawlib subset` and `trawlib merge`. `JOBS=N` sets how many ngspice runs go at once over all cells (default: the number of cores). The committed reports (unseen points, convergence, kit comparison, and for sg13g2 the paths with fanout) are remade in `reports/NAME/` for each library by `make reports` after `make lib`, and the chain study and ranking of all 120 chains by `make study`; `make test` runs the study and the shift experiment on its first 30 chains and the timed-path gate on 20. `make bench` times the parser against OpenSTA into `reports/bench_parse.md`, and the characterisation and unseen-point check of the seven sg13g2 cells at `-j 8` and `-j 2`, of the twins at `-j 8` and of the slow and fast sg13g2 corners at `-j 8` into `reports/bench.md`, which keeps a section a config.

The `trawlib` command inside `.venv` does the steps one by one:

| Command | Does |
|---|---|
| `trawlib characterize CONFIG [-j N]` | simulate every cell of the config, refine the grids, find the leakage of every input state, write raw measurements and the library |
| `trawlib build CONFIG` | rebuild the library from the raw measurements in seconds, without ngspice |
| `trawlib convergence CONFIG --report FILE` | the integration-setting study at the corners of each cell's grid |
| `trawlib check unseen CONFIG` | every power table against direct ngspice runs at unseen points |
| `trawlib check second CONFIG` | one point of each kind of figure against an independent `ngspice` deck |
| `trawlib check leakage CONFIG` | the leakage of every input state against an independent `ngspice` operating-point deck, 2 % |
| `trawlib check complete CONFIG` | every arc, state and table that the cell functions call for is written or pending |
| `trawlib check kit CONFIG` | rise plus fall energy of each power group against the kit's tables of the corner, in the units of both headers, each output group with the input-pin group of its toggling pin, with histograms, and with `--leakage-report` every leakage state and the share of each source |
| `trawlib check corners SLOW TYPICAL FAST` | the libraries of three configs of one kit, slowest first: every delay entry on the index points that the three share ordered slow above typical above fast, and slews, energies and leakage reported in the same form |
| `trawlib check sta-corners CONFIG ... --netlist V --vcd VCD` | OpenSTA reads the configs' libraries with `define_corners` (`sta/corners.tcl`) and reports the design's worst path and power at each corner, with no warning |
| `trawlib vcd LIBERTY NETLIST VECTORS -o OUT` | zero-delay simulation of a gate-level netlist over a vector file, written as a VCD that OpenSTA reads |
| `trawlib power LIBERTY NETLIST VCD` | internal, switching and leakage power of each instance with the average-power model of OpenSTA 3.1.0 |
| `trawlib check power LIBERTY NETLIST VCD` | the own power sum against OpenSTA's `report_power`, 1 % for each instance and the total |
| `trawlib study chains CONFIG` | draw the chain list and vectors of the study into `study/CONFIG/` (committed) |
| `trawlib study simulate CONFIG [--ci] [-j N]` | ngspice energy of each chain over its vectors |
| `trawlib study report CONFIG [--ci]` | event sum and OpenSTA's energy of each chain against ngspice, with a scatter plot |
| `trawlib study rank CONFIG [--ci]` | linear SVM ranking of the cell kinds by chain energy, the shift experiment and the random study |
| `trawlib check paths CONFIG` | OpenSTA's path delay through sensitised chains against ngspice, 10 % on both edges |
| `trawlib check paths CONFIG --fanout` | the same for a path with fanout through every input of every cell, at each load and input transition of the config's `[fanout_paths]`, and for the chains of `study/fanout_chains.toml`, whose every net drives several pins; 20 % on a path with a net that also drives input pins off the path, with the kit's own library timed beside |
| `trawlib read FILE` | parse a Liberty file and print a summary |
| `trawlib roundtrip FILE` | parse, write and parse again, and print the first difference |
| `trawlib subset FILE --cell NAME ... -o OUT` | the header and the named cells |
| `trawlib merge A B ... -o OUT` | one header and all cells; the headers must agree in all that a cell inherits |
| `trawlib scale FILE --cell NAME --group GROUP --factor F -o OUT` | multiply the tables of the named groups of a cell |
| `trawlib set FILE PATH VALUE ... -o OUT` | set attributes, such as `cell(sg13g2_inv_1)/pin(A)/capacitance` or `voltage_map(VSS)` |
| `trawlib remove FILE PATH ... [--all] -o OUT` | remove attributes or groups, such as `cell(sg13g2_inv_1)` or `voltage_map(VSS)` |

The Liberty commands are described in `doc/liberty.rst`, the power sum and its activities in `doc/power.rst`, and the chain study and timed paths in `doc/study.rst`.

## Tools the project needs

| Tool | Used for |
|---|---|
| ngspice 45 with `libngspice.so` | every simulation; `ngspice` itself for the second simulations and the leakage check |
| the ihp-sg13g2 kit in `$PDK_ROOT` | models of the corners tt, ss and ff, OSDI modules and `.spiceinit`, layouts, LEF, the Liberty header of each corner and cell functions |
| the sky130A kit in `$PDK_ROOT` (sky130_fd_pr models in `libs.tech/combined`, `libs.tech/ngspice/spinit`, sky130_fd_sc_hd) | the same for the twins |
| `signoff` | extraction (`signoff extract`) and the sign-off (`signoff run signoff/NAME.toml` for each of the four libraries) |
| the OpenROAD flow's platform libraries in `$FLOW_HOME`, and sky130_fd_io and the sky130 SRAM macros in `$PDK_ROOT` | the round trip of Liberty files from outside the project (`make outside`, and its fixed list in the tests) |
| OpenSTA and Yosys | the consumers of the library, run by `signoff` and by the tests of every written and derived library; OpenSTA's `report_power` is the reference of the power sum |
| Python 3.11 with numpy, tqdm, matplotlib and scikit-learn; pytest for the tests | trawlib itself |

`signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the one list of unmet figures, which CI prints.

## Why libngspice

ngspice is driven through its shared library by trawlib's own ctypes binding (`src/trawlib/spice/ngspice.py`), not through the `ngspice` program. A worker loads the library once per cell, sources one deck with the kit's device models (PSP through OSDI modules on sg13g2, BSIM4 on sky130) and the extracted netlist, and then runs each point by `alter` of the sources and the load followed by `tran`, in children forked after that load. The models and OSDI modules are therefore loaded once per cell instead of once per point, and the waveforms are read from memory instead of from files. Every `source` of a deck is counted as a model load, by the worker and by each child, and the raw file of a cell gives the largest count (`model_loads`). Each worker runs ngspice with one thread (`set num_threads=1` in its run folder's `.spiceinit`), because ngspice 45 starts two OpenMP threads by default. That `.spiceinit` is the kit's own file followed by this line. The sky130A kit ships no `.spiceinit`, so its `libs.tech/ngspice/spinit` takes that place, which sets `ngbehavior=hsa`, the compatibility mode that its models need, and `ng_nomodcheck`. A sky130 model load costs 8 to 10 s of CPU (three runs of `ngspice -b` on a deck that loads the models and solves one operating point of sky130_fd_sc_hd__inv_1), and every deck that the `ngspice` program runs on sky130 pays it again. The `ngspice` program runs only the independent decks of the second simulations, the leakage check and the timed paths.

## Layout

| Path | Contents |
|---|---|
| `src/trawlib/liberty/` | Liberty parser, tree, writer, table lookup, the edits (subset, merge, scale, set) and their commands |
| `src/trawlib/spice/` | the one simulation core: libngspice binding, the session that loads a deck once and runs operating points and transients in it, deck templates and source text, the runner of the `ngspice` program, the pool of forked children and slots, waveform measurement |
| `src/trawlib/characterize/` | config and kit description (supplies, models, header, grids, netlist ports, raw files), states, point plans, workers, refinement, model and library builder and writer, convergence study |
| `src/trawlib/power/` | netlist reader, zero-delay simulation, VCD writer and reader, the own power sum |
| `src/trawlib/checks/` | the unseen-point energy check, the one-point second simulations, the leakage check, the completeness check, the kit comparison, the power comparison with OpenSTA, the check across corners and OpenSTA at every corner, the OpenSTA and Yosys readers |
| `src/trawlib/study/` | chains, vectors, chain simulation, event sum, OpenSTA's chain energy, timed paths, the study report and ranking |
| `src/trawlib/cli.py` | the `trawlib` command: argument parsing and dispatch |
| `study/` | the committed chain list and vectors of each config |
| `sta/` | Tcl scripts for OpenSTA |
| `bench/` | benchmarks, run by `make bench` and not by CI |
| `configs/` | one TOML file per library; a sample config takes its base's settings and names its own cells |
| `signoff/` | the signoff configurations, the locked limits and the pending list |
| `lib/`, `reports/` | the committed library and short reports |
| `doc/` | the reference manual |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted-fault patches |

Imports go one way: `liberty/` and `spice/` know nothing of the rest, `characterize/` builds on them, then `power/`, `checks/` and `study/` in that order, and `cli.py` sits on top (`tests/test_imports.py`). Only the config and its kit description name a supply pin or a kit.

The method is described in `doc/characterisation.rst`, and the project's design-review table is `doc/design_review.rst`.
