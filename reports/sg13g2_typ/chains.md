# Chain energies against ngspice, sg13g2_typ

Made by `trawlib study report configs/sg13g2_typ.toml --report reports/sg13g2_typ/chains.md` at commit 3aeb06a.

The first 120 chains of the committed chain list of 120, each over its 24 vectors at 2 ns spacing, so a sequence of 48 ns. The measured energy is ngspice's integral of the VDD supply over the sequence, made by `trawlib study simulate configs/sg13g2_typ.toml -j 4`. The energy that the ideal sources deliver into input pins is not part of it.

The event sum takes the tables of build/lib/trawlib_sg13g2_typ_1p20V_25C.lib event by event, at slews from its own propagation (primary inputs 0.06 ns from 20 % to 80 %) and the load of each net (10 fF on the last output). It adds C times VDD squared for each rising net that a cell drives. Leakage is 0 in it because the library has no leakage yet.

OpenSTA 3.1.0 ran `report_power` on each chain's Verilog with `read_vcd` of a VCD written from trawlib's zero-delay simulation of the same vectors, `set_input_transition 0.06` and `set_load` of 10 fF on the output. Its design total times the sequence length is its energy.

Errors are (predicted - measured) / measured. The median and the worst are of their absolute values.

| method | median error % | worst error % | worst chain |
|---|---|---|---|
| event sum | 0.81 | +6.47 | chain_063 |
| OpenSTA | 2.07 | +23.36 | chain_065 |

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
| chain_030 | xnor2_1 a221oi_1 xnor2_1 buf_8 | 676.46 | 678.58 | +0.31 | 682.33 | +0.87 |
| chain_031 | mux2_1 inv_1 xnor2_1 buf_8 xnor2_1 inv_1 | 876.67 | 875.34 | -0.15 | 876.76 | +0.01 |
| chain_032 | nor2b_2 mux2_1 nand3_1 mux2_1 buf_8 | 547.82 | 549.71 | +0.35 | 563.38 | +2.84 |
| chain_033 | mux2_1 nand3_1 mux2_1 nand3_1 | 198.84 | 199.06 | +0.11 | 201.65 | +1.41 |
| chain_034 | nor2b_2 nand3_1 xnor2_1 nand3_1 | 191.64 | 196.20 | +2.38 | 187.94 | -1.93 |
| chain_035 | nor2b_2 a221oi_1 nand3_1 nor2b_2 | 100.51 | 99.66 | -0.84 | 99.55 | -0.96 |
| chain_036 | nand3_1 a221oi_1 a221oi_1 a221oi_1 mux2_1 inv_1 | 140.40 | 146.07 | +4.04 | 133.57 | -4.86 |
| chain_037 | a221oi_1 mux2_1 inv_1 mux2_1 xnor2_1 | 420.98 | 420.67 | -0.07 | 426.73 | +1.36 |
| chain_038 | a221oi_1 buf_8 a221oi_1 mux2_1 | 218.05 | 219.44 | +0.64 | 218.19 | +0.06 |
| chain_039 | inv_1 mux2_1 a221oi_1 a221oi_1 nor2b_2 inv_1 | 159.15 | 159.72 | +0.36 | 167.32 | +5.13 |
| chain_040 | xnor2_1 nor2b_2 a221oi_1 buf_8 buf_8 inv_1 | 597.22 | 596.78 | -0.07 | 593.94 | -0.55 |
| chain_041 | nand3_1 buf_8 mux2_1 buf_8 a221oi_1 | 627.86 | 631.54 | +0.59 | 626.34 | -0.24 |
| chain_042 | mux2_1 buf_8 a221oi_1 | 316.22 | 317.86 | +0.52 | 316.17 | -0.02 |
| chain_043 | mux2_1 inv_1 xnor2_1 inv_1 mux2_1 inv_1 | 539.04 | 540.79 | +0.32 | 537.37 | -0.31 |
| chain_044 | xnor2_1 inv_1 a221oi_1 mux2_1 mux2_1 | 288.20 | 285.69 | -0.87 | 283.96 | -1.47 |
| chain_045 | a221oi_1 buf_8 nor2b_2 nand3_1 mux2_1 | 365.83 | 375.47 | +2.64 | 375.72 | +2.70 |
| chain_046 | xnor2_1 nor2b_2 xnor2_1 | 434.70 | 432.30 | -0.55 | 434.25 | -0.10 |
| chain_047 | buf_8 nor2b_2 nor2b_2 | 464.00 | 462.35 | -0.36 | 455.87 | -1.75 |
| chain_048 | mux2_1 nand3_1 nand3_1 nand3_1 | 109.22 | 104.56 | -4.27 | 98.51 | -9.81 |
| chain_049 | a221oi_1 inv_1 xnor2_1 mux2_1 | 186.15 | 190.88 | +2.54 | 195.18 | +4.85 |
| chain_050 | a221oi_1 nor2b_2 a221oi_1 nand3_1 buf_8 a221oi_1 | 260.61 | 255.75 | -1.86 | 247.10 | -5.18 |
| chain_051 | xnor2_1 buf_8 nand3_1 xnor2_1 a221oi_1 | 286.37 | 287.95 | +0.55 | 266.11 | -7.07 |
| chain_052 | inv_1 a221oi_1 inv_1 | 126.63 | 123.90 | -2.15 | 119.71 | -5.46 |
| chain_053 | nor2b_2 inv_1 buf_8 mux2_1 | 713.39 | 717.99 | +0.64 | 723.81 | +1.46 |
| chain_054 | inv_1 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 680.49 | 684.14 | +0.54 | 682.59 | +0.31 |
| chain_055 | inv_1 nor2b_2 buf_8 | 834.92 | 850.71 | +1.89 | 850.95 | +1.92 |
| chain_056 | inv_1 a221oi_1 inv_1 buf_8 xnor2_1 | 316.00 | 320.72 | +1.50 | 321.73 | +1.81 |
| chain_057 | mux2_1 a221oi_1 inv_1 xnor2_1 | 296.91 | 300.27 | +1.13 | 277.58 | -6.51 |
| chain_058 | buf_8 nand3_1 nand3_1 inv_1 | 300.03 | 304.81 | +1.59 | 298.07 | -0.66 |
| chain_059 | nor2b_2 inv_1 mux2_1 buf_8 mux2_1 inv_1 | 534.18 | 539.17 | +0.94 | 543.47 | +1.74 |
| chain_060 | inv_1 buf_8 a221oi_1 inv_1 | 409.33 | 409.71 | +0.09 | 403.91 | -1.32 |
| chain_061 | inv_1 inv_1 nand3_1 | 160.74 | 164.61 | +2.41 | 176.06 | +9.53 |
| chain_062 | nand3_1 inv_1 buf_8 | 322.44 | 322.73 | +0.09 | 323.27 | +0.26 |
| chain_063 | xnor2_1 nand3_1 inv_1 inv_1 inv_1 | 125.26 | 133.36 | +6.47 | 145.94 | +16.51 |
| chain_064 | buf_8 nand3_1 inv_1 | 550.85 | 553.85 | +0.54 | 557.82 | +1.27 |
| chain_065 | nor2b_2 nand3_1 a221oi_1 a221oi_1 | 93.39 | 95.10 | +1.84 | 115.21 | +23.36 |
| chain_066 | mux2_1 nand3_1 nand3_1 inv_1 inv_1 mux2_1 | 228.09 | 229.52 | +0.63 | 222.43 | -2.48 |
| chain_067 | xnor2_1 nand3_1 mux2_1 | 184.46 | 192.23 | +4.22 | 188.36 | +2.12 |
| chain_068 | inv_1 nand3_1 nand3_1 a221oi_1 | 171.82 | 172.91 | +0.63 | 166.26 | -3.24 |
| chain_069 | xnor2_1 a221oi_1 inv_1 | 125.04 | 127.60 | +2.05 | 127.80 | +2.21 |
| chain_070 | a221oi_1 nor2b_2 buf_8 | 516.78 | 516.79 | +0.00 | 508.75 | -1.55 |
| chain_071 | nor2b_2 inv_1 xnor2_1 nor2b_2 buf_8 nand3_1 | 242.74 | 240.89 | -0.76 | 222.49 | -8.34 |
| chain_072 | mux2_1 nor2b_2 mux2_1 buf_8 inv_1 | 483.76 | 485.47 | +0.35 | 483.35 | -0.08 |
| chain_073 | mux2_1 xnor2_1 nand3_1 nand3_1 buf_8 nor2b_2 | 328.89 | 335.06 | +1.88 | 322.49 | -1.95 |
| chain_074 | nand3_1 nand3_1 buf_8 | 386.21 | 391.74 | +1.43 | 387.13 | +0.24 |
| chain_075 | nor2b_2 buf_8 a221oi_1 mux2_1 | 363.77 | 368.43 | +1.28 | 370.08 | +1.74 |
| chain_076 | buf_8 a221oi_1 inv_1 buf_8 inv_1 | 639.58 | 641.59 | +0.31 | 641.06 | +0.23 |
| chain_077 | buf_8 mux2_1 buf_8 xnor2_1 | 1146.39 | 1158.03 | +1.02 | 1148.92 | +0.22 |
| chain_078 | inv_1 mux2_1 a221oi_1 buf_8 xnor2_1 nand3_1 | 183.60 | 185.02 | +0.77 | 178.42 | -2.82 |
| chain_079 | nand3_1 a221oi_1 mux2_1 mux2_1 buf_8 | 378.42 | 388.70 | +2.72 | 381.45 | +0.80 |
| chain_080 | a221oi_1 inv_1 a221oi_1 mux2_1 | 156.38 | 161.29 | +3.14 | 175.14 | +11.99 |
| chain_081 | inv_1 a221oi_1 nor2b_2 | 111.13 | 112.23 | +0.99 | 117.21 | +5.47 |
| chain_082 | buf_8 buf_8 buf_8 | 2705.20 | 2717.75 | +0.46 | 2717.55 | +0.46 |
| chain_083 | nor2b_2 nand3_1 xnor2_1 | 118.07 | 111.17 | -5.84 | 105.53 | -10.61 |
| chain_084 | a221oi_1 xnor2_1 inv_1 buf_8 nand3_1 | 266.08 | 269.40 | +1.25 | 257.05 | -3.39 |
| chain_085 | buf_8 xnor2_1 mux2_1 buf_8 | 901.44 | 903.57 | +0.24 | 899.88 | -0.17 |
| chain_086 | mux2_1 inv_1 nor2b_2 nand3_1 a221oi_1 | 204.05 | 204.09 | +0.02 | 197.06 | -3.43 |
| chain_087 | a221oi_1 buf_8 buf_8 a221oi_1 buf_8 | 379.54 | 375.90 | -0.96 | 371.08 | -2.23 |
| chain_088 | xnor2_1 nor2b_2 xnor2_1 | 444.82 | 442.46 | -0.53 | 431.26 | -3.05 |
| chain_089 | nor2b_2 nand3_1 buf_8 mux2_1 nor2b_2 | 294.70 | 294.55 | -0.05 | 296.93 | +0.76 |
| chain_090 | nor2b_2 mux2_1 nor2b_2 mux2_1 inv_1 | 409.42 | 410.40 | +0.24 | 411.54 | +0.52 |
| chain_091 | xnor2_1 nor2b_2 mux2_1 nor2b_2 inv_1 | 302.54 | 319.59 | +5.64 | 317.05 | +4.80 |
| chain_092 | inv_1 nor2b_2 nor2b_2 | 283.73 | 282.62 | -0.39 | 266.85 | -5.95 |
| chain_093 | nand3_1 mux2_1 buf_8 a221oi_1 nor2b_2 | 223.17 | 224.10 | +0.41 | 224.36 | +0.53 |
| chain_094 | buf_8 xnor2_1 nor2b_2 | 544.71 | 546.45 | +0.32 | 551.08 | +1.17 |
| chain_095 | buf_8 mux2_1 nand3_1 mux2_1 | 308.01 | 308.30 | +0.09 | 298.25 | -3.17 |
| chain_096 | nor2b_2 buf_8 nand3_1 nand3_1 a221oi_1 buf_8 | 420.03 | 422.80 | +0.66 | 430.97 | +2.61 |
| chain_097 | inv_1 nor2b_2 mux2_1 a221oi_1 nand3_1 | 146.51 | 150.86 | +2.97 | 153.00 | +4.43 |
| chain_098 | a221oi_1 inv_1 a221oi_1 inv_1 | 175.10 | 175.57 | +0.27 | 169.87 | -2.99 |
| chain_099 | nor2b_2 xnor2_1 buf_8 buf_8 xnor2_1 a221oi_1 | 1229.15 | 1237.14 | +0.65 | 1230.61 | +0.12 |
| chain_100 | a221oi_1 mux2_1 buf_8 | 262.41 | 262.93 | +0.20 | 262.22 | -0.07 |
| chain_101 | nor2b_2 buf_8 mux2_1 inv_1 | 509.30 | 510.67 | +0.27 | 492.27 | -3.34 |
| chain_102 | nand3_1 nor2b_2 nand3_1 | 77.99 | 75.37 | -3.36 | 74.70 | -4.22 |
| chain_103 | xnor2_1 xnor2_1 nand3_1 | 202.59 | 212.08 | +4.69 | 211.91 | +4.60 |
| chain_104 | mux2_1 nand3_1 xnor2_1 a221oi_1 xnor2_1 mux2_1 | 174.07 | 178.51 | +2.55 | 171.92 | -1.24 |
| chain_105 | xnor2_1 a221oi_1 nand3_1 a221oi_1 inv_1 | 119.83 | 124.35 | +3.77 | 104.97 | -12.41 |
| chain_106 | mux2_1 a221oi_1 xnor2_1 nor2b_2 a221oi_1 | 278.12 | 276.03 | -0.75 | 251.75 | -9.48 |
| chain_107 | nor2b_2 a221oi_1 xnor2_1 nor2b_2 | 239.90 | 241.44 | +0.64 | 245.27 | +2.24 |
| chain_108 | xnor2_1 mux2_1 nor2b_2 xnor2_1 mux2_1 nand3_1 | 231.98 | 244.33 | +5.32 | 243.58 | +5.00 |
| chain_109 | buf_8 buf_8 inv_1 buf_8 | 2768.58 | 2782.22 | +0.49 | 2796.01 | +0.99 |
| chain_110 | buf_8 inv_1 a221oi_1 nand3_1 | 194.66 | 199.43 | +2.45 | 193.73 | -0.48 |
| chain_111 | xnor2_1 nand3_1 buf_8 | 366.53 | 375.51 | +2.45 | 382.55 | +4.37 |
| chain_112 | a221oi_1 mux2_1 a221oi_1 a221oi_1 a221oi_1 xnor2_1 | 238.64 | 234.45 | -1.76 | 208.40 | -12.67 |
| chain_113 | nor2b_2 inv_1 nor2b_2 nor2b_2 buf_8 a221oi_1 | 266.27 | 270.82 | +1.71 | 270.98 | +1.77 |
| chain_114 | inv_1 inv_1 nand3_1 nand3_1 nand3_1 | 102.07 | 104.88 | +2.75 | 98.80 | -3.20 |
| chain_115 | nand3_1 buf_8 inv_1 xnor2_1 nor2b_2 | 304.94 | 302.71 | -0.73 | 308.10 | +1.04 |
| chain_116 | xnor2_1 mux2_1 nand3_1 | 226.71 | 226.77 | +0.02 | 211.68 | -6.63 |
| chain_117 | nor2b_2 nor2b_2 xnor2_1 xnor2_1 xnor2_1 | 538.47 | 539.82 | +0.25 | 574.27 | +6.65 |
| chain_118 | inv_1 nor2b_2 buf_8 nand3_1 xnor2_1 mux2_1 | 377.14 | 382.10 | +1.31 | 387.78 | +2.82 |
| chain_119 | a221oi_1 buf_8 nor2b_2 inv_1 a221oi_1 | 399.25 | 397.81 | -0.36 | 392.24 | -1.75 |
