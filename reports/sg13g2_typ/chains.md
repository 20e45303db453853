# Chain energies against ngspice, sg13g2_typ

Made by `trawlib study report configs/sg13g2_typ.toml --report reports/sg13g2_typ/chains.md` at commit 4bdcd04.

The first 120 chains of the committed chain list of 120, each over its 24 vectors at 2 ns spacing, so a sequence of 48 ns. The measured energy is ngspice's integral of the power supplies' current over the sequence times the supply voltage, made by `trawlib study simulate configs/sg13g2_typ.toml -j 4`. The energy that the ideal sources deliver into input pins is not part of it.

The event sum takes the tables of build/lib/trawlib_sg13g2_typ_1p20V_25C.lib event by event, at slews from its own propagation (primary inputs 0.06 ns from 20 % to 80 %) and the load of each net (10 fF on the last output). It adds C times the supply voltage squared for each rising net that a cell drives. Its leakage is the library's leakage of each state over the time the state holds.

OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's zero-delay simulation of the same vectors, `set_input_transition 0.06` and `set_load` of 10 fF on the output. Its design total times the sequence length is its energy.

Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.

| method | median error % | worst error % | worst chain |
|---|---|---|---|
| event sum | 0.85 | +6.17 | chain_063 |
| OpenSTA | 4.53 | +37.49 | chain_065 |

![event sum and OpenSTA against ngspice](chains.png)

