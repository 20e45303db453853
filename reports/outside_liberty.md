# Liberty files of other kits

Made by `trawlib check outside configs/outside_liberty.toml -j 3 --report build/reports/outside_liberty.md` on 2026-12-20 at commit 64b31c1.

Every Liberty file that the folders of `configs/outside_liberty.toml` hold is parsed, written and parsed again, and the two trees must be equal. A file that fails the round trip is read by OpenSTA (`sta/read_liberty.tcl`). When OpenSTA refuses it too, it is refused by both and passes. When OpenSTA reads it, it must stand in `signoff/pending` as `miss:outside:` and its file name.

| Folder | Path | Files | Equal | Refused by both | trawlib only, pending | Failed |
|---|---|---:|---:|---:|---:|---:|
| asap7 | `$FLOW_HOME/platforms/asap7` | 106 | 106 | 0 | 0 | 0 |
| ihp-sg13g2 | `$FLOW_HOME/platforms/ihp-sg13g2` | 43 | 43 | 0 | 0 | 0 |
| sky130hd | `$FLOW_HOME/platforms/sky130hd` | 2 | 2 | 0 | 0 | 0 |
| sky130hs | `$FLOW_HOME/platforms/sky130hs` | 2 | 2 | 0 | 0 | 0 |
| sky130io | `$FLOW_HOME/platforms/sky130io` | 1 | 1 | 0 | 0 | 0 |
| sky130ram | `$FLOW_HOME/platforms/sky130ram` | 4 | 4 | 0 | 0 | 0 |
| sky130_fd_io | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_io` | 627 | 587 | 40 | 0 | 0 |
| sky130_sram_macros | `$PDK_ROOT/sky130A/libs.ref/sky130_sram_macros` | 10 | 10 | 0 | 0 | 0 |
| all | | 795 | 755 | 40 | 0 | 0 |

795 files in 65.0 s wall time with -j 3. The check passes.

## Refused files

| File | Folder | trawlib | OpenSTA |
|---|---|---|---|
| sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_5v50.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_100C_1v95_5v50_5v50.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_n40C_1v95_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_n40C_1v95_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_n40C_1v95_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_n40C_1v95_5v50_5v50.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_n40C_1v95_5v50_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_n40C_1v95_5v50_5v50.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_1v95_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_1v95_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_1v95_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_1v95_1v95.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_1v95_1v95.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_1v95_1v95.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_ss_100C_1v95_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_1v95_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_1v95_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_1v95_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_1v95_1v95.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_1v95_1v95.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_1v95_1v95.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ff_ss_n40C_1v95_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_100C_1v60_1v65_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_100C_1v60_1v65_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_100C_1v60_1v65_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_100C_1v60_3v00_3v00.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_100C_1v60_3v00_3v00.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_100C_1v60_3v00_3v00.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_100C_1v60_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_100C_1v60_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_100C_1v60_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_ff_100C_1v60_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_ff_100C_1v60_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_ff_100C_1v60_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_ff_n40C_1v60_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_ff_n40C_1v60_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_ff_n40C_1v60_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_n40C_1v60_1v65_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_n40C_1v60_1v65_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_n40C_1v60_1v65_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_ss_n40C_1v60_5v50_1v65.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_ss_n40C_1v60_5v50_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_ss_n40C_1v60_5v50_1v65.lib line 18, syntax error |
| sky130_fd_io__top_pwrdetv2_tt_025C_1v80_3v30_3v30.lib | sky130_fd_io | sky130_fd_io__top_pwrdetv2_tt_025C_1v80_3v30_3v30.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_pwrdetv2_tt_025C_1v80_3v30_3v30.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_100C_1v95_5v50.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_100C_1v95_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_100C_1v95_5v50.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_n40C_1v95_5v50.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_n40C_1v95_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_n40C_1v95_5v50.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_ss_100C_1v65_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_ss_100C_1v65_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_ss_100C_1v65_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_ss_100C_1v95_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_ss_100C_1v95_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_ss_100C_1v95_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_ss_100C_1v95_1v95.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_ss_100C_1v95_1v95.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_ss_100C_1v95_1v95.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_ss_n40C_1v65_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_ss_n40C_1v65_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_ss_n40C_1v65_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_ss_n40C_1v95_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_ss_n40C_1v95_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_ss_n40C_1v95_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ff_ss_n40C_1v95_1v95.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ff_ss_n40C_1v95_1v95.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ff_ss_n40C_1v95_1v95.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_100C_1v40_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_100C_1v40_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_100C_1v40_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_100C_1v45_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_100C_1v45_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_100C_1v45_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_100C_1v60_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_100C_1v60_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_100C_1v60_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_100C_1v60_3v00.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_100C_1v60_3v00.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_100C_1v60_3v00.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_ff_100C_1v40_5v50.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_ff_100C_1v40_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_ff_100C_1v40_5v50.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_ff_100C_1v60_5v50.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_ff_100C_1v60_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_ff_100C_1v60_5v50.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_ff_n40C_1v35_5v50.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_ff_n40C_1v35_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_ff_n40C_1v35_5v50.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_ff_n40C_1v60_5v50.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_ff_n40C_1v60_5v50.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_ff_n40C_1v60_5v50.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_n40C_1v35_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_n40C_1v35_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_n40C_1v35_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_n40C_1v40_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_n40C_1v40_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_n40C_1v40_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_n40C_1v45_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_n40C_1v45_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_n40C_1v45_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_ss_n40C_1v60_1v65.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_ss_n40C_1v60_1v65.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_ss_n40C_1v60_1v65.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_tt_025C_1v80_3v30.lib line 18, syntax error |
| sky130_fd_io__top_sio_macro_tt_100C_1v80_3v30.lib | sky130_fd_io | sky130_fd_io__top_sio_macro_tt_100C_1v80_3v30.lib:19:2: expected ':' or '(' after *, found '*' | Error: 164 sky130_fd_io__top_sio_macro_tt_100C_1v80_3v30.lib line 18, syntax error |
