# Chain energies against ngspice, sg13g2_typ

Made by `trawlib study report configs/sg13g2_typ.toml --report reports/sg13g2_typ/chains.md` at commit fff58f8.

The first 120 chains of the committed chain list of 120, each over its 24 vectors at 2 ns spacing, so a sequence of 48 ns. The measured energy is ngspice's integral of the power supplies' current over the sequence times the supply voltage, made by `trawlib study simulate configs/sg13g2_typ.toml -j 7`. The energy that the ideal sources deliver into input pins is not part of it.

The event sum takes the tables of build/lib/trawlib_sg13g2_typ_1p20V_25C.lib event by event, at slews from its own propagation (primary inputs 0.06 ns from 20 % to 80 %) and the load of each net (10 fF on the last output). It adds C times the supply voltage squared for each rising net that a cell drives. Its leakage is the library's leakage of each state over the time the state holds.

OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's zero-delay simulation of the same vectors, `set_input_transition 0.06` and `set_load` of 10 fF on the output. Its design total times the sequence length is its energy.

Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.

| method | median error % | worst error % | worst chain |
|---|---|---|---|
| event sum | 0.70 | -6.82 | chain_035 |
| OpenSTA | 4.83 | -24.89 | chain_105 |

![event sum and OpenSTA against ngspice](chains.png)