| chain | cells | measured fJ | event sum fJ | error % | OpenSTA fJ | error % |
|---|---|---|---|---|---|---|
| chain_000 | nor2b_2 inv_1 a221oi_1 | 158.93 | 155.60 | -2.09 | 161.90 | +1.87 |
| chain_001 | nand3_1 nor2b_2 nor2b_2 nor2b_2 nor2b_2 | 229.46 | 234.66 | +2.27 | 245.07 | +6.80 |
| chain_002 | nand3_1 nand3_1 a221oi_1 buf_8 nand3_1 | 328.06 | 326.94 | -0.34 | 321.93 | -1.87 |
| chain_003 | inv_1 nand3_1 xnor2_1 nand3_1 inv_1 mux2_1 | 237.67 | 243.83 | +2.59 | 242.16 | +1.89 |
| chain_004 | nand3_1 inv_1 mux2_1 | 198.00 | 202.92 | +2.48 | 210.56 | +6.34 |
| chain_005 | mux2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 198.54 | 206.98 | +4.25 | 212.37 | +6.97 |
| chain_006 | buf_8 a221oi_1 inv_1 buf_8 | 417.35 | 424.64 | +1.75 | 445.23 | +6.68 |
| chain_007 | buf_8 a221oi_1 mux2_1 inv_1 | 340.48 | 347.94 | +2.19 | 374.28 | +9.93 |
| chain_008 | nand3_1 nor2b_2 buf_8 nor2b_2 mux2_1 nor2b_2 | 349.99 | 350.49 | +0.14 | 373.24 | +6.64 |
| chain_009 | nor2b_2 nand3_1 xnor2_1 nand3_1 xnor2_1 | 261.27 | 272.10 | +4.14 | 256.68 | -1.76 |
| chain_010 | inv_1 nand3_1 inv_1 xnor2_1 inv_1 | 326.35 | 324.47 | -0.58 | 344.01 | +5.41 |
| chain_011 | buf_8 nand3_1 mux2_1 a221oi_1 xnor2_1 xnor2_1 | 264.14 | 265.73 | +0.60 | 311.41 | +17.90 |
| chain_012 | inv_1 mux2_1 nor2b_2 inv_1 a221oi_1 | 274.70 | 273.54 | -0.42 | 275.57 | +0.32 |
| chain_013 | inv_1 xnor2_1 buf_8 nand3_1 | 582.39 | 583.18 | +0.14 | 592.52 | +1.74 |
| chain_014 | nand3_1 xnor2_1 a221oi_1 | 132.19 | 130.67 | -1.15 | 128.40 | -2.86 |
| chain_015 | nor2b_2 nand3_1 mux2_1 | 148.35 | 145.69 | -1.79 | 165.47 | +11.54 |
| chain_016 | xnor2_1 buf_8 a221oi_1 nor2b_2 | 436.57 | 437.39 | +0.19 | 443.85 | +1.67 |
| chain_017 | mux2_1 mux2_1 mux2_1 | 275.74 | 281.95 | +2.25 | 292.11 | +5.94 |
| chain_018 | a221oi_1 buf_8 nand3_1 xnor2_1 | 419.88 | 415.76 | -0.98 | 409.20 | -2.54 |
| chain_019 | inv_1 nor2b_2 nor2b_2 nand3_1 nor2b_2 inv_1 | 170.23 | 172.10 | +1.10 | 182.53 | +7.23 |
| chain_020 | buf_8 nor2b_2 inv_1 | 554.55 | 557.00 | +0.44 | 578.23 | +4.27 |
| chain_021 | mux2_1 inv_1 nand3_1 nand3_1 inv_1 | 200.82 | 205.56 | +2.36 | 234.62 | +16.83 |
| chain_022 | buf_8 mux2_1 inv_1 buf_8 xnor2_1 | 920.00 | 926.21 | +0.67 | 960.00 | +4.35 |
| chain_023 | a221oi_1 xnor2_1 mux2_1 xnor2_1 xnor2_1 | 538.20 | 535.20 | -0.56 | 567.53 | +5.45 |
| chain_024 | nor2b_2 nand3_1 inv_1 | 189.03 | 191.44 | +1.27 | 200.37 | +6.00 |
| chain_025 | nand3_1 nand3_1 inv_1 nor2b_2 | 119.02 | 112.52 | -5.46 | 124.44 | +4.55 |
| chain_026 | a221oi_1 buf_8 nand3_1 | 209.66 | 208.76 | -0.43 | 218.02 | +3.99 |
| chain_027 | mux2_1 nor2b_2 a221oi_1 | 147.31 | 142.92 | -2.98 | 153.13 | +3.94 |
| chain_028 | mux2_1 xnor2_1 a221oi_1 nor2b_2 inv_1 | 165.18 | 173.68 | +5.15 | 192.61 | +16.61 |
| chain_029 | xnor2_1 nand3_1 inv_1 | 243.73 | 244.53 | +0.33 | 251.69 | +3.27 |
| chain_030 | xnor2_1 a221oi_1 xnor2_1 buf_8 | 676.46 | 679.84 | +0.50 | 695.52 | +2.82 |
| chain_031 | mux2_1 inv_1 xnor2_1 buf_8 xnor2_1 inv_1 | 876.67 | 875.72 | -0.11 | 890.83 | +1.62 |
| chain_032 | nor2b_2 mux2_1 nand3_1 mux2_1 buf_8 | 547.82 | 549.72 | +0.35 | 578.69 | +5.64 |
| chain_033 | mux2_1 nand3_1 mux2_1 nand3_1 | 198.84 | 198.78 | -0.03 | 216.65 | +8.96 |
| chain_034 | nor2b_2 nand3_1 xnor2_1 nand3_1 | 191.64 | 195.99 | +2.27 | 203.37 | +6.12 |
| chain_035 | nor2b_2 a221oi_1 nand3_1 nor2b_2 | 100.51 | 99.52 | -0.99 | 113.88 | +13.30 |
| chain_036 | nand3_1 a221oi_1 a221oi_1 a221oi_1 mux2_1 inv_1 | 140.40 | 145.91 | +3.92 | 145.83 | +3.87 |
| chain_037 | a221oi_1 mux2_1 inv_1 mux2_1 xnor2_1 | 420.98 | 420.25 | -0.17 | 439.93 | +4.50 |
| chain_038 | a221oi_1 buf_8 a221oi_1 mux2_1 | 218.05 | 219.49 | +0.66 | 231.97 | +6.39 |
| chain_039 | inv_1 mux2_1 a221oi_1 a221oi_1 nor2b_2 inv_1 | 159.15 | 159.49 | +0.21 | 180.01 | +13.11 |
| chain_040 | xnor2_1 nor2b_2 a221oi_1 buf_8 buf_8 inv_1 | 597.22 | 595.86 | -0.23 | 606.45 | +1.55 |
| chain_041 | nand3_1 buf_8 mux2_1 buf_8 a221oi_1 | 627.86 | 631.51 | +0.58 | 641.40 | +2.16 |
| chain_042 | mux2_1 buf_8 a221oi_1 | 316.22 | 317.78 | +0.49 | 331.07 | +4.69 |
| chain_043 | mux2_1 inv_1 xnor2_1 inv_1 mux2_1 inv_1 | 539.04 | 540.11 | +0.20 | 552.06 | +2.41 |
| chain_044 | xnor2_1 inv_1 a221oi_1 mux2_1 mux2_1 | 288.20 | 285.47 | -0.95 | 297.27 | +3.15 |
| chain_045 | a221oi_1 buf_8 nor2b_2 nand3_1 mux2_1 | 365.83 | 374.51 | +2.37 | 387.42 | +5.90 |
| chain_046 | xnor2_1 nor2b_2 xnor2_1 | 434.70 | 432.23 | -0.57 | 448.30 | +3.13 |
| chain_047 | buf_8 nor2b_2 nor2b_2 | 464.00 | 461.91 | -0.45 | 480.96 | +3.65 |
| chain_048 | mux2_1 nand3_1 nand3_1 nand3_1 | 109.22 | 104.46 | -4.36 | 112.06 | +2.60 |
| chain_049 | a221oi_1 inv_1 xnor2_1 mux2_1 | 186.15 | 190.75 | +2.47 | 207.63 | +11.54 |
| chain_050 | a221oi_1 nor2b_2 a221oi_1 nand3_1 buf_8 a221oi_1 | 260.61 | 255.64 | -1.91 | 259.24 | -0.53 |
| chain_051 | xnor2_1 buf_8 nand3_1 xnor2_1 a221oi_1 | 286.37 | 288.08 | +0.60 | 277.16 | -3.22 |
| chain_052 | inv_1 a221oi_1 inv_1 | 126.63 | 123.76 | -2.26 | 132.74 | +4.83 |
| chain_053 | nor2b_2 inv_1 buf_8 mux2_1 | 713.39 | 717.58 | +0.59 | 739.36 | +3.64 |
| chain_054 | inv_1 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 680.49 | 683.67 | +0.47 | 696.12 | +2.30 |
| chain_055 | inv_1 nor2b_2 buf_8 | 834.92 | 851.09 | +1.94 | 864.62 | +3.56 |
| chain_056 | inv_1 a221oi_1 inv_1 buf_8 xnor2_1 | 316.00 | 320.62 | +1.46 | 333.79 | +5.63 |
| chain_057 | mux2_1 a221oi_1 inv_1 xnor2_1 | 296.91 | 300.05 | +1.06 | 291.02 | -1.98 |
| chain_058 | buf_8 nand3_1 nand3_1 inv_1 | 300.03 | 304.43 | +1.47 | 318.16 | +6.04 |
| chain_059 | nor2b_2 inv_1 mux2_1 buf_8 mux2_1 inv_1 | 534.18 | 538.75 | +0.86 | 562.25 | +5.26 |
| chain_060 | inv_1 buf_8 a221oi_1 inv_1 | 409.33 | 409.57 | +0.06 | 417.09 | +1.90 |
| chain_061 | inv_1 inv_1 nand3_1 | 160.74 | 164.33 | +2.24 | 186.94 | +16.30 |
| chain_062 | nand3_1 inv_1 buf_8 | 322.44 | 323.05 | +0.19 | 336.03 | +4.21 |
| chain_063 | xnor2_1 nand3_1 inv_1 inv_1 inv_1 | 125.26 | 132.99 | +6.17 | 155.64 | +24.26 |
| chain_064 | buf_8 nand3_1 inv_1 | 550.85 | 553.15 | +0.42 | 582.82 | +5.80 |
| chain_065 | nor2b_2 nand3_1 a221oi_1 a221oi_1 | 93.39 | 95.00 | +1.73 | 128.39 | +37.49 |
| chain_066 | mux2_1 nand3_1 nand3_1 inv_1 inv_1 mux2_1 | 228.09 | 229.18 | +0.48 | 236.10 | +3.51 |
| chain_067 | xnor2_1 nand3_1 mux2_1 | 184.46 | 192.02 | +4.10 | 198.98 | +7.88 |
| chain_068 | inv_1 nand3_1 nand3_1 a221oi_1 | 171.82 | 172.59 | +0.45 | 178.67 | +3.98 |
| chain_069 | xnor2_1 a221oi_1 inv_1 | 125.04 | 127.45 | +1.92 | 138.86 | +11.05 |
| chain_070 | a221oi_1 nor2b_2 buf_8 | 516.78 | 517.13 | +0.07 | 525.00 | +1.59 |
| chain_071 | nor2b_2 inv_1 xnor2_1 nor2b_2 buf_8 nand3_1 | 242.74 | 240.68 | -0.85 | 238.49 | -1.75 |
| chain_072 | mux2_1 nor2b_2 mux2_1 buf_8 inv_1 | 483.76 | 485.11 | +0.28 | 499.02 | +3.15 |
| chain_073 | mux2_1 xnor2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 328.89 | 334.90 | +1.83 | 339.10 | +3.10 |
| chain_074 | nand3_1 nand3_1 buf_8 | 386.21 | 392.25 | +1.56 | 399.82 | +3.53 |
| chain_075 | nor2b_2 buf_8 a221oi_1 mux2_1 | 363.77 | 368.25 | +1.23 | 387.36 | +6.49 |
| chain_076 | buf_8 a221oi_1 inv_1 buf_8 inv_1 | 639.58 | 641.30 | +0.27 | 659.92 | +3.18 |
| chain_077 | buf_8 mux2_1 buf_8 xnor2_1 | 1146.39 | 1157.58 | +0.98 | 1172.29 | +2.26 |
| chain_078 | inv_1 mux2_1 a221oi_1 buf_8 xnor2_1 nand3_1 | 183.60 | 184.75 | +0.63 | 191.97 | +4.56 |
| chain_079 | nand3_1 a221oi_1 mux2_1 mux2_1 buf_8 | 378.42 | 388.72 | +2.72 | 393.95 | +4.10 |
| chain_080 | a221oi_1 inv_1 a221oi_1 mux2_1 | 156.38 | 161.12 | +3.03 | 188.03 | +20.24 |
| chain_081 | inv_1 a221oi_1 nor2b_2 | 111.13 | 112.04 | +0.82 | 130.50 | +17.43 |
| chain_082 | buf_8 buf_8 buf_8 | 2705.20 | 2711.68 | +0.24 | 2753.61 | +1.79 |
| chain_083 | nor2b_2 nand3_1 xnor2_1 | 118.06 | 111.11 | -5.89 | 123.47 | +4.58 |
| chain_084 | a221oi_1 xnor2_1 inv_1 buf_8 nand3_1 | 266.08 | 269.41 | +1.25 | 268.98 | +1.09 |
| chain_085 | buf_8 xnor2_1 mux2_1 buf_8 | 901.44 | 903.84 | +0.27 | 921.53 | +2.23 |
| chain_086 | mux2_1 inv_1 nor2b_2 nand3_1 a221oi_1 | 204.06 | 203.79 | -0.13 | 213.36 | +4.56 |
| chain_087 | a221oi_1 buf_8 buf_8 a221oi_1 buf_8 | 379.54 | 375.56 | -1.05 | 384.05 | +1.19 |
| chain_088 | xnor2_1 nor2b_2 xnor2_1 | 444.82 | 442.62 | -0.49 | 440.99 | -0.86 |
| chain_089 | nor2b_2 nand3_1 buf_8 mux2_1 nor2b_2 | 294.70 | 294.52 | -0.06 | 315.64 | +7.10 |
| chain_090 | nor2b_2 mux2_1 nor2b_2 mux2_1 inv_1 | 409.42 | 409.89 | +0.12 | 426.92 | +4.27 |
| chain_091 | xnor2_1 nor2b_2 mux2_1 nor2b_2 inv_1 | 302.54 | 318.92 | +5.41 | 328.37 | +8.54 |
| chain_092 | inv_1 nor2b_2 nor2b_2 | 283.74 | 282.40 | -0.47 | 281.79 | -0.69 |
| chain_093 | nand3_1 mux2_1 buf_8 a221oi_1 nor2b_2 | 223.17 | 223.93 | +0.34 | 237.16 | +6.27 |
| chain_094 | buf_8 xnor2_1 nor2b_2 | 544.71 | 546.73 | +0.37 | 567.34 | +4.16 |
| chain_095 | buf_8 mux2_1 nand3_1 mux2_1 | 308.01 | 308.08 | +0.02 | 314.61 | +2.14 |
| chain_096 | nor2b_2 buf_8 nand3_1 nand3_1 a221oi_1 buf_8 | 420.03 | 422.52 | +0.59 | 444.35 | +5.79 |
| chain_097 | inv_1 nor2b_2 mux2_1 a221oi_1 nand3_1 | 146.51 | 150.57 | +2.77 | 165.51 | +12.97 |
| chain_098 | a221oi_1 inv_1 a221oi_1 inv_1 | 175.10 | 175.33 | +0.13 | 181.65 | +3.74 |
| chain_099 | nor2b_2 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 1229.15 | 1236.64 | +0.61 | 1246.82 | +1.44 |
| chain_100 | a221oi_1 mux2_1 buf_8 | 262.41 | 263.03 | +0.23 | 276.24 | +5.27 |
| chain_101 | nor2b_2 buf_8 mux2_1 inv_1 | 509.30 | 510.32 | +0.20 | 511.68 | +0.47 |
| chain_102 | nand3_1 nor2b_2 nand3_1 | 77.99 | 75.26 | -3.50 | 88.27 | +13.18 |
| chain_103 | xnor2_1 xnor2_1 nand3_1 | 202.59 | 211.69 | +4.49 | 221.55 | +9.36 |
| chain_104 | mux2_1 nand3_1 xnor2_1 a221oi_1 xnor2_1 mux2_1 | 174.07 | 178.40 | +2.49 | 184.26 | +5.85 |
| chain_105 | xnor2_1 a221oi_1 nand3_1 a221oi_1 inv_1 | 119.83 | 124.24 | +3.67 | 116.09 | -3.12 |
| chain_106 | mux2_1 a221oi_1 xnor2_1 nor2b_2 a221oi_1 | 278.12 | 275.74 | -0.85 | 266.83 | -4.06 |
| chain_107 | nor2b_2 a221oi_1 xnor2_1 nor2b_2 | 239.90 | 241.69 | +0.74 | 258.52 | +7.76 |
| chain_108 | xnor2_1 mux2_1 nor2b_2 xnor2_1 mux2_1 nand3_1 | 231.98 | 244.07 | +5.21 | 256.65 | +10.63 |
| chain_109 | buf_8 buf_8 inv_1 buf_8 | 2768.58 | 2779.80 | +0.41 | 2836.04 | +2.44 |
| chain_110 | buf_8 inv_1 a221oi_1 nand3_1 | 194.66 | 199.16 | +2.31 | 209.05 | +7.39 |
| chain_111 | xnor2_1 nand3_1 buf_8 | 366.53 | 375.84 | +2.54 | 393.49 | +7.36 |
| chain_112 | a221oi_1 mux2_1 a221oi_1 a221oi_1 a221oi_1 xnor2_1 | 238.64 | 234.34 | -1.80 | 221.66 | -7.12 |
| chain_113 | nor2b_2 inv_1 nor2b_2 nor2b_2 buf_8 a221oi_1 | 266.27 | 270.56 | +1.61 | 284.46 | +6.83 |
| chain_114 | inv_1 inv_1 nand3_1 nand3_1 nand3_1 | 102.07 | 104.63 | +2.50 | 110.47 | +8.23 |
| chain_115 | nand3_1 buf_8 inv_1 xnor2_1 nor2b_2 | 304.94 | 302.74 | -0.72 | 323.88 | +6.21 |
| chain_116 | xnor2_1 mux2_1 nand3_1 | 226.71 | 226.54 | -0.08 | 224.79 | -0.85 |
| chain_117 | nor2b_2 nor2b_2 xnor2_1 xnor2_1 xnor2_1 | 538.47 | 539.52 | +0.20 | 587.58 | +9.12 |
| chain_118 | inv_1 nor2b_2 buf_8 nand3_1 xnor2_1 mux2_1 | 377.14 | 381.88 | +1.26 | 400.74 | +6.26 |
| chain_119 | a221oi_1 buf_8 nor2b_2 inv_1 a221oi_1 | 399.25 | 397.28 | -0.49 | 404.65 | +1.35 |
