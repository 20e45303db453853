# Parse time against OpenSTA

Made by `python bench/parse.py --repeats 7 --report reports/bench_parse.md` at commit 7825789. Machine: x86_64, 8 cores, Python 3.11.7.

Median of 7 reads of each file, taken in turn. trawlib's time is `parse_file` inside one Python process; OpenSTA's is `read_liberty` inside `sta`, timed with Tcl's clock. The target is a ratio of at most 1.5 on the sky130 file.

| File | Size (MB) | trawlib (s) | OpenSTA (s) | Ratio | trawlib range (s) | OpenSTA range (s) |
|---|---:|---:|---:|---:|---|---|
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 0.457 | 0.360 | 1.27 | 0.430 to 0.529 | 0.353 to 0.465 |
| sg13g2_stdcell_typ_1p20V_25C.lib | 1.7 | 0.068 | 0.059 | 1.14 | 0.065 to 0.087 | 0.057 to 0.083 |

The sky130 ratio is 1.27, within the target.
