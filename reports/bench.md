# Characterisation benchmark

Each section holds the last run of `bench/characterize.py` on one config. A run replaces the section of its own config and leaves the others as they stand.

## sg13g2_typ

Made by `python bench/characterize.py --jobs 8 2 --saved --report reports/bench.md` at commit 6863e8c.

Machine: 8 processors, x86_64. Each run characterises the seven cells afresh, and where the table gives its figures, then runs the unseen-point check on the library it wrote. CPU is that of the whole process tree; efficiency is CPU over wall time times the jobs.

| Run | Commit | Processors | Wall | CPU | Efficiency | Transients | CPU a transient (whole tree) | Model loads a cell |
|---|---|---|---|---|---|---|---|---|
| characterize -j 8 | 2377d69 | 8 | 644 s | 5077 s | 0.99 | 12417 | 409 ms | 1 |
| check unseen -j 8 | 2377d69 | 8 | 70 s | 539 s | 0.96 | 122 table rows, pass | | 1 |
| characterize -j 2 | 21cf3c2-dirty | 2 | 2647 s | 5249 s | 0.99 | 12417 | 423 ms | 1 |
| check unseen -j 2 | not run | | | | | | | |

Per cell, run with -j 8:

| Cell | Points | Transients | ngspice CPU | CPU a transient | Doubled | Failed | Children |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 377 | 377 | 33 s | 86 ms | 0 | 0 | 117 |
| sg13g2_nand3_1 | 1248 | 1263 | 292 s | 231 ms | 13 | 0 | 123 |
| sg13g2_buf_8 | 288 | 288 | 238 s | 827 ms | 0 | 0 | 101 |
| sg13g2_mux2_1 | 1202 | 1209 | 638 s | 528 ms | 6 | 0 | 96 |
| sg13g2_xnor2_1 | 1172 | 1172 | 446 s | 381 ms | 0 | 0 | 123 |
| sg13g2_nor2b_2 | 611 | 615 | 229 s | 372 ms | 4 | 0 | 116 |
| sg13g2_a221oi_1 | 7134 | 7493 | 2865 s | 382 ms | 341 | 0 | 300 |

The unseen-point check was not run on the seven cells here. It plans these transients, each with a window four times the longest segment of the characterised points around it:

| Cell | Unseen transients | Simulated time |
|---|---|---|
| sg13g2_inv_1 | 5 | 0.3 us |
| sg13g2_nand3_1 | 60 | 3.5 us |
| sg13g2_buf_8 | 5 | 0.5 us |
| sg13g2_mux2_1 | 60 | 4.8 us |
| sg13g2_xnor2_1 | 20 | 1.7 us |
| sg13g2_nor2b_2 | 20 | 1.2 us |
| sg13g2_a221oi_1 | 400 | 30.5 us |

