# Chain energies against ngspice, sg13g2_typ

Made by `trawlib study report configs/sg13g2_typ.toml --report reports/sg13g2_typ/chains.md` at commit 2bfdab2.

The first 120 chains of the committed chain list of 120, each over its 24 vectors at 2 ns spacing, so a sequence of 48 ns. The measured energy is ngspice's integral of the power supplies' current over the sequence times the supply voltage, made by `trawlib study simulate configs/sg13g2_typ.toml -j 8`. The energy that the ideal sources deliver into input pins is not part of it.

The event sum takes the tables of build/lib/trawlib_sg13g2_typ_1p20V_25C.lib event by event, at slews from its own propagation (primary inputs 0.06 ns from 20 % to 80 %) and the load of each net (10 fF on the last output). It adds C times the supply voltage squared for each rising net that a cell drives. Its leakage is the library's leakage of each state over the time the state holds.

OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's zero-delay simulation of the same vectors, `set_input_transition 0.06` and `set_load` of 10 fF on the output. Its design total times the sequence length is its energy.

Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.

| method | median error % | worst error % | worst chain |
|---|---|---|---|
| event sum | 0.71 | -6.88 | chain_035 |
| OpenSTA | 4.49 | -23.93 | chain_105 |

![event sum and OpenSTA against ngspice](chains.png)

