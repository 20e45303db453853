# Chain energies against ngspice, sg13g2_typ

Made by `trawlib study report configs/sg13g2_typ.toml --ci` at commit a486597-dirty.

The first 30 chains of the committed chain list of 120, each over its 24 vectors at 2 ns spacing, so a sequence of 48 ns. The measured energy is ngspice's integral of the VDD supply over the sequence, made by `trawlib study simulate configs/sg13g2_typ.toml --ci -j 2`. The energy that the ideal sources deliver into input pins is not part of it. The other 90 chains were not part of this report.

The event sum takes the tables of build/lib/trawlib_sg13g2_typ_1p20V_25C.lib event by event, at slews from its own propagation (primary inputs 0.06 ns from 20 % to 80 %) and the load of each net (10 fF on the last output). It adds C times VDD squared for each rising net that a cell drives. Leakage is 0 in it because the library has no leakage yet.

OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's zero-delay simulation of the same vectors, `set_input_transition 0.06` and `set_load` of 10 fF on the output. Its design total times the sequence length is its energy.

Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.

| method | median error % | worst error % | worst chain |
|---|---|---|---|
| event sum | 1.37 | -5.36 | chain_025 |
| OpenSTA | 2.35 | -12.44 | chain_014 |

![event sum and OpenSTA against ngspice](chains.png)

| chain | cells | measured fJ | event sum fJ | error % | OpenSTA fJ | error % |
|---|---|---|---|---|---|---|
| chain_000 | nor2b_2 inv_1 a221oi_1 | 158.93 | 155.87 | -1.92 | 149.49 | -5.94 |
| chain_001 | nand3_1 nor2b_2 nor2b_2 nor2b_2 nor2b_2 | 229.46 | 235.26 | +2.53 | 231.25 | +0.78 |
| chain_002 | nand3_1 nand3_1 a221oi_1 buf_8 nand3_1 | 328.06 | 327.42 | -0.19 | 309.99 | -5.51 |
| chain_003 | inv_1 nand3_1 xnor2_1 nand3_1 inv_1 mux2_1 | 237.67 | 244.13 | +2.72 | 231.09 | -2.77 |
| chain_004 | nand3_1 inv_1 mux2_1 | 198.00 | 203.19 | +2.62 | 197.22 | -0.39 |
| chain_005 | mux2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 198.54 | 207.19 | +4.36 | 197.03 | -0.76 |
| chain_006 | buf_8 a221oi_1 inv_1 buf_8 | 417.35 | 424.62 | +1.74 | 425.41 | +1.93 |
| chain_007 | buf_8 a221oi_1 mux2_1 inv_1 | 340.48 | 348.22 | +2.27 | 357.99 | +5.14 |
| chain_008 | nand3_1 nor2b_2 buf_8 nor2b_2 mux2_1 nor2b_2 | 349.99 | 350.76 | +0.22 | 359.35 | +2.67 |
| chain_009 | nor2b_2 nand3_1 xnor2_1 nand3_1 xnor2_1 | 261.27 | 272.57 | +4.32 | 246.07 | -5.82 |
| chain_010 | inv_1 nand3_1 inv_1 xnor2_1 inv_1 | 326.35 | 324.52 | -0.56 | 331.46 | +1.57 |
| chain_011 | buf_8 nand3_1 mux2_1 a221oi_1 xnor2_1 xnor2_1 | 264.14 | 265.98 | +0.70 | 296.26 | +12.16 |
| chain_012 | inv_1 mux2_1 nor2b_2 inv_1 a221oi_1 | 274.70 | 273.85 | -0.31 | 261.93 | -4.65 |
| chain_013 | inv_1 xnor2_1 buf_8 nand3_1 | 582.39 | 582.90 | +0.09 | 580.20 | -0.38 |
| chain_014 | nand3_1 xnor2_1 a221oi_1 | 132.19 | 130.75 | -1.09 | 115.74 | -12.44 |
| chain_015 | nor2b_2 nand3_1 mux2_1 | 148.35 | 145.85 | -1.68 | 150.68 | +1.57 |
| chain_016 | xnor2_1 buf_8 a221oi_1 nor2b_2 | 436.57 | 437.19 | +0.14 | 429.18 | -1.69 |
| chain_017 | mux2_1 mux2_1 mux2_1 | 275.74 | 282.16 | +2.33 | 277.68 | +0.70 |
| chain_018 | a221oi_1 buf_8 nand3_1 xnor2_1 | 419.88 | 416.21 | -0.87 | 396.88 | -5.48 |
| chain_019 | inv_1 nor2b_2 nor2b_2 nand3_1 nor2b_2 inv_1 | 170.23 | 172.51 | +1.34 | 168.81 | -0.83 |
| chain_020 | buf_8 nor2b_2 inv_1 | 554.55 | 558.12 | +0.64 | 556.84 | +0.41 |
| chain_021 | mux2_1 inv_1 nand3_1 nand3_1 inv_1 | 200.82 | 206.08 | +2.62 | 220.43 | +9.77 |
| chain_022 | buf_8 mux2_1 inv_1 buf_8 xnor2_1 | 920.00 | 926.67 | +0.72 | 938.62 | +2.02 |
| chain_023 | a221oi_1 xnor2_1 mux2_1 xnor2_1 xnor2_1 | 538.20 | 535.42 | -0.52 | 555.79 | +3.27 |
| chain_024 | nor2b_2 nand3_1 inv_1 | 189.03 | 191.65 | +1.39 | 185.69 | -1.76 |
| chain_025 | nand3_1 nand3_1 inv_1 nor2b_2 | 119.02 | 112.64 | -5.36 | 110.47 | -7.18 |
| chain_026 | a221oi_1 buf_8 nand3_1 | 209.66 | 209.14 | -0.25 | 206.12 | -1.69 |
| chain_027 | mux2_1 nor2b_2 a221oi_1 | 147.31 | 143.00 | -2.93 | 139.00 | -5.64 |
| chain_028 | mux2_1 xnor2_1 a221oi_1 nor2b_2 inv_1 | 165.18 | 173.96 | +5.31 | 179.94 | +8.94 |
| chain_029 | xnor2_1 nand3_1 inv_1 | 243.73 | 244.66 | +0.38 | 239.76 | -1.63 |