Goals: the seven cells in under 10 minutes wall at -j 8 (not met); one model load a cell (met, counted by each session's sources in the workers and their children); efficiency at least 0.8 (met).

## sky130hd_tt

Made by `python bench/characterize.py --config configs/sky130hd_tt.toml --jobs 8 --saved --report reports/bench.md` at commit 9ac76ba.

Machine: 8 processors, x86_64. Each run characterises the cells of sky130hd_tt afresh, and where the table gives its figures, then runs the unseen-point check on the library it wrote. CPU is that of the whole process tree; efficiency is CPU over wall time times the jobs. Other CPU is what the rest of the machine used meanwhile, and steal is the time the hypervisor took from the machine's processors, both read from /proc/stat, the first less the run's own CPU.

| Run | Commit | Processors | Wall | CPU | Efficiency | Transients | CPU a transient (whole tree) | Model loads a cell | Other CPU | Steal |
|---|---|---|---|---|---|---|---|---|---|---|
| characterize -j 8 | c3b8ff0 | 8 | 309 s | 2405 s | 0.97 | 10088 | 238 ms | 1 | 12 s | 7 s |
| check unseen -j 8 | c3b8ff0 | 8 | 61 s | 453 s | 0.93 | 126 table rows, pass | | 1 | 1 s | 2 s |

Per cell, run with -j 8:

| Cell | Points | Transients | ngspice CPU | CPU a transient | Doubled | Failed | Children |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 373 | 373 | 21 s | 56 ms | 0 | 0 | 115 |
| sky130_fd_sc_hd__nand3_1 | 890 | 895 | 104 s | 116 ms | 5 | 0 | 90 |
| sky130_fd_sc_hd__mux2_1 | 996 | 999 | 251 s | 251 ms | 3 | 0 | 64 |
| sky130_fd_sc_hd__a221oi_1 | 5831 | 6048 | 1164 s | 192 ms | 217 | 0 | 254 |
| sky130_fd_sc_hd__buf_8 | 315 | 315 | 194 s | 617 ms | 0 | 0 | 110 |
| sky130_fd_sc_hd__nor2b_2 | 541 | 552 | 109 s | 198 ms | 11 | 0 | 117 |
| sky130_fd_sc_hd__xnor2_1 | 896 | 906 | 178 s | 196 ms | 10 | 0 | 96 |

Goals: the cells of sky130hd_tt in under 10 minutes wall at -j 8 (met); one model load a cell (met, counted by each session's sources in the workers and their children); efficiency at least 0.8 (met).

## sg13g2_slow

Made by `python bench/characterize.py --config configs/sg13g2_slow.toml --jobs 8 --report reports/bench.md` at commit d4ce89e.

Machine: 8 processors, x86_64. Each run characterises the cells of sg13g2_slow afresh, and where the table gives its figures, then runs the unseen-point check on the library it wrote. CPU is that of the whole process tree; efficiency is CPU over wall time times the jobs. Other CPU is what the rest of the machine used meanwhile, and steal is the time the hypervisor took from the machine's processors, both read from /proc/stat, the first less the run's own CPU.

| Run | Commit | Processors | Wall | CPU | Efficiency | Transients | CPU a transient (whole tree) | Model loads a cell | Other CPU | Steal |
|---|---|---|---|---|---|---|---|---|---|---|
| characterize -j 8 | d4ce89e | 8 | 771 s | 5316 s | 0.86 | 12560 | 423 ms | 1 | 795 s | 22 s |
| check unseen -j 8 | d4ce89e | 8 | 72 s | 556 s | 0.96 | 108 table rows, pass | | 1 | 1 s | 1 s |

Per cell, run with -j 8:

| Cell | Points | Transients | ngspice CPU | CPU a transient | Doubled | Failed | Children |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 377 | 377 | 32 s | 84 ms | 0 | 0 | 117 |
| sg13g2_nand3_1 | 1246 | 1316 | 302 s | 230 ms | 64 | 0 | 121 |
| sg13g2_mux2_1 | 1206 | 1215 | 592 s | 487 ms | 7 | 0 | 95 |
| sg13g2_a221oi_1 | 6931 | 7730 | 3142 s | 406 ms | 687 | 0 | 292 |
| sg13g2_nor2b_2 | 612 | 653 | 265 s | 405 ms | 41 | 0 | 116 |
| sg13g2_xnor2_1 | 944 | 980 | 424 s | 433 ms | 36 | 0 | 94 |
| sg13g2_buf_8 | 289 | 289 | 212 s | 735 ms | 0 | 0 | 102 |

Goals: the cells of sg13g2_slow in under 10 minutes wall at -j 8 (not met); one model load a cell (met, counted by each session's sources in the workers and their children); efficiency at least 0.8 (met).

## sg13g2_fast

Made by `python bench/characterize.py --config configs/sg13g2_fast.toml --jobs 8 --report reports/bench.md` at commit d4ce89e.

Machine: 8 processors, x86_64. Each run characterises the cells of sg13g2_fast afresh, and where the table gives its figures, then runs the unseen-point check on the library it wrote. CPU is that of the whole process tree; efficiency is CPU over wall time times the jobs. Other CPU is what the rest of the machine used meanwhile, and steal is the time the hypervisor took from the machine's processors, both read from /proc/stat, the first less the run's own CPU.

| Run | Commit | Processors | Wall | CPU | Efficiency | Transients | CPU a transient (whole tree) | Model loads a cell | Other CPU | Steal |
|---|---|---|---|---|---|---|---|---|---|---|
| characterize -j 8 | d4ce89e | 8 | 558 s | 4425 s | 0.99 | 11905 | 372 ms | 1 | 5 s | 4 s |
| check unseen -j 8 | d4ce89e | 8 | 58 s | 443 s | 0.95 | 122 table rows, pass | | 1 | 1 s | 0 s |

Per cell, run with -j 8:

| Cell | Points | Transients | ngspice CPU | CPU a transient | Doubled | Failed | Children |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 373 | 373 | 29 s | 77 ms | 0 | 0 | 115 |
| sg13g2_nand3_1 | 1250 | 1261 | 257 s | 204 ms | 10 | 0 | 121 |
| sg13g2_mux2_1 | 1202 | 1207 | 567 s | 470 ms | 5 | 0 | 96 |
| sg13g2_a221oi_1 | 6971 | 7014 | 2364 s | 337 ms | 28 | 0 | 294 |
| sg13g2_nor2b_2 | 692 | 692 | 244 s | 352 ms | 0 | 0 | 116 |
| sg13g2_xnor2_1 | 979 | 979 | 358 s | 366 ms | 0 | 0 | 122 |
| sg13g2_buf_8 | 379 | 379 | 292 s | 771 ms | 0 | 0 | 106 |

Goals: the cells of sg13g2_fast in under 10 minutes wall at -j 8 (met); one model load a cell (met, counted by each session's sources in the workers and their children); efficiency at least 0.8 (met).