| chain | cells | measured fJ | event sum fJ | error % | OpenSTA fJ | error % |
|---|---|---|---|---|---|---|
| chain_000 | nor2b_2 inv_1 a221oi_1 | 158.93 | 150.79 | -5.12 | 138.39 | -12.92 |
| chain_001 | nand3_1 nor2b_2 nor2b_2 nor2b_2 nor2b_2 | 229.46 | 221.95 | -3.27 | 216.77 | -5.53 |
| chain_002 | nand3_1 nand3_1 a221oi_1 buf_8 nand3_1 | 328.06 | 326.44 | -0.49 | 298.64 | -8.97 |
| chain_003 | inv_1 nand3_1 xnor2_1 nand3_1 inv_1 mux2_1 | 237.67 | 232.95 | -1.99 | 216.17 | -9.05 |
| chain_004 | nand3_1 inv_1 mux2_1 | 198.00 | 198.36 | +0.18 | 186.36 | -5.88 |
| chain_005 | mux2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 198.54 | 198.90 | +0.18 | 181.57 | -8.55 |
| chain_006 | buf_8 a221oi_1 inv_1 buf_8 | 417.35 | 421.41 | +0.97 | 415.62 | -0.41 |
| chain_007 | buf_8 a221oi_1 mux2_1 inv_1 | 340.48 | 340.33 | -0.04 | 346.59 | +1.80 |
| chain_008 | nand3_1 nor2b_2 buf_8 nor2b_2 mux2_1 nor2b_2 | 349.99 | 347.39 | -0.74 | 346.06 | -1.12 |
| chain_009 | nor2b_2 nand3_1 xnor2_1 nand3_1 xnor2_1 | 261.27 | 261.76 | +0.19 | 232.78 | -10.90 |
| chain_010 | inv_1 nand3_1 inv_1 xnor2_1 inv_1 | 326.35 | 324.50 | -0.57 | 324.00 | -0.72 |
| chain_011 | buf_8 nand3_1 mux2_1 a221oi_1 xnor2_1 xnor2_1 | 264.14 | 260.68 | -1.31 | 286.25 | +8.37 |
| chain_012 | inv_1 mux2_1 nor2b_2 inv_1 a221oi_1 | 274.70 | 271.51 | -1.16 | 253.86 | -7.59 |
| chain_013 | inv_1 xnor2_1 buf_8 nand3_1 | 582.39 | 574.84 | -1.30 | 571.16 | -1.93 |
| chain_014 | nand3_1 xnor2_1 a221oi_1 | 132.19 | 128.59 | -2.72 | 104.67 | -20.82 |
| chain_015 | nor2b_2 nand3_1 mux2_1 | 148.35 | 141.93 | -4.33 | 138.14 | -6.88 |
| chain_016 | xnor2_1 buf_8 a221oi_1 nor2b_2 | 436.57 | 435.14 | -0.33 | 416.98 | -4.49 |
| chain_017 | mux2_1 mux2_1 mux2_1 | 275.74 | 277.70 | +0.71 | 270.99 | -1.72 |
| chain_018 | a221oi_1 buf_8 nand3_1 xnor2_1 | 419.88 | 413.43 | -1.53 | 386.28 | -8.00 |
| chain_019 | inv_1 nor2b_2 nor2b_2 nand3_1 nor2b_2 inv_1 | 170.23 | 165.78 | -2.61 | 157.79 | -7.30 |
| chain_020 | buf_8 nor2b_2 inv_1 | 554.55 | 554.44 | -0.02 | 552.19 | -0.43 |
| chain_021 | mux2_1 inv_1 nand3_1 nand3_1 inv_1 | 200.82 | 197.85 | -1.48 | 205.52 | +2.34 |
| chain_022 | buf_8 mux2_1 inv_1 buf_8 xnor2_1 | 920.00 | 924.28 | +0.46 | 935.26 | +1.66 |
| chain_023 | a221oi_1 xnor2_1 mux2_1 xnor2_1 xnor2_1 | 538.20 | 535.37 | -0.53 | 551.77 | +2.52 |
| chain_024 | nor2b_2 nand3_1 inv_1 | 189.03 | 187.83 | -0.63 | 173.12 | -8.41 |
| chain_025 | nand3_1 nand3_1 inv_1 nor2b_2 | 119.02 | 110.94 | -6.78 | 95.41 | -19.83 |
| chain_026 | a221oi_1 buf_8 nand3_1 | 209.66 | 205.84 | -1.82 | 192.71 | -8.09 |
| chain_027 | mux2_1 nor2b_2 a221oi_1 | 147.31 | 142.98 | -2.95 | 128.12 | -13.03 |
| chain_028 | mux2_1 xnor2_1 a221oi_1 nor2b_2 inv_1 | 165.18 | 164.16 | -0.62 | 163.17 | -1.21 |
| chain_029 | xnor2_1 nand3_1 inv_1 | 243.73 | 241.80 | -0.79 | 231.09 | -5.18 |
| chain_030 | xnor2_1 a221oi_1 xnor2_1 buf_8 | 676.46 | 677.00 | +0.08 | 674.88 | -0.23 |
| chain_031 | mux2_1 inv_1 xnor2_1 buf_8 xnor2_1 inv_1 | 876.67 | 875.50 | -0.13 | 873.09 | -0.41 |
| chain_032 | nor2b_2 mux2_1 nand3_1 mux2_1 buf_8 | 547.82 | 547.71 | -0.02 | 552.53 | +0.86 |
| chain_033 | mux2_1 nand3_1 mux2_1 nand3_1 | 198.84 | 194.88 | -1.99 | 188.34 | -5.28 |
| chain_034 | nor2b_2 nand3_1 xnor2_1 nand3_1 | 191.64 | 189.33 | -1.20 | 171.42 | -10.55 |
| chain_035 | nor2b_2 a221oi_1 nand3_1 nor2b_2 | 100.51 | 93.60 | -6.88 | 87.30 | -13.14 |
| chain_036 | nand3_1 a221oi_1 a221oi_1 a221oi_1 mux2_1 inv_1 | 140.40 | 138.99 | -1.00 | 120.37 | -14.26 |
| chain_037 | a221oi_1 mux2_1 inv_1 mux2_1 xnor2_1 | 420.98 | 419.31 | -0.40 | 415.86 | -1.22 |
| chain_038 | a221oi_1 buf_8 a221oi_1 mux2_1 | 218.05 | 217.93 | -0.05 | 206.82 | -5.15 |
| chain_039 | inv_1 mux2_1 a221oi_1 a221oi_1 nor2b_2 inv_1 | 159.15 | 157.37 | -1.12 | 156.94 | -1.39 |
| chain_040 | xnor2_1 nor2b_2 a221oi_1 buf_8 buf_8 inv_1 | 597.22 | 593.30 | -0.66 | 586.24 | -1.84 |
| chain_041 | nand3_1 buf_8 mux2_1 buf_8 a221oi_1 | 627.86 | 625.84 | -0.32 | 615.66 | -1.94 |
| chain_042 | mux2_1 buf_8 a221oi_1 | 316.22 | 315.69 | -0.17 | 306.67 | -3.02 |
| chain_043 | mux2_1 inv_1 xnor2_1 inv_1 mux2_1 inv_1 | 539.04 | 537.54 | -0.28 | 529.14 | -1.84 |
| chain_044 | xnor2_1 inv_1 a221oi_1 mux2_1 mux2_1 | 288.20 | 282.50 | -1.98 | 274.91 | -4.61 |
| chain_045 | a221oi_1 buf_8 nor2b_2 nand3_1 mux2_1 | 365.83 | 366.94 | +0.30 | 358.23 | -2.08 |
| chain_046 | xnor2_1 nor2b_2 xnor2_1 | 434.70 | 432.25 | -0.56 | 430.47 | -0.97 |
| chain_047 | buf_8 nor2b_2 nor2b_2 | 464.00 | 455.66 | -1.80 | 445.62 | -3.96 |
| chain_048 | mux2_1 nand3_1 nand3_1 nand3_1 | 109.22 | 102.67 | -6.00 | 86.42 | -20.88 |
| chain_049 | a221oi_1 inv_1 xnor2_1 mux2_1 | 186.15 | 186.41 | +0.14 | 186.44 | +0.16 |
| chain_050 | a221oi_1 nor2b_2 a221oi_1 nand3_1 buf_8 a221oi_1 | 260.61 | 250.61 | -3.84 | 234.91 | -9.86 |
| chain_051 | xnor2_1 buf_8 nand3_1 xnor2_1 a221oi_1 | 286.37 | 282.85 | -1.23 | 256.49 | -10.43 |
| chain_052 | inv_1 a221oi_1 inv_1 | 126.63 | 121.67 | -3.92 | 110.10 | -13.05 |
| chain_053 | nor2b_2 inv_1 buf_8 mux2_1 | 713.39 | 711.15 | -0.31 | 714.16 | +0.11 |
| chain_054 | inv_1 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 680.49 | 680.35 | -0.02 | 674.52 | -0.88 |
| chain_055 | inv_1 nor2b_2 buf_8 | 834.92 | 837.65 | +0.33 | 842.53 | +0.91 |
| chain_056 | inv_1 a221oi_1 inv_1 buf_8 xnor2_1 | 316.00 | 317.33 | +0.42 | 312.95 | -0.96 |
| chain_057 | mux2_1 a221oi_1 inv_1 xnor2_1 | 296.91 | 296.54 | -0.12 | 267.11 | -10.04 |
| chain_058 | buf_8 nand3_1 nand3_1 inv_1 | 300.03 | 300.22 | +0.06 | 286.58 | -4.48 |
| chain_059 | nor2b_2 inv_1 mux2_1 buf_8 mux2_1 inv_1 | 534.18 | 533.61 | -0.11 | 535.09 | +0.17 |
| chain_060 | inv_1 buf_8 a221oi_1 inv_1 | 409.33 | 408.56 | -0.19 | 395.43 | -3.40 |
| chain_061 | inv_1 inv_1 nand3_1 | 160.74 | 162.71 | +1.23 | 167.99 | +4.51 |
| chain_062 | nand3_1 inv_1 buf_8 | 322.44 | 322.84 | +0.12 | 311.39 | -3.43 |
| chain_063 | xnor2_1 nand3_1 inv_1 inv_1 inv_1 | 125.26 | 120.78 | -3.58 | 132.36 | +5.67 |
| chain_064 | buf_8 nand3_1 inv_1 | 550.85 | 546.51 | -0.79 | 549.71 | -0.21 |
| chain_065 | nor2b_2 nand3_1 a221oi_1 a221oi_1 | 93.39 | 92.01 | -1.48 | 105.22 | +12.67 |
| chain_066 | mux2_1 nand3_1 nand3_1 inv_1 inv_1 mux2_1 | 228.09 | 225.93 | -0.95 | 213.00 | -6.62 |
| chain_067 | xnor2_1 nand3_1 mux2_1 | 184.46 | 185.07 | +0.33 | 176.64 | -4.24 |
| chain_068 | inv_1 nand3_1 nand3_1 a221oi_1 | 171.82 | 164.28 | -4.39 | 153.09 | -10.90 |
| chain_069 | xnor2_1 a221oi_1 inv_1 | 125.04 | 125.27 | +0.18 | 117.96 | -5.66 |
| chain_070 | a221oi_1 nor2b_2 buf_8 | 516.78 | 516.84 | +0.01 | 499.35 | -3.37 |
| chain_071 | nor2b_2 inv_1 xnor2_1 nor2b_2 buf_8 nand3_1 | 242.74 | 240.84 | -0.79 | 210.12 | -13.44 |
| chain_072 | mux2_1 nor2b_2 mux2_1 buf_8 inv_1 | 483.76 | 483.14 | -0.13 | 476.48 | -1.50 |
| chain_073 | mux2_1 xnor2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 328.89 | 326.58 | -0.70 | 309.41 | -5.92 |
| chain_074 | nand3_1 nand3_1 buf_8 | 386.21 | 386.48 | +0.07 | 374.73 | -2.97 |
| chain_075 | nor2b_2 buf_8 a221oi_1 mux2_1 | 363.77 | 363.05 | -0.20 | 358.20 | -1.53 |
| chain_076 | buf_8 a221oi_1 inv_1 buf_8 inv_1 | 639.58 | 640.38 | +0.12 | 632.87 | -1.05 |
| chain_077 | buf_8 mux2_1 buf_8 xnor2_1 | 1146.39 | 1151.23 | +0.42 | 1143.59 | -0.24 |
| chain_078 | inv_1 mux2_1 a221oi_1 buf_8 xnor2_1 nand3_1 | 183.60 | 181.71 | -1.03 | 166.66 | -9.23 |
| chain_079 | nand3_1 a221oi_1 mux2_1 mux2_1 buf_8 | 378.42 | 379.85 | +0.38 | 365.62 | -3.38 |
| chain_080 | a221oi_1 inv_1 a221oi_1 mux2_1 | 156.38 | 156.37 | -0.01 | 163.87 | +4.79 |
| chain_081 | inv_1 a221oi_1 nor2b_2 | 111.13 | 107.87 | -2.93 | 105.16 | -5.37 |
| chain_082 | buf_8 buf_8 buf_8 | 2705.20 | 2715.80 | +0.39 | 2720.89 | +0.58 |
| chain_083 | nor2b_2 nand3_1 xnor2_1 | 118.06 | 110.22 | -6.64 | 92.01 | -22.07 |
| chain_084 | a221oi_1 xnor2_1 inv_1 buf_8 nand3_1 | 266.08 | 266.16 | +0.03 | 245.95 | -7.56 |
| chain_085 | buf_8 xnor2_1 mux2_1 buf_8 | 901.44 | 901.75 | +0.03 | 895.29 | -0.68 |
| chain_086 | mux2_1 inv_1 nor2b_2 nand3_1 a221oi_1 | 204.06 | 200.10 | -1.94 | 184.28 | -9.69 |
| chain_087 | a221oi_1 buf_8 buf_8 a221oi_1 buf_8 | 379.54 | 374.81 | -1.25 | 361.39 | -4.78 |
| chain_088 | xnor2_1 nor2b_2 xnor2_1 | 444.82 | 442.51 | -0.52 | 428.00 | -3.78 |
| chain_089 | nor2b_2 nand3_1 buf_8 mux2_1 nor2b_2 | 294.70 | 292.95 | -0.59 | 286.34 | -2.84 |
| chain_090 | nor2b_2 mux2_1 nor2b_2 mux2_1 inv_1 | 409.42 | 405.77 | -0.89 | 399.37 | -2.46 |
| chain_091 | xnor2_1 nor2b_2 mux2_1 nor2b_2 inv_1 | 302.54 | 298.56 | -1.32 | 293.74 | -2.91 |
| chain_092 | inv_1 nor2b_2 nor2b_2 | 283.74 | 279.25 | -1.58 | 261.22 | -7.93 |
| chain_093 | nand3_1 mux2_1 buf_8 a221oi_1 nor2b_2 | 223.17 | 219.23 | -1.77 | 209.87 | -5.96 |
| chain_094 | buf_8 xnor2_1 nor2b_2 | 544.71 | 543.28 | -0.26 | 545.66 | +0.17 |
| chain_095 | buf_8 mux2_1 nand3_1 mux2_1 | 308.01 | 304.96 | -0.99 | 288.10 | -6.46 |
| chain_096 | nor2b_2 buf_8 nand3_1 nand3_1 a221oi_1 buf_8 | 420.03 | 417.61 | -0.58 | 416.42 | -0.86 |
| chain_097 | inv_1 nor2b_2 mux2_1 a221oi_1 nand3_1 | 146.51 | 142.14 | -2.98 | 139.56 | -4.75 |
| chain_098 | a221oi_1 inv_1 a221oi_1 inv_1 | 175.10 | 173.22 | -1.07 | 160.35 | -8.42 |
| chain_099 | nor2b_2 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 1229.15 | 1233.76 | +0.38 | 1221.64 | -0.61 |
| chain_100 | a221oi_1 mux2_1 buf_8 | 262.41 | 262.31 | -0.04 | 251.05 | -4.33 |
| chain_101 | nor2b_2 buf_8 mux2_1 inv_1 | 509.30 | 507.35 | -0.38 | 482.92 | -5.18 |
| chain_102 | nand3_1 nor2b_2 nand3_1 | 77.99 | 73.56 | -5.68 | 63.22 | -18.94 |
| chain_103 | xnor2_1 xnor2_1 nand3_1 | 202.59 | 201.28 | -0.65 | 199.03 | -1.76 |
| chain_104 | mux2_1 nand3_1 xnor2_1 a221oi_1 xnor2_1 mux2_1 | 174.07 | 170.86 | -1.85 | 160.78 | -7.63 |
| chain_105 | xnor2_1 a221oi_1 nand3_1 a221oi_1 inv_1 | 119.83 | 116.09 | -3.12 | 91.16 | -23.93 |
| chain_106 | mux2_1 a221oi_1 xnor2_1 nor2b_2 a221oi_1 | 278.12 | 270.06 | -2.90 | 242.73 | -12.72 |
| chain_107 | nor2b_2 a221oi_1 xnor2_1 nor2b_2 | 239.90 | 237.22 | -1.12 | 235.64 | -1.78 |
| chain_108 | xnor2_1 mux2_1 nor2b_2 xnor2_1 mux2_1 nand3_1 | 231.98 | 231.57 | -0.18 | 227.56 | -1.91 |
| chain_109 | buf_8 buf_8 inv_1 buf_8 | 2768.58 | 2781.34 | +0.46 | 2800.02 | +1.14 |
| chain_110 | buf_8 inv_1 a221oi_1 nand3_1 | 194.66 | 191.58 | -1.58 | 183.93 | -5.51 |
| chain_111 | xnor2_1 nand3_1 buf_8 | 366.53 | 364.86 | -0.45 | 369.78 | +0.89 |
| chain_112 | a221oi_1 mux2_1 a221oi_1 a221oi_1 a221oi_1 xnor2_1 | 238.64 | 231.77 | -2.88 | 199.12 | -16.56 |
| chain_113 | nor2b_2 inv_1 nor2b_2 nor2b_2 buf_8 a221oi_1 | 266.27 | 264.17 | -0.79 | 255.34 | -4.10 |
| chain_114 | inv_1 inv_1 nand3_1 nand3_1 nand3_1 | 102.07 | 97.67 | -4.31 | 83.91 | -17.79 |
| chain_115 | nand3_1 buf_8 inv_1 xnor2_1 nor2b_2 | 304.94 | 302.68 | -0.74 | 298.82 | -2.00 |
| chain_116 | xnor2_1 mux2_1 nand3_1 | 226.71 | 225.03 | -0.74 | 202.13 | -10.84 |
| chain_117 | nor2b_2 nor2b_2 xnor2_1 xnor2_1 xnor2_1 | 538.47 | 536.44 | -0.38 | 567.27 | +5.35 |
| chain_118 | inv_1 nor2b_2 buf_8 nand3_1 xnor2_1 mux2_1 | 377.14 | 374.30 | -0.75 | 378.96 | +0.48 |
| chain_119 | a221oi_1 buf_8 nor2b_2 inv_1 a221oi_1 | 399.25 | 397.74 | -0.38 | 384.00 | -3.82 |
