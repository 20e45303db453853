# Chain energies against ngspice, sg13g2_typ

Made by `trawlib study report configs/sg13g2_typ.toml --report reports/sg13g2_typ/chains.md` at commit 57e6479.

The first 120 chains of the committed chain list of 120, each over its 24 vectors at 2 ns spacing, so a sequence of 48 ns. The measured energy is ngspice's integral of the power supplies' current over the sequence times the supply voltage, made by `trawlib study simulate configs/sg13g2_typ.toml -j 3`. The energy that the ideal sources deliver into input pins is not part of it.

The event sum takes the tables of build/lib/trawlib_sg13g2_typ_1p20V_25C.lib event by event, at slews from its own propagation (primary inputs 0.06 ns from 20 % to 80 %) and the load of each net (10 fF on the last output). It adds C times the supply voltage squared for each rising net that a cell drives. Its leakage is the library's leakage of each state over the time the state holds.

OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's zero-delay simulation of the same vectors, `set_input_transition 0.06` and `set_load` of 10 fF on the output. Its design total times the sequence length is its energy.

Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.

| method | median error % | worst error % | worst chain |
|---|---|---|---|
| event sum | 0.81 | +6.49 | chain_063 |
| OpenSTA | 2.08 | +23.40 | chain_065 |

![event sum and OpenSTA against ngspice](chains.png)