| chain | cells | measured fJ | event sum fJ | error % | OpenSTA fJ | error % |
|---|---|---|---|---|---|---|
| chain_000 | nor2b_2 inv_1 a221oi_1 | 158.93 | 150.87 | -5.07 | 137.16 | -13.69 |
| chain_001 | nand3_1 nor2b_2 nor2b_2 nor2b_2 nor2b_2 | 229.46 | 222.18 | -3.17 | 215.38 | -6.14 |
| chain_002 | nand3_1 nand3_1 a221oi_1 buf_8 nand3_1 | 328.06 | 326.51 | -0.47 | 297.40 | -9.35 |
| chain_003 | inv_1 nand3_1 xnor2_1 nand3_1 inv_1 mux2_1 | 237.67 | 233.02 | -1.96 | 215.05 | -9.52 |
| chain_004 | nand3_1 inv_1 mux2_1 | 198.00 | 198.46 | +0.23 | 185.00 | -6.57 |
| chain_005 | mux2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 198.54 | 198.96 | +0.21 | 180.04 | -9.32 |
| chain_006 | buf_8 a221oi_1 inv_1 buf_8 | 417.35 | 421.43 | +0.98 | 413.70 | -0.87 |
| chain_007 | buf_8 a221oi_1 mux2_1 inv_1 | 340.48 | 340.41 | -0.02 | 344.95 | +1.31 |
| chain_008 | nand3_1 nor2b_2 buf_8 nor2b_2 mux2_1 nor2b_2 | 349.99 | 347.54 | -0.70 | 344.62 | -1.54 |
| chain_009 | nor2b_2 nand3_1 xnor2_1 nand3_1 xnor2_1 | 261.27 | 261.88 | +0.23 | 231.74 | -11.30 |
| chain_010 | inv_1 nand3_1 inv_1 xnor2_1 inv_1 | 326.35 | 324.48 | -0.57 | 322.70 | -1.12 |
| chain_011 | buf_8 nand3_1 mux2_1 a221oi_1 xnor2_1 xnor2_1 | 264.14 | 260.76 | -1.28 | 284.76 | +7.81 |
| chain_012 | inv_1 mux2_1 nor2b_2 inv_1 a221oi_1 | 274.70 | 271.63 | -1.12 | 252.44 | -8.10 |
| chain_013 | inv_1 xnor2_1 buf_8 nand3_1 | 582.39 | 574.69 | -1.32 | 569.86 | -2.15 |
| chain_014 | nand3_1 xnor2_1 a221oi_1 | 132.19 | 128.59 | -2.72 | 103.45 | -21.74 |
| chain_015 | nor2b_2 nand3_1 mux2_1 | 148.35 | 142.00 | -4.28 | 136.63 | -7.90 |
| chain_016 | xnor2_1 buf_8 a221oi_1 nor2b_2 | 436.57 | 435.06 | -0.35 | 415.48 | -4.83 |
| chain_017 | mux2_1 mux2_1 mux2_1 | 275.74 | 277.76 | +0.73 | 269.40 | -2.30 |
| chain_018 | a221oi_1 buf_8 nand3_1 xnor2_1 | 419.88 | 413.43 | -1.54 | 384.97 | -8.31 |
| chain_019 | inv_1 nor2b_2 nor2b_2 nand3_1 nor2b_2 inv_1 | 170.23 | 165.96 | -2.51 | 156.42 | -8.11 |
| chain_020 | buf_8 nor2b_2 inv_1 | 554.55 | 554.83 | +0.05 | 550.05 | -0.81 |
| chain_021 | mux2_1 inv_1 nand3_1 nand3_1 inv_1 | 200.82 | 198.00 | -1.40 | 204.13 | +1.65 |
| chain_022 | buf_8 mux2_1 inv_1 buf_8 xnor2_1 | 920.00 | 924.43 | +0.48 | 932.96 | +1.41 |
| chain_023 | a221oi_1 xnor2_1 mux2_1 xnor2_1 xnor2_1 | 538.20 | 535.45 | -0.51 | 550.65 | +2.31 |
| chain_024 | nor2b_2 nand3_1 inv_1 | 189.03 | 187.89 | -0.60 | 171.66 | -9.19 |
| chain_025 | nand3_1 nand3_1 inv_1 nor2b_2 | 119.02 | 110.98 | -6.75 | 94.02 | -21.00 |
| chain_026 | a221oi_1 buf_8 nand3_1 | 209.66 | 205.88 | -1.80 | 191.47 | -8.68 |
| chain_027 | mux2_1 nor2b_2 a221oi_1 | 147.31 | 143.00 | -2.93 | 126.73 | -13.98 |
| chain_028 | mux2_1 xnor2_1 a221oi_1 nor2b_2 inv_1 | 165.18 | 164.22 | -0.58 | 161.97 | -1.94 |
| chain_029 | xnor2_1 nand3_1 inv_1 | 243.73 | 241.83 | -0.78 | 229.79 | -5.72 |
| chain_030 | xnor2_1 a221oi_1 xnor2_1 buf_8 | 676.46 | 676.51 | +0.01 | 673.43 | -0.45 |
| chain_031 | mux2_1 inv_1 xnor2_1 buf_8 xnor2_1 inv_1 | 876.67 | 875.37 | -0.15 | 871.56 | -0.58 |
| chain_032 | nor2b_2 mux2_1 nand3_1 mux2_1 buf_8 | 547.82 | 547.70 | -0.02 | 550.98 | +0.58 |
| chain_033 | mux2_1 nand3_1 mux2_1 nand3_1 | 198.84 | 194.96 | -1.95 | 186.82 | -6.04 |
| chain_034 | nor2b_2 nand3_1 xnor2_1 nand3_1 | 191.64 | 189.38 | -1.18 | 169.89 | -11.35 |
| chain_035 | nor2b_2 a221oi_1 nand3_1 nor2b_2 | 100.51 | 93.65 | -6.82 | 85.88 | -14.55 |
| chain_036 | nand3_1 a221oi_1 a221oi_1 a221oi_1 mux2_1 inv_1 | 140.40 | 139.05 | -0.96 | 119.20 | -15.10 |
| chain_037 | a221oi_1 mux2_1 inv_1 mux2_1 xnor2_1 | 420.98 | 419.42 | -0.37 | 414.56 | -1.52 |
| chain_038 | a221oi_1 buf_8 a221oi_1 mux2_1 | 218.05 | 217.95 | -0.04 | 205.45 | -5.78 |
| chain_039 | inv_1 mux2_1 a221oi_1 a221oi_1 nor2b_2 inv_1 | 159.15 | 157.45 | -1.07 | 155.64 | -2.21 |
| chain_040 | xnor2_1 nor2b_2 a221oi_1 buf_8 buf_8 inv_1 | 597.22 | 593.59 | -0.61 | 584.93 | -2.06 |
| chain_041 | nand3_1 buf_8 mux2_1 buf_8 a221oi_1 | 627.86 | 625.98 | -0.30 | 614.20 | -2.18 |
| chain_042 | mux2_1 buf_8 a221oi_1 | 316.22 | 315.74 | -0.15 | 305.16 | -3.50 |
| chain_043 | mux2_1 inv_1 xnor2_1 inv_1 mux2_1 inv_1 | 539.04 | 537.66 | -0.26 | 527.66 | -2.11 |
| chain_044 | xnor2_1 inv_1 a221oi_1 mux2_1 mux2_1 | 288.20 | 282.56 | -1.96 | 273.55 | -5.08 |
| chain_045 | a221oi_1 buf_8 nor2b_2 nand3_1 mux2_1 | 365.83 | 367.19 | +0.37 | 356.96 | -2.43 |
| chain_046 | xnor2_1 nor2b_2 xnor2_1 | 434.70 | 432.27 | -0.56 | 428.94 | -1.32 |
| chain_047 | buf_8 nor2b_2 nor2b_2 | 464.00 | 455.84 | -1.76 | 443.13 | -4.50 |
| chain_048 | mux2_1 nand3_1 nand3_1 nand3_1 | 109.22 | 102.70 | -5.98 | 85.06 | -22.12 |
| chain_049 | a221oi_1 inv_1 xnor2_1 mux2_1 | 186.15 | 186.45 | +0.16 | 185.13 | -0.55 |
| chain_050 | a221oi_1 nor2b_2 a221oi_1 nand3_1 buf_8 a221oi_1 | 260.61 | 250.68 | -3.81 | 233.75 | -10.31 |
| chain_051 | xnor2_1 buf_8 nand3_1 xnor2_1 a221oi_1 | 286.37 | 282.79 | -1.25 | 255.30 | -10.85 |
| chain_052 | inv_1 a221oi_1 inv_1 | 126.63 | 121.70 | -3.89 | 108.82 | -14.07 |
| chain_053 | nor2b_2 inv_1 buf_8 mux2_1 | 713.39 | 711.32 | -0.29 | 712.51 | -0.12 |
| chain_054 | inv_1 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 680.49 | 680.47 | -0.00 | 673.20 | -1.07 |
| chain_055 | inv_1 nor2b_2 buf_8 | 834.92 | 837.64 | +0.33 | 841.12 | +0.74 |
| chain_056 | inv_1 a221oi_1 inv_1 buf_8 xnor2_1 | 316.00 | 317.40 | +0.44 | 311.72 | -1.35 |
| chain_057 | mux2_1 a221oi_1 inv_1 xnor2_1 | 296.91 | 296.60 | -0.10 | 265.82 | -10.47 |
| chain_058 | buf_8 nand3_1 nand3_1 inv_1 | 300.03 | 300.34 | +0.10 | 284.58 | -5.15 |
| chain_059 | nor2b_2 inv_1 mux2_1 buf_8 mux2_1 inv_1 | 534.18 | 533.77 | -0.08 | 533.21 | -0.18 |
| chain_060 | inv_1 buf_8 a221oi_1 inv_1 | 409.33 | 408.62 | -0.17 | 394.10 | -3.72 |
| chain_061 | inv_1 inv_1 nand3_1 | 160.74 | 162.80 | +1.28 | 166.93 | +3.85 |
| chain_062 | nand3_1 inv_1 buf_8 | 322.44 | 322.75 | +0.09 | 310.06 | -3.84 |
| chain_063 | xnor2_1 nand3_1 inv_1 inv_1 inv_1 | 125.26 | 120.91 | -3.47 | 131.33 | +4.85 |
| chain_064 | buf_8 nand3_1 inv_1 | 550.85 | 546.72 | -0.75 | 547.25 | -0.65 |
| chain_065 | nor2b_2 nand3_1 a221oi_1 a221oi_1 | 93.39 | 92.05 | -1.44 | 103.97 | +11.33 |
| chain_066 | mux2_1 nand3_1 nand3_1 inv_1 inv_1 mux2_1 | 228.09 | 226.03 | -0.91 | 211.68 | -7.20 |
| chain_067 | xnor2_1 nand3_1 mux2_1 | 184.46 | 185.13 | +0.36 | 175.53 | -4.84 |
| chain_068 | inv_1 nand3_1 nand3_1 a221oi_1 | 171.82 | 164.34 | -4.35 | 151.85 | -11.62 |
| chain_069 | xnor2_1 a221oi_1 inv_1 | 125.04 | 125.29 | +0.20 | 116.82 | -6.58 |
| chain_070 | a221oi_1 nor2b_2 buf_8 | 516.78 | 516.82 | +0.01 | 497.73 | -3.69 |
| chain_071 | nor2b_2 inv_1 xnor2_1 nor2b_2 buf_8 nand3_1 | 242.74 | 240.94 | -0.74 | 208.54 | -14.09 |
| chain_072 | mux2_1 nor2b_2 mux2_1 buf_8 inv_1 | 483.76 | 483.27 | -0.10 | 474.84 | -1.85 |
| chain_073 | mux2_1 xnor2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 328.89 | 326.62 | -0.69 | 307.78 | -6.42 |
| chain_074 | nand3_1 nand3_1 buf_8 | 386.21 | 386.43 | +0.06 | 373.45 | -3.30 |
| chain_075 | nor2b_2 buf_8 a221oi_1 mux2_1 | 363.77 | 363.16 | -0.17 | 356.45 | -2.01 |
| chain_076 | buf_8 a221oi_1 inv_1 buf_8 inv_1 | 639.58 | 640.50 | +0.14 | 630.98 | -1.34 |
| chain_077 | buf_8 mux2_1 buf_8 xnor2_1 | 1146.39 | 1151.41 | +0.44 | 1141.22 | -0.45 |
| chain_078 | inv_1 mux2_1 a221oi_1 buf_8 xnor2_1 nand3_1 | 183.60 | 181.76 | -1.00 | 165.24 | -10.00 |
| chain_079 | nand3_1 a221oi_1 mux2_1 mux2_1 buf_8 | 378.42 | 379.89 | +0.39 | 364.31 | -3.73 |
| chain_080 | a221oi_1 inv_1 a221oi_1 mux2_1 | 156.38 | 156.43 | +0.03 | 162.57 | +3.96 |
| chain_081 | inv_1 a221oi_1 nor2b_2 | 111.13 | 107.92 | -2.89 | 103.93 | -6.48 |
| chain_082 | buf_8 buf_8 buf_8 | 2705.20 | 2717.73 | +0.46 | 2717.51 | +0.45 |
| chain_083 | nor2b_2 nand3_1 xnor2_1 | 118.06 | 110.25 | -6.61 | 90.23 | -23.58 |
| chain_084 | a221oi_1 xnor2_1 inv_1 buf_8 nand3_1 | 266.08 | 266.15 | +0.03 | 244.79 | -8.00 |
| chain_085 | buf_8 xnor2_1 mux2_1 buf_8 | 901.44 | 901.63 | +0.02 | 893.13 | -0.92 |
| chain_086 | mux2_1 inv_1 nor2b_2 nand3_1 a221oi_1 | 204.06 | 200.19 | -1.89 | 182.66 | -10.48 |
| chain_087 | a221oi_1 buf_8 buf_8 a221oi_1 buf_8 | 379.54 | 374.85 | -1.24 | 360.01 | -5.15 |
| chain_088 | xnor2_1 nor2b_2 xnor2_1 | 444.82 | 442.50 | -0.52 | 426.96 | -4.02 |
| chain_089 | nor2b_2 nand3_1 buf_8 mux2_1 nor2b_2 | 294.70 | 293.02 | -0.57 | 284.49 | -3.46 |
| chain_090 | nor2b_2 mux2_1 nor2b_2 mux2_1 inv_1 | 409.42 | 405.97 | -0.84 | 397.77 | -2.85 |
| chain_091 | xnor2_1 nor2b_2 mux2_1 nor2b_2 inv_1 | 302.54 | 298.81 | -1.23 | 292.49 | -3.32 |
| chain_092 | inv_1 nor2b_2 nor2b_2 | 283.74 | 279.34 | -1.55 | 259.73 | -8.46 |
| chain_093 | nand3_1 mux2_1 buf_8 a221oi_1 nor2b_2 | 223.17 | 219.30 | -1.73 | 208.62 | -6.52 |
| chain_094 | buf_8 xnor2_1 nor2b_2 | 544.71 | 543.21 | -0.27 | 543.95 | -0.14 |
| chain_095 | buf_8 mux2_1 nand3_1 mux2_1 | 308.01 | 305.02 | -0.97 | 286.53 | -6.97 |
| chain_096 | nor2b_2 buf_8 nand3_1 nand3_1 a221oi_1 buf_8 | 420.03 | 417.64 | -0.57 | 415.02 | -1.19 |
| chain_097 | inv_1 nor2b_2 mux2_1 a221oi_1 nand3_1 | 146.51 | 142.23 | -2.92 | 138.34 | -5.58 |
| chain_098 | a221oi_1 inv_1 a221oi_1 inv_1 | 175.10 | 173.27 | -1.04 | 159.19 | -9.09 |
| chain_099 | nor2b_2 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 1229.15 | 1233.88 | +0.39 | 1220.05 | -0.74 |
| chain_100 | a221oi_1 mux2_1 buf_8 | 262.41 | 262.31 | -0.04 | 249.66 | -4.86 |
| chain_101 | nor2b_2 buf_8 mux2_1 inv_1 | 509.30 | 507.53 | -0.35 | 480.95 | -5.57 |
| chain_102 | nand3_1 nor2b_2 nand3_1 | 77.99 | 73.59 | -5.64 | 61.88 | -20.65 |
| chain_103 | xnor2_1 xnor2_1 nand3_1 | 202.59 | 201.45 | -0.56 | 198.07 | -2.23 |
| chain_104 | mux2_1 nand3_1 xnor2_1 a221oi_1 xnor2_1 mux2_1 | 174.07 | 170.87 | -1.84 | 159.58 | -8.33 |
| chain_105 | xnor2_1 a221oi_1 nand3_1 a221oi_1 inv_1 | 119.83 | 116.11 | -3.11 | 90.01 | -24.89 |
| chain_106 | mux2_1 a221oi_1 xnor2_1 nor2b_2 a221oi_1 | 278.12 | 270.14 | -2.87 | 241.24 | -13.26 |
| chain_107 | nor2b_2 a221oi_1 xnor2_1 nor2b_2 | 239.90 | 237.14 | -1.15 | 234.32 | -2.33 |
| chain_108 | xnor2_1 mux2_1 nor2b_2 xnor2_1 mux2_1 nand3_1 | 231.98 | 231.63 | -0.15 | 226.13 | -2.52 |
| chain_109 | buf_8 buf_8 inv_1 buf_8 | 2768.58 | 2782.14 | +0.49 | 2795.92 | +0.99 |
| chain_110 | buf_8 inv_1 a221oi_1 nand3_1 | 194.66 | 191.67 | -1.54 | 182.46 | -6.27 |
| chain_111 | xnor2_1 nand3_1 buf_8 | 366.53 | 364.86 | -0.45 | 368.61 | +0.57 |
| chain_112 | a221oi_1 mux2_1 a221oi_1 a221oi_1 a221oi_1 xnor2_1 | 238.64 | 231.82 | -2.86 | 197.85 | -17.09 |
| chain_113 | nor2b_2 inv_1 nor2b_2 nor2b_2 buf_8 a221oi_1 | 266.27 | 264.30 | -0.74 | 254.00 | -4.61 |
| chain_114 | inv_1 inv_1 nand3_1 nand3_1 nand3_1 | 102.07 | 97.74 | -4.25 | 82.77 | -18.91 |
| chain_115 | nand3_1 buf_8 inv_1 xnor2_1 nor2b_2 | 304.94 | 302.75 | -0.72 | 297.27 | -2.51 |
| chain_116 | xnor2_1 mux2_1 nand3_1 | 226.71 | 225.10 | -0.71 | 200.83 | -11.42 |
| chain_117 | nor2b_2 nor2b_2 xnor2_1 xnor2_1 xnor2_1 | 538.47 | 536.54 | -0.36 | 565.87 | +5.09 |
| chain_118 | inv_1 nor2b_2 buf_8 nand3_1 xnor2_1 mux2_1 | 377.14 | 374.42 | -0.72 | 377.55 | +0.11 |
| chain_119 | a221oi_1 buf_8 nor2b_2 inv_1 a221oi_1 | 399.25 | 397.84 | -0.35 | 382.71 | -4.14 |
