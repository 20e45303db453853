# Characterisation benchmark

Made by `python bench/characterize.py --jobs 8 2 --saved --report reports/bench.md` at commit bbcc2d6.

Machine: 8 processors, x86_64. Each run characterises the seven cells afresh, and where the table gives its figures, then runs the unseen-point check on the library it wrote. CPU is that of the whole process tree; efficiency is CPU over wall time times the jobs.

| Run | Commit | Processors | Wall | CPU | Efficiency | Transients | CPU a transient (whole tree) | Model loads a cell |
|---|---|---|---|---|---|---|---|---|
| characterize -j 8 | 8bf840e | 8 | 763 s | 5862 s | 0.96 | 12417 | 472 ms | 1 |
| check unseen -j 8 | not run | | | | | | | |
| characterize -j 2 | 2eda9ce | 2 | 2718 s | 5350 s | 0.98 | 12417 | 431 ms | 1 |
| check unseen -j 2 | not run | | | | | | | |

Per cell, run with -j 8:

| Cell | Points | Transients | ngspice CPU | CPU a transient | Doubled | Failed | Children |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 377 | 377 | 40 s | 107 ms | 0 | 0 | 117 |
| sg13g2_nand3_1 | 1248 | 1263 | 327 s | 259 ms | 13 | 0 | 123 |
| sg13g2_buf_8 | 288 | 288 | 286 s | 994 ms | 0 | 0 | 101 |
| sg13g2_mux2_1 | 1202 | 1209 | 710 s | 588 ms | 6 | 0 | 96 |
| sg13g2_xnor2_1 | 1172 | 1172 | 543 s | 463 ms | 0 | 0 | 123 |
| sg13g2_nor2b_2 | 611 | 615 | 270 s | 439 ms | 4 | 0 | 116 |
| sg13g2_a221oi_1 | 7134 | 7493 | 3306 s | 441 ms | 341 | 0 | 300 |

The unseen-point check was not run on the seven cells here. It runs one process a cell, with windows four times the longest segment of each input, and plans these transients:

| Cell | Unseen transients | Simulated time |
|---|---|---|
| sg13g2_inv_1 | 10 | 2.6 us |
| sg13g2_nand3_1 | 120 | 26.7 us |
| sg13g2_buf_8 | 10 | 2.6 us |
| sg13g2_mux2_1 | 120 | 28.0 us |
| sg13g2_xnor2_1 | 40 | 10.2 us |
| sg13g2_nor2b_2 | 40 | 9.1 us |
| sg13g2_a221oi_1 | 800 | 337.4 us |

Goals: the seven cells in under 10 minutes wall at -j 8 (not met), one model load a cell, efficiency at least 0.8.