| chain | cells | measured fJ | event sum fJ | error % | OpenSTA fJ | error % |
|---|---|---|---|---|---|---|
| chain_000 | nor2b_2 inv_1 a221oi_1 | 158.93 | 155.89 | -1.91 | 149.51 | -5.93 |
| chain_001 | nand3_1 nor2b_2 nor2b_2 nor2b_2 nor2b_2 | 229.46 | 235.30 | +2.55 | 231.29 | +0.80 |
| chain_002 | nand3_1 nand3_1 a221oi_1 buf_8 nand3_1 | 328.06 | 327.47 | -0.18 | 310.04 | -5.49 |
| chain_003 | inv_1 nand3_1 xnor2_1 nand3_1 inv_1 mux2_1 | 237.67 | 244.16 | +2.73 | 231.12 | -2.76 |
| chain_004 | nand3_1 inv_1 mux2_1 | 198.00 | 203.21 | +2.63 | 197.24 | -0.38 |
| chain_005 | mux2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 198.54 | 207.25 | +4.39 | 197.08 | -0.73 |
| chain_006 | buf_8 a221oi_1 inv_1 buf_8 | 417.35 | 424.69 | +1.76 | 425.48 | +1.95 |
| chain_007 | buf_8 a221oi_1 mux2_1 inv_1 | 340.48 | 348.27 | +2.29 | 358.04 | +5.16 |
| chain_008 | nand3_1 nor2b_2 buf_8 nor2b_2 mux2_1 nor2b_2 | 349.99 | 350.84 | +0.24 | 359.43 | +2.70 |
| chain_009 | nor2b_2 nand3_1 xnor2_1 nand3_1 xnor2_1 | 261.27 | 272.61 | +4.34 | 246.10 | -5.80 |
| chain_010 | inv_1 nand3_1 inv_1 xnor2_1 inv_1 | 326.35 | 324.55 | -0.55 | 331.48 | +1.57 |
| chain_011 | buf_8 nand3_1 mux2_1 a221oi_1 xnor2_1 xnor2_1 | 264.14 | 266.05 | +0.72 | 296.33 | +12.19 |
| chain_012 | inv_1 mux2_1 nor2b_2 inv_1 a221oi_1 | 274.70 | 273.88 | -0.30 | 261.96 | -4.64 |
| chain_013 | inv_1 xnor2_1 buf_8 nand3_1 | 582.39 | 582.95 | +0.10 | 580.25 | -0.37 |
| chain_014 | nand3_1 xnor2_1 a221oi_1 | 132.19 | 130.77 | -1.07 | 115.76 | -12.43 |
| chain_015 | nor2b_2 nand3_1 mux2_1 | 148.35 | 145.88 | -1.67 | 150.70 | +1.59 |
| chain_016 | xnor2_1 buf_8 a221oi_1 nor2b_2 | 436.57 | 437.25 | +0.15 | 429.23 | -1.68 |
| chain_017 | mux2_1 mux2_1 mux2_1 | 275.74 | 282.20 | +2.34 | 277.72 | +0.72 |
| chain_018 | a221oi_1 buf_8 nand3_1 xnor2_1 | 419.88 | 416.26 | -0.86 | 396.93 | -5.47 |
| chain_019 | inv_1 nor2b_2 nor2b_2 nand3_1 nor2b_2 inv_1 | 170.23 | 172.55 | +1.37 | 168.85 | -0.81 |
| chain_020 | buf_8 nor2b_2 inv_1 | 554.55 | 558.16 | +0.65 | 556.89 | +0.42 |
| chain_021 | mux2_1 inv_1 nand3_1 nand3_1 inv_1 | 200.82 | 206.11 | +2.64 | 220.46 | +9.78 |
| chain_022 | buf_8 mux2_1 inv_1 buf_8 xnor2_1 | 920.00 | 926.76 | +0.73 | 938.71 | +2.03 |
| chain_023 | a221oi_1 xnor2_1 mux2_1 xnor2_1 xnor2_1 | 538.20 | 535.46 | -0.51 | 555.84 | +3.28 |
| chain_024 | nor2b_2 nand3_1 inv_1 | 189.03 | 191.67 | +1.40 | 185.71 | -1.76 |
| chain_025 | nand3_1 nand3_1 inv_1 nor2b_2 | 119.02 | 112.66 | -5.34 | 110.49 | -7.17 |
| chain_026 | a221oi_1 buf_8 nand3_1 | 209.66 | 209.18 | -0.23 | 206.16 | -1.67 |
| chain_027 | mux2_1 nor2b_2 a221oi_1 | 147.31 | 143.03 | -2.91 | 139.03 | -5.63 |
| chain_028 | mux2_1 xnor2_1 a221oi_1 nor2b_2 inv_1 | 165.18 | 173.99 | +5.34 | 179.97 | +8.96 |
| chain_029 | xnor2_1 nand3_1 inv_1 | 243.73 | 244.67 | +0.39 | 239.78 | -1.62 |
| chain_030 | xnor2_1 a221oi_1 xnor2_1 buf_8 | 676.46 | 678.63 | +0.32 | 682.38 | +0.88 |
| chain_031 | mux2_1 inv_1 xnor2_1 buf_8 xnor2_1 inv_1 | 876.67 | 875.40 | -0.14 | 876.83 | +0.02 |
| chain_032 | nor2b_2 mux2_1 nand3_1 mux2_1 buf_8 | 547.82 | 549.77 | +0.36 | 563.44 | +2.85 |
| chain_033 | mux2_1 nand3_1 mux2_1 nand3_1 | 198.84 | 199.08 | +0.12 | 201.68 | +1.43 |
| chain_034 | nor2b_2 nand3_1 xnor2_1 nand3_1 | 191.64 | 196.23 | +2.39 | 187.96 | -1.92 |
| chain_035 | nor2b_2 a221oi_1 nand3_1 nor2b_2 | 100.51 | 99.70 | -0.81 | 99.58 | -0.93 |
| chain_036 | nand3_1 a221oi_1 a221oi_1 a221oi_1 mux2_1 inv_1 | 140.40 | 146.11 | +4.07 | 133.61 | -4.84 |
| chain_037 | a221oi_1 mux2_1 inv_1 mux2_1 xnor2_1 | 420.98 | 420.71 | -0.07 | 426.76 | +1.37 |
| chain_038 | a221oi_1 buf_8 a221oi_1 mux2_1 | 218.05 | 219.50 | +0.67 | 218.24 | +0.09 |
| chain_039 | inv_1 mux2_1 a221oi_1 a221oi_1 nor2b_2 inv_1 | 159.15 | 159.76 | +0.38 | 167.36 | +5.16 |
| chain_040 | xnor2_1 nor2b_2 a221oi_1 buf_8 buf_8 inv_1 | 597.22 | 596.86 | -0.06 | 594.02 | -0.54 |
| chain_041 | nand3_1 buf_8 mux2_1 buf_8 a221oi_1 | 627.86 | 631.63 | +0.60 | 626.42 | -0.23 |
| chain_042 | mux2_1 buf_8 a221oi_1 | 316.22 | 317.91 | +0.53 | 316.22 | -0.00 |
| chain_043 | mux2_1 inv_1 xnor2_1 inv_1 mux2_1 inv_1 | 539.04 | 540.83 | +0.33 | 537.41 | -0.30 |
| chain_044 | xnor2_1 inv_1 a221oi_1 mux2_1 mux2_1 | 288.20 | 285.73 | -0.86 | 284.00 | -1.46 |
| chain_045 | a221oi_1 buf_8 nor2b_2 nand3_1 mux2_1 | 365.83 | 375.54 | +2.65 | 375.78 | +2.72 |
| chain_046 | xnor2_1 nor2b_2 xnor2_1 | 434.70 | 432.33 | -0.55 | 434.27 | -0.10 |
| chain_047 | buf_8 nor2b_2 nor2b_2 | 464.00 | 462.40 | -0.34 | 455.92 | -1.74 |
| chain_048 | mux2_1 nand3_1 nand3_1 nand3_1 | 109.22 | 104.58 | -4.25 | 98.54 | -9.78 |
| chain_049 | a221oi_1 inv_1 xnor2_1 mux2_1 | 186.15 | 190.91 | +2.56 | 195.21 | +4.87 |
| chain_050 | a221oi_1 nor2b_2 a221oi_1 nand3_1 buf_8 a221oi_1 | 260.61 | 255.81 | -1.84 | 247.16 | -5.16 |
| chain_051 | xnor2_1 buf_8 nand3_1 xnor2_1 a221oi_1 | 286.37 | 288.01 | +0.57 | 266.17 | -7.05 |
| chain_052 | inv_1 a221oi_1 inv_1 | 126.63 | 123.92 | -2.14 | 119.72 | -5.45 |
| chain_053 | nor2b_2 inv_1 buf_8 mux2_1 | 713.39 | 718.04 | +0.65 | 723.86 | +1.47 |
| chain_054 | inv_1 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 680.49 | 684.23 | +0.55 | 682.68 | +0.32 |
| chain_055 | inv_1 nor2b_2 buf_8 | 834.92 | 850.76 | +1.90 | 850.99 | +1.92 |
| chain_056 | inv_1 a221oi_1 inv_1 buf_8 xnor2_1 | 316.00 | 320.77 | +1.51 | 321.78 | +1.83 |
| chain_057 | mux2_1 a221oi_1 inv_1 xnor2_1 | 296.91 | 300.30 | +1.14 | 277.61 | -6.50 |
| chain_058 | buf_8 nand3_1 nand3_1 inv_1 | 300.03 | 304.85 | +1.61 | 298.11 | -0.64 |
| chain_059 | nor2b_2 inv_1 mux2_1 buf_8 mux2_1 inv_1 | 534.18 | 539.25 | +0.95 | 543.54 | +1.75 |
| chain_060 | inv_1 buf_8 a221oi_1 inv_1 | 409.33 | 409.76 | +0.10 | 403.95 | -1.31 |
| chain_061 | inv_1 inv_1 nand3_1 | 160.74 | 164.62 | +2.42 | 176.07 | +9.54 |
| chain_062 | nand3_1 inv_1 buf_8 | 322.44 | 322.77 | +0.10 | 323.31 | +0.27 |
| chain_063 | xnor2_1 nand3_1 inv_1 inv_1 inv_1 | 125.26 | 133.38 | +6.49 | 145.96 | +16.53 |
| chain_064 | buf_8 nand3_1 inv_1 | 550.85 | 553.89 | +0.55 | 557.86 | +1.27 |
| chain_065 | nor2b_2 nand3_1 a221oi_1 a221oi_1 | 93.39 | 95.13 | +1.87 | 115.23 | +23.40 |
| chain_066 | mux2_1 nand3_1 nand3_1 inv_1 inv_1 mux2_1 | 228.09 | 229.56 | +0.64 | 222.47 | -2.46 |
| chain_067 | xnor2_1 nand3_1 mux2_1 | 184.46 | 192.26 | +4.23 | 188.38 | +2.13 |
| chain_068 | inv_1 nand3_1 nand3_1 a221oi_1 | 171.82 | 172.93 | +0.64 | 166.28 | -3.22 |
| chain_069 | xnor2_1 a221oi_1 inv_1 | 125.04 | 127.62 | +2.06 | 127.82 | +2.22 |
| chain_070 | a221oi_1 nor2b_2 buf_8 | 516.78 | 516.84 | +0.01 | 508.80 | -1.54 |
| chain_071 | nor2b_2 inv_1 xnor2_1 nor2b_2 buf_8 nand3_1 | 242.74 | 240.96 | -0.74 | 222.56 | -8.32 |
| chain_072 | mux2_1 nor2b_2 mux2_1 buf_8 inv_1 | 483.76 | 485.54 | +0.37 | 483.42 | -0.07 |
| chain_073 | mux2_1 xnor2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 328.89 | 335.12 | +1.90 | 322.55 | -1.93 |
| chain_074 | nand3_1 nand3_1 buf_8 | 386.21 | 391.78 | +1.44 | 387.17 | +0.25 |
| chain_075 | nor2b_2 buf_8 a221oi_1 mux2_1 | 363.77 | 368.49 | +1.30 | 370.14 | +1.75 |
| chain_076 | buf_8 a221oi_1 inv_1 buf_8 inv_1 | 639.58 | 641.66 | +0.33 | 641.13 | +0.24 |
| chain_077 | buf_8 mux2_1 buf_8 xnor2_1 | 1146.39 | 1158.11 | +1.02 | 1149.00 | +0.23 |
| chain_078 | inv_1 mux2_1 a221oi_1 buf_8 xnor2_1 nand3_1 | 183.60 | 185.08 | +0.81 | 178.49 | -2.79 |
| chain_079 | nand3_1 a221oi_1 mux2_1 mux2_1 buf_8 | 378.42 | 388.77 | +2.73 | 381.51 | +0.82 |
| chain_080 | a221oi_1 inv_1 a221oi_1 mux2_1 | 156.38 | 161.32 | +3.16 | 175.16 | +12.01 |
| chain_081 | inv_1 a221oi_1 nor2b_2 | 111.13 | 112.25 | +1.00 | 117.22 | +5.48 |
| chain_082 | buf_8 buf_8 buf_8 | 2705.20 | 2717.84 | +0.47 | 2717.64 | +0.46 |
| chain_083 | nor2b_2 nand3_1 xnor2_1 | 118.07 | 111.19 | -5.82 | 105.56 | -10.60 |
| chain_084 | a221oi_1 xnor2_1 inv_1 buf_8 nand3_1 | 266.08 | 269.45 | +1.27 | 257.10 | -3.37 |
| chain_085 | buf_8 xnor2_1 mux2_1 buf_8 | 901.44 | 903.65 | +0.24 | 899.95 | -0.16 |
| chain_086 | mux2_1 inv_1 nor2b_2 nand3_1 a221oi_1 | 204.05 | 204.12 | +0.03 | 197.09 | -3.41 |
| chain_087 | a221oi_1 buf_8 buf_8 a221oi_1 buf_8 | 379.54 | 376.01 | -0.93 | 371.20 | -2.20 |
| chain_088 | xnor2_1 nor2b_2 xnor2_1 | 444.82 | 442.49 | -0.53 | 431.29 | -3.04 |
| chain_089 | nor2b_2 nand3_1 buf_8 mux2_1 nor2b_2 | 294.70 | 294.62 | -0.03 | 296.99 | +0.78 |
| chain_090 | nor2b_2 mux2_1 nor2b_2 mux2_1 inv_1 | 409.42 | 410.44 | +0.25 | 411.58 | +0.53 |
| chain_091 | xnor2_1 nor2b_2 mux2_1 nor2b_2 inv_1 | 302.54 | 319.63 | +5.65 | 317.09 | +4.81 |
| chain_092 | inv_1 nor2b_2 nor2b_2 | 283.73 | 282.64 | -0.39 | 266.87 | -5.94 |
| chain_093 | nand3_1 mux2_1 buf_8 a221oi_1 nor2b_2 | 223.17 | 224.16 | +0.44 | 224.42 | +0.56 |
| chain_094 | buf_8 xnor2_1 nor2b_2 | 544.71 | 546.50 | +0.33 | 551.13 | +1.18 |
| chain_095 | buf_8 mux2_1 nand3_1 mux2_1 | 308.01 | 308.36 | +0.11 | 298.31 | -3.15 |
| chain_096 | nor2b_2 buf_8 nand3_1 nand3_1 a221oi_1 buf_8 | 420.03 | 422.90 | +0.68 | 431.07 | +2.63 |
| chain_097 | inv_1 nor2b_2 mux2_1 a221oi_1 nand3_1 | 146.51 | 150.90 | +2.99 | 153.04 | +4.45 |
| chain_098 | a221oi_1 inv_1 a221oi_1 inv_1 | 175.10 | 175.59 | +0.28 | 169.89 | -2.98 |
| chain_099 | nor2b_2 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 1229.15 | 1237.24 | +0.66 | 1230.70 | +0.13 |
| chain_100 | a221oi_1 mux2_1 buf_8 | 262.41 | 262.97 | +0.21 | 262.26 | -0.06 |
| chain_101 | nor2b_2 buf_8 mux2_1 inv_1 | 509.30 | 510.72 | +0.28 | 492.32 | -3.33 |
| chain_102 | nand3_1 nor2b_2 nand3_1 | 77.99 | 75.39 | -3.34 | 74.71 | -4.20 |
| chain_103 | xnor2_1 xnor2_1 nand3_1 | 202.59 | 212.10 | +4.70 | 211.93 | +4.61 |
| chain_104 | mux2_1 nand3_1 xnor2_1 a221oi_1 xnor2_1 mux2_1 | 174.07 | 178.56 | +2.58 | 171.98 | -1.21 |
| chain_105 | xnor2_1 a221oi_1 nand3_1 a221oi_1 inv_1 | 119.83 | 124.38 | +3.79 | 105.00 | -12.38 |
| chain_106 | mux2_1 a221oi_1 xnor2_1 nor2b_2 a221oi_1 | 278.12 | 276.07 | -0.73 | 251.80 | -9.46 |
| chain_107 | nor2b_2 a221oi_1 xnor2_1 nor2b_2 | 239.90 | 241.48 | +0.66 | 245.30 | +2.25 |
| chain_108 | xnor2_1 mux2_1 nor2b_2 xnor2_1 mux2_1 nand3_1 | 231.98 | 244.38 | +5.34 | 243.63 | +5.02 |
| chain_109 | buf_8 buf_8 inv_1 buf_8 | 2768.58 | 2782.31 | +0.50 | 2796.11 | +0.99 |
| chain_110 | buf_8 inv_1 a221oi_1 nand3_1 | 194.66 | 199.48 | +2.47 | 193.78 | -0.45 |
| chain_111 | xnor2_1 nand3_1 buf_8 | 366.53 | 375.55 | +2.46 | 382.59 | +4.38 |
| chain_112 | a221oi_1 mux2_1 a221oi_1 a221oi_1 a221oi_1 xnor2_1 | 238.64 | 234.50 | -1.74 | 208.44 | -12.65 |
| chain_113 | nor2b_2 inv_1 nor2b_2 nor2b_2 buf_8 a221oi_1 | 266.27 | 270.89 | +1.73 | 271.05 | +1.80 |
| chain_114 | inv_1 inv_1 nand3_1 nand3_1 nand3_1 | 102.07 | 104.90 | +2.77 | 98.82 | -3.19 |
| chain_115 | nand3_1 buf_8 inv_1 xnor2_1 nor2b_2 | 304.94 | 302.77 | -0.71 | 308.15 | +1.05 |
| chain_116 | xnor2_1 mux2_1 nand3_1 | 226.71 | 226.79 | +0.03 | 211.71 | -6.62 |
| chain_117 | nor2b_2 nor2b_2 xnor2_1 xnor2_1 xnor2_1 | 538.47 | 539.86 | +0.26 | 574.31 | +6.66 |
| chain_118 | inv_1 nor2b_2 buf_8 nand3_1 xnor2_1 mux2_1 | 377.14 | 382.17 | +1.33 | 387.85 | +2.84 |
| chain_119 | a221oi_1 buf_8 nor2b_2 inv_1 a221oi_1 | 399.25 | 397.87 | -0.35 | 392.30 | -1.74 |
