# Parse time against OpenSTA

Made by `python bench/parse.py --repeats 7 --report reports/bench_parse.md` at commit 5327aa7-dirty. Machine: x86_64, 8 cores, Python 3.11.7.

Median of 7 reads of each file, taken in turn. trawlib's time is `parse_file` inside one Python process; OpenSTA's is `read_liberty` inside `sta`, timed with Tcl's clock. The target is a ratio of at most 1.5 on the sky130 file.

| File | Size (MB) | trawlib (s) | OpenSTA (s) | Ratio | trawlib range (s) |
|---|---:|---:|---:|---:|---|
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 0.531 | 0.491 | 1.08 | 0.460 to 0.811 |
| sg13g2_stdcell_typ_1p20V_25C.lib | 1.7 | 0.072 | 0.094 | 0.76 | 0.062 to 0.123 |

The sky130 ratio is 1.08, within the target.
