# Paths with fanout against ngspice, sg13g2_slow

Made by `trawlib check paths configs/sg13g2_slow.toml --fanout -j 2 --report reports/sg13g2_slow/fanout_paths.md` at commit fff58f8.

For each input of each cell of the config and each load below, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of the load's copies of sg13g2_inv_1 and its wire, and the path's name ends in the load. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition of the load (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice. A path passes within 10 % where its nets drive no input pin besides the path's own, and within 20 % where a net of the path also drives input pins off the path (a pin-loaded path), as the bound column says. The kit's own library of the corner is timed by OpenSTA on the same netlist and reported beside, not gated.

| load | receivers | wire fF | transitions ns |
|---|---|---|---|
| into_3_5fF | 3 | 5 | 0.1, 0.5 |
| into_5 | 5 | 0 | 0.1 |

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | bound % | result | kit ns | kit error % | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1_A_into_3_5fF | 0.1 | rise | rise | 0.168181 | 0.151784 | +10.803 | 20 | pass | 0.170331 | +12.220 | 39.271 | 39.206 | +0.16 |
| sg13g2_nand3_1_A_into_3_5fF | 0.1 | fall | fall | 0.276890 | 0.248678 | +11.345 | 20 | pass | 0.276547 | +11.207 | 39.271 | 39.206 | +0.16 |
| sg13g2_nand3_1_A_into_3_5fF | 0.5 | rise | rise | 0.285917 | 0.255656 | +11.837 | 20 | pass | 0.267020 | +4.445 | 39.924 | 39.590 | +0.84 |
| sg13g2_nand3_1_A_into_3_5fF | 0.5 | fall | fall | 0.384059 | 0.340624 | +12.752 | 20 | pass | 0.365270 | +7.236 | 39.924 | 39.590 | +0.84 |
| sg13g2_nand3_1_B_into_3_5fF | 0.1 | rise | rise | 0.171351 | 0.155974 | +9.858 | 20 | pass | 0.176317 | +13.042 | 40.027 | 39.995 | +0.08 |
| sg13g2_nand3_1_B_into_3_5fF | 0.1 | fall | fall | 0.285252 | 0.258193 | +10.480 | 20 | pass | 0.292948 | +13.461 | 40.027 | 39.995 | +0.08 |
| sg13g2_nand3_1_B_into_3_5fF | 0.5 | rise | rise | 0.287617 | 0.260077 | +10.589 | 20 | pass | 0.273997 | +5.352 | 40.789 | 40.446 | +0.85 |
| sg13g2_nand3_1_B_into_3_5fF | 0.5 | fall | fall | 0.391371 | 0.353098 | +10.839 | 20 | pass | 0.384105 | +8.781 | 40.789 | 40.446 | +0.85 |
| sg13g2_nand3_1_C_into_3_5fF | 0.1 | rise | rise | 0.172287 | 0.157631 | +9.298 | 20 | pass | 0.179486 | +13.864 | 40.479 | 40.484 | -0.01 |
| sg13g2_nand3_1_C_into_3_5fF | 0.1 | fall | fall | 0.285178 | 0.259424 | +9.928 | 20 | pass | 0.298486 | +15.057 | 40.479 | 40.484 | -0.01 |
| sg13g2_nand3_1_C_into_3_5fF | 0.5 | rise | rise | 0.286205 | 0.260867 | +9.713 | 20 | pass | 0.277479 | +6.368 | 41.307 | 41.003 | +0.74 |
| sg13g2_nand3_1_C_into_3_5fF | 0.5 | fall | fall | 0.387686 | 0.353619 | +9.634 | 20 | pass | 0.388707 | +9.922 | 41.307 | 41.003 | +0.74 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.1 | rise | fall | 0.294355 | 0.281709 | +4.489 | 20 | pass | 0.292115 | +3.694 | 47.076 | 47.118 | -0.09 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.1 | fall | rise | 0.263401 | 0.248953 | +5.803 | 20 | pass | 0.264092 | +6.081 | 47.076 | 47.118 | -0.09 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.5 | rise | fall | 0.403020 | 0.379521 | +6.192 | 20 | pass | 0.382346 | +0.744 | 47.373 | 47.461 | -0.18 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.5 | fall | rise | 0.371669 | 0.345146 | +7.684 | 20 | pass | 0.356273 | +3.224 | 47.373 | 47.461 | -0.18 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.1 | rise | fall | 0.307804 | 0.293512 | +4.869 | 20 | pass | 0.293016 | -0.169 | 48.801 | 48.686 | +0.24 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.1 | fall | rise | 0.274171 | 0.258630 | +6.009 | 20 | pass | 0.264873 | +2.414 | 48.801 | 48.686 | +0.24 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.5 | rise | fall | 0.425958 | 0.398068 | +7.006 | 20 | pass | 0.383727 | -3.603 | 48.873 | 48.853 | +0.04 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.5 | fall | rise | 0.393473 | 0.362807 | +8.453 | 20 | pass | 0.357772 | -1.388 | 48.873 | 48.853 | +0.04 |
| sg13g2_mux2_1_S_into_3_5fF | 0.1 | rise | fall | 0.300247 | 0.290502 | +3.354 | 20 | pass | 0.318304 | +9.570 | 56.652 | 55.276 | +2.49 |
| sg13g2_mux2_1_S_into_3_5fF | 0.1 | fall | rise | 0.270975 | 0.259900 | +4.261 | 20 | pass | 0.290662 | +11.836 | 56.652 | 55.276 | +2.49 |
| sg13g2_mux2_1_S_into_3_5fF | 0.5 | rise | fall | 0.425017 | 0.408244 | +4.109 | 20 | pass | 0.425220 | +4.158 | 56.845 | 55.460 | +2.50 |
| sg13g2_mux2_1_S_into_3_5fF | 0.5 | fall | rise | 0.396302 | 0.376541 | +5.248 | 20 | pass | 0.396957 | +5.422 | 56.845 | 55.460 | +2.50 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.1 | rise | rise | 0.336211 | 0.314082 | +7.046 | 20 | pass | 0.352307 | +12.170 | 44.795 | 44.927 | -0.30 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.1 | fall | fall | 0.249682 | 0.229995 | +8.560 | 20 | pass | 0.255602 | +11.134 | 44.795 | 44.927 | -0.30 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.5 | rise | rise | 0.447198 | 0.414855 | +7.796 | 20 | pass | 0.447043 | +7.759 | 45.486 | 45.367 | +0.26 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.5 | fall | fall | 0.358104 | 0.325960 | +9.861 | 20 | pass | 0.350643 | +7.572 | 45.486 | 45.367 | +0.26 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.1 | rise | rise | 0.351860 | 0.329604 | +6.752 | 20 | pass | 0.366253 | +11.119 | 45.958 | 46.182 | -0.48 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.1 | fall | fall | 0.256954 | 0.237867 | +8.024 | 20 | pass | 0.263002 | +10.567 | 45.958 | 46.182 | -0.48 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.5 | rise | rise | 0.464644 | 0.431690 | +7.634 | 20 | pass | 0.461763 | +6.966 | 46.677 | 46.651 | +0.06 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.5 | fall | fall | 0.367037 | 0.336878 | +8.952 | 20 | pass | 0.357776 | +6.204 | 46.677 | 46.651 | +0.06 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.1 | rise | rise | 0.328255 | 0.301641 | +8.823 | 20 | pass | 0.329985 | +9.397 | 43.652 | 43.001 | +1.51 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.1 | fall | fall | 0.239604 | 0.220013 | +8.905 | 20 | pass | 0.239619 | +8.911 | 43.652 | 43.001 | +1.51 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.5 | rise | rise | 0.437837 | 0.400497 | +9.323 | 20 | pass | 0.422520 | +5.499 | 44.345 | 43.444 | +2.07 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.5 | fall | fall | 0.348672 | 0.316289 | +10.238 | 20 | pass | 0.333561 | +5.461 | 44.345 | 43.444 | +2.07 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.1 | rise | rise | 0.342252 | 0.315998 | +8.308 | 20 | pass | 0.344109 | +8.896 | 44.703 | 44.135 | +1.29 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.1 | fall | fall | 0.245721 | 0.227156 | +8.173 | 20 | pass | 0.247769 | +9.075 | 44.703 | 44.135 | +1.29 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.5 | rise | rise | 0.453160 | 0.416509 | +8.800 | 20 | pass | 0.437761 | +5.102 | 45.450 | 44.619 | +1.86 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.5 | fall | fall | 0.355761 | 0.326546 | +8.947 | 20 | pass | 0.342223 | +4.801 | 45.450 | 44.619 | +1.86 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.1 | rise | rise | 0.262312 | 0.235113 | +11.569 | 20 | pass | 0.255620 | +8.723 | 42.438 | 40.544 | +4.67 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.1 | fall | fall | 0.166045 | 0.153861 | +7.919 | 20 | pass | 0.166521 | +8.229 | 42.438 | 40.544 | +4.67 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.5 | rise | rise | 0.373488 | 0.332345 | +12.380 | 20 | pass | 0.346926 | +4.387 | 43.064 | 40.966 | +5.12 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.5 | fall | fall | 0.281673 | 0.255073 | +10.428 | 20 | pass | 0.262629 | +2.962 | 43.064 | 40.966 | +5.12 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.1 | rise | rise | 0.191406 | 0.171285 | +11.747 | 20 | pass | 0.197311 | +15.195 | 43.167 | 43.016 | +0.35 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.1 | fall | fall | 0.149993 | 0.140189 | +6.994 | 20 | pass | 0.156362 | +11.537 | 43.167 | 43.016 | +0.35 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.5 | rise | rise | 0.328016 | 0.290258 | +13.008 | 20 | pass | 0.300187 | +3.421 | 43.122 | 43.020 | +0.24 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.5 | fall | fall | 0.290479 | 0.261953 | +10.890 | 20 | pass | 0.259940 | -0.769 | 43.122 | 43.020 | +0.24 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.1 | rise | fall | 0.192332 | 0.182970 | +5.117 | 20 | pass | 0.206219 | +12.707 | 51.269 | 51.181 | +0.17 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.1 | fall | rise | 0.239846 | 0.226916 | +5.698 | 20 | pass | 0.260063 | +14.607 | 51.269 | 51.181 | +0.17 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.5 | rise | fall | 0.305738 | 0.286375 | +6.761 | 20 | pass | 0.302522 | +5.638 | 51.790 | 51.517 | +0.53 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.5 | fall | rise | 0.350794 | 0.326552 | +7.423 | 20 | pass | 0.355386 | +8.830 | 51.790 | 51.517 | +0.53 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.1 | rise | rise | 0.276471 | 0.254343 | +8.700 | 20 | pass | 0.298272 | +17.272 | 45.250 | 42.707 | +5.96 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.1 | fall | fall | 0.242338 | 0.226295 | +7.090 | 20 | pass | 0.270825 | +19.678 | 45.250 | 42.707 | +5.96 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.5 | rise | rise | 0.403857 | 0.374360 | +7.879 | 20 | pass | 0.408554 | +9.134 | 45.815 | 43.086 | +6.33 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.5 | fall | fall | 0.370965 | 0.344619 | +7.645 | 20 | pass | 0.381721 | +10.766 | 45.815 | 43.086 | +6.33 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.1 | rise | rise | 0.271490 | 0.246856 | +9.979 | 20 | pass | 0.283240 | +14.739 | 44.611 | 41.641 | +7.13 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.1 | fall | fall | 0.234143 | 0.218745 | +7.039 | 20 | pass | 0.253852 | +16.049 | 44.611 | 41.641 | +7.13 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.5 | rise | rise | 0.398137 | 0.363761 | +9.450 | 20 | pass | 0.389367 | +7.039 | 45.106 | 41.953 | +7.51 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.5 | fall | fall | 0.361027 | 0.336198 | +7.385 | 20 | pass | 0.359317 | +6.876 | 45.106 | 41.953 | +7.51 |
| sg13g2_buf_8_A_into_3_5fF | 0.1 | rise | fall | 0.199113 | 0.190658 | +4.435 | 20 | pass | 0.216002 | +13.293 | 92.828 | 91.959 | +0.94 |
| sg13g2_buf_8_A_into_3_5fF | 0.1 | fall | rise | 0.202633 | 0.198846 | +1.905 | 20 | pass | 0.221921 | +11.604 | 92.828 | 91.959 | +0.94 |
| sg13g2_buf_8_A_into_3_5fF | 0.5 | rise | fall | 0.361565 | 0.335185 | +7.870 | 20 | pass | 0.343383 | +2.446 | 91.875 | 91.462 | +0.45 |
| sg13g2_buf_8_A_into_3_5fF | 0.5 | fall | rise | 0.365458 | 0.340929 | +7.195 | 20 | pass | 0.347247 | +1.853 | 91.875 | 91.462 | +0.45 |
| sg13g2_inv_1_A_into_3_5fF | 0.1 | rise | rise | 0.157878 | 0.141889 | +11.269 | 20 | pass | 0.162306 | +14.390 | 36.393 | 36.301 | +0.25 |
| sg13g2_inv_1_A_into_3_5fF | 0.1 | fall | fall | 0.153120 | 0.140963 | +8.624 | 20 | pass | 0.158213 | +12.237 | 36.393 | 36.301 | +0.25 |
| sg13g2_inv_1_A_into_3_5fF | 0.5 | rise | rise | 0.273302 | 0.244989 | +11.557 | 20 | pass | 0.257137 | +4.958 | 36.795 | 36.739 | +0.15 |
| sg13g2_inv_1_A_into_3_5fF | 0.5 | fall | fall | 0.266558 | 0.240931 | +10.637 | 20 | pass | 0.251848 | +4.531 | 36.795 | 36.739 | +0.15 |
| sg13g2_nand3_1_A_into_5 | 0.1 | rise | rise | 0.172316 | 0.148459 | +16.070 | 20 | pass | 0.175216 | +18.023 | 45.737 | 45.878 | -0.31 |
| sg13g2_nand3_1_A_into_5 | 0.1 | fall | fall | 0.286349 | 0.243087 | +17.797 | 20 | pass | 0.286086 | +17.689 | 45.737 | 45.878 | -0.31 |
| sg13g2_nand3_1_B_into_5 | 0.1 | rise | rise | 0.175491 | 0.152721 | +14.910 | 20 | pass | 0.181157 | +18.619 | 46.490 | 46.671 | -0.39 |
| sg13g2_nand3_1_B_into_5 | 0.1 | fall | fall | 0.294682 | 0.252608 | +16.656 | 20 | pass | 0.302418 | +19.718 | 46.490 | 46.671 | -0.39 |
| sg13g2_nand3_1_C_into_5 | 0.1 | rise | rise | 0.176456 | 0.154428 | +14.264 | 20 | pass | 0.184371 | +19.390 | 46.939 | 47.166 | -0.48 |
| sg13g2_nand3_1_C_into_5 | 0.1 | fall | fall | 0.294597 | 0.253838 | +16.057 | 20 | pass | 0.307930 | +21.310 | 46.939 | 47.166 | -0.48 |
| sg13g2_mux2_1_A0_into_5 | 0.1 | rise | fall | 0.298460 | 0.278419 | +7.198 | 20 | pass | 0.297137 | +6.723 | 53.282 | 53.310 | -0.05 |
| sg13g2_mux2_1_A0_into_5 | 0.1 | fall | rise | 0.267657 | 0.245473 | +9.038 | 20 | pass | 0.269238 | +9.681 | 53.282 | 53.310 | -0.05 |
| sg13g2_mux2_1_A1_into_5 | 0.1 | rise | fall | 0.311917 | 0.290211 | +7.480 | 20 | pass | 0.298060 | +2.705 | 55.008 | 54.880 | +0.23 |
| sg13g2_mux2_1_A1_into_5 | 0.1 | fall | rise | 0.278423 | 0.255211 | +9.095 | 20 | pass | 0.270008 | +5.798 | 55.008 | 54.880 | +0.23 |
| sg13g2_mux2_1_S_into_5 | 0.1 | rise | fall | 0.304388 | 0.287369 | +5.922 | 20 | pass | 0.322755 | +12.314 | 62.863 | 61.463 | +2.28 |
| sg13g2_mux2_1_S_into_5 | 0.1 | fall | rise | 0.275329 | 0.256470 | +7.353 | 20 | pass | 0.295798 | +15.335 | 62.863 | 61.463 | +2.28 |
| sg13g2_a221oi_1_A1_into_5 | 0.1 | rise | rise | 0.347087 | 0.307834 | +12.751 | 20 | pass | 0.364647 | +18.456 | 51.867 | 52.244 | -0.72 |
| sg13g2_a221oi_1_A1_into_5 | 0.1 | fall | fall | 0.256338 | 0.225923 | +13.462 | 20 | pass | 0.262555 | +16.214 | 51.867 | 52.244 | -0.72 |
| sg13g2_a221oi_1_A2_into_5 | 0.1 | rise | rise | 0.362747 | 0.323538 | +12.119 | 20 | pass | 0.378555 | +17.005 | 53.030 | 53.543 | -0.96 |
| sg13g2_a221oi_1_A2_into_5 | 0.1 | fall | fall | 0.263609 | 0.233782 | +12.758 | 20 | pass | 0.269955 | +15.473 | 53.030 | 53.543 | -0.96 |
| sg13g2_a221oi_1_B1_into_5 | 0.1 | rise | rise | 0.339132 | 0.295387 | +14.809 | 20 | pass | 0.342348 | +15.898 | 50.721 | 50.281 | +0.88 |
| sg13g2_a221oi_1_B1_into_5 | 0.1 | fall | fall | 0.246116 | 0.215916 | +13.987 | 20 | pass | 0.246269 | +14.058 | 50.721 | 50.281 | +0.88 |
| sg13g2_a221oi_1_B2_into_5 | 0.1 | rise | rise | 0.353136 | 0.309922 | +13.943 | 20 | pass | 0.356421 | +15.004 | 51.772 | 51.458 | +0.61 |
| sg13g2_a221oi_1_B2_into_5 | 0.1 | fall | fall | 0.252231 | 0.223031 | +13.092 | 20 | pass | 0.254388 | +14.059 | 51.772 | 51.458 | +0.61 |
| sg13g2_a221oi_1_C1_into_5 | 0.1 | rise | rise | 0.270910 | 0.229707 | +17.937 | 20 | pass | 0.265455 | +15.562 | 49.511 | 47.234 | +4.82 |
| sg13g2_a221oi_1_C1_into_5 | 0.1 | fall | fall | 0.169567 | 0.151148 | +12.186 | 20 | pass | 0.170332 | +12.693 | 49.511 | 47.234 | +4.82 |
| sg13g2_nor2b_2_A_into_5 | 0.1 | rise | rise | 0.195839 | 0.167828 | +16.690 | 20 | pass | 0.202364 | +20.578 | 49.362 | 49.181 | +0.37 |
| sg13g2_nor2b_2_A_into_5 | 0.1 | fall | fall | 0.151879 | 0.138410 | +9.731 | 20 | pass | 0.158516 | +14.526 | 49.362 | 49.181 | +0.37 |
| sg13g2_nor2b_2_B_N_into_5 | 0.1 | rise | fall | 0.194375 | 0.181236 | +7.250 | 20 | pass | 0.208230 | +14.894 | 57.448 | 57.351 | +0.17 |
| sg13g2_nor2b_2_B_N_into_5 | 0.1 | fall | rise | 0.244246 | 0.223482 | +9.291 | 20 | pass | 0.265006 | +18.580 | 57.448 | 57.351 | +0.17 |
| sg13g2_xnor2_1_A_into_5 | 0.1 | rise | rise | 0.285160 | 0.248908 | +14.564 | 20 | pass | 0.308166 | +23.807 | 51.771 | 49.541 | +4.50 |
| sg13g2_xnor2_1_A_into_5 | 0.1 | fall | fall | 0.248833 | 0.222003 | +12.085 | 20 | pass | 0.277523 | +25.009 | 51.771 | 49.541 | +4.50 |
| sg13g2_xnor2_1_B_into_5 | 0.1 | rise | rise | 0.280193 | 0.241406 | +16.067 | 20 | pass | 0.293219 | +21.463 | 51.118 | 48.455 | +5.50 |
| sg13g2_xnor2_1_B_into_5 | 0.1 | fall | fall | 0.240633 | 0.214330 | +12.272 | 20 | pass | 0.260590 | +21.584 | 51.118 | 48.455 | +5.50 |
| sg13g2_buf_8_A_into_5 | 0.1 | rise | fall | 0.199696 | 0.189951 | +5.131 | 20 | pass | 0.216537 | +13.996 | 99.229 | 98.157 | +1.09 |
| sg13g2_buf_8_A_into_5 | 0.1 | fall | rise | 0.203224 | 0.198090 | +2.592 | 20 | pass | 0.222570 | +12.358 | 99.229 | 98.157 | +1.09 |
| sg13g2_inv_1_A_into_5 | 0.1 | rise | rise | 0.162014 | 0.138449 | +17.021 | 20 | pass | 0.167286 | +20.829 | 42.545 | 42.472 | +0.17 |
| sg13g2_inv_1_A_into_5 | 0.1 | fall | fall | 0.156638 | 0.138055 | +13.460 | 20 | pass | 0.162133 | +17.440 | 42.545 | 42.472 | +0.17 |

The worst is sg13g2_a221oi_1_C1_into_5 at 0.1 ns with a rise at the input, 17.937 % against its bound of 20 %.
On the kit's library the errors run from -3.60 % (sg13g2_mux2_1_A1_into_3_5fF at 0.5 ns, rise) to +25.01 % (sg13g2_xnor2_1_A_into_5 at 0.1 ns, fall), and 54 of 102 rows miss 10 %, 7 miss 20 %.
Energy errors run from -0.96 % (sg13g2_a221oi_1_A2_into_5 at 0.1 ns) to +7.51 % (sg13g2_xnor2_1_B_into_3_5fF at 0.5 ns).

## Chains with fanout on every net

The chains of study/fanout_chains.toml start at an input port that drives sg13g2_inv_1, whose output drives the first of a series of equal stages. Every stage output, the last one included, also drives its receivers and carries its wire, and the path ends at the last stage output with no other load. OpenSTA holds the other inputs of the stages and receivers by `set_case_analysis` and sets the wire on each net by `set_load`. ngspice drives the same ramp through one full cycle first and takes the delays of the second rise and fall, from the input's 50 % crossing to the output's, at a largest step of 1 ps. The gate compares OpenSTA's max path with ngspice. A path passes within 10 % where its nets drive no input pin besides the path's own, and within 20 % where a net of the path also drives input pins off the path (a pin-loaded path), as the bound column says. The kit's own library of the corner is timed by OpenSTA on the same netlist and reported beside, not gated.

| chain | stage | stages | held | receiver | held | receivers a net | wire fF a net |
|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 3 | 0 |
| inv_1_fanout_two | sg13g2_inv_1 A | 8 | none | sg13g2_inv_1 A | none | 1 | 1 |
| nand3_1_fanout_two | sg13g2_nand3_1 A | 6 | B high and C high | sg13g2_nand3_1 B | A high and C high | 1 | 0 |
| inv_1_fanout_five | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 4 | 0 |
| inv_1_fanout_eight | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 7 | 0 |
| inv_1_fanout_five_wire | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 4 | 2 |
| inv_1_fanout_eight_wire | sg13g2_inv_1 A | 6 | none | sg13g2_inv_1 A | none | 7 | 2 |

| chain | transition ns | input | output | OpenSTA ns | ngspice ns | error % | bound % | result | kit ns | kit error % |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1_fanout_four | 0.05 | rise | fall | 0.596322 | 0.621181 | -4.002 | 20 | pass | 0.642159 | +3.377 |
| inv_1_fanout_four | 0.05 | fall | rise | 0.591157 | 0.613046 | -3.570 | 20 | pass | 0.636205 | +3.778 |
| inv_1_fanout_two | 0.05 | rise | fall | 0.538355 | 0.554090 | -2.840 | 20 | pass | 0.571308 | +3.107 |
| inv_1_fanout_two | 0.05 | fall | rise | 0.536434 | 0.553049 | -3.004 | 20 | pass | 0.569658 | +3.003 |
| nand3_1_fanout_two | 0.05 | rise | fall | 0.705100 | 0.678888 | +3.861 | 20 | pass | 0.710786 | +4.699 |
| nand3_1_fanout_two | 0.05 | fall | rise | 0.756604 | 0.724689 | +4.404 | 20 | pass | 0.753654 | +3.997 |
| inv_1_fanout_five | 0.05 | rise | fall | 0.708443 | 0.745380 | -4.956 | 20 | pass | 0.769745 | +3.269 |
| inv_1_fanout_five | 0.05 | fall | rise | 0.701468 | 0.733322 | -4.344 | 20 | pass | 0.761842 | +3.889 |
| inv_1_fanout_eight | 0.05 | rise | fall | 1.041796 | 1.120256 | -7.004 | 20 | pass | 1.193412 | +6.530 |
| inv_1_fanout_eight | 0.05 | fall | rise | 1.029049 | 1.096978 | -6.192 | 20 | pass | 1.174896 | +7.103 |
| inv_1_fanout_five_wire | 0.05 | rise | fall | 0.783623 | 0.830214 | -5.612 | 20 | pass | 0.857767 | +3.319 |
| inv_1_fanout_five_wire | 0.05 | fall | rise | 0.775419 | 0.816350 | -5.014 | 20 | pass | 0.847855 | +3.859 |
| inv_1_fanout_eight_wire | 0.05 | rise | fall | 1.116106 | 1.204520 | -7.340 | 20 | pass | 1.280809 | +6.334 |
| inv_1_fanout_eight_wire | 0.05 | fall | rise | 1.101983 | 1.179474 | -6.570 | 20 | pass | 1.260535 | +6.873 |
| inv_1_fanout_four | 0.5 | rise | fall | 0.738517 | 0.747234 | -1.167 | 20 | pass | 0.763992 | +2.243 |
| inv_1_fanout_four | 0.5 | fall | rise | 0.732482 | 0.736572 | -0.555 | 20 | pass | 0.757695 | +2.868 |
| inv_1_fanout_two | 0.5 | rise | fall | 0.681809 | 0.680329 | +0.218 | 20 | pass | 0.690465 | +1.490 |
| inv_1_fanout_two | 0.5 | fall | rise | 0.678600 | 0.676030 | +0.380 | 20 | pass | 0.686492 | +1.548 |
| nand3_1_fanout_two | 0.5 | rise | fall | 0.847083 | 0.804957 | +5.233 | 20 | pass | 0.829463 | +3.044 |
| nand3_1_fanout_two | 0.5 | fall | rise | 0.888335 | 0.837860 | +6.024 | 20 | pass | 0.865968 | +3.355 |
| inv_1_fanout_five | 0.5 | rise | fall | 0.850341 | 0.871303 | -2.406 | 20 | pass | 0.892694 | +2.455 |
| inv_1_fanout_five | 0.5 | fall | rise | 0.842255 | 0.856920 | -1.711 | 20 | pass | 0.885978 | +3.391 |
| inv_1_fanout_eight | 0.5 | rise | fall | 1.182526 | 1.245938 | -5.090 | 20 | pass | 1.320459 | +5.981 |
| inv_1_fanout_eight | 0.5 | fall | rise | 1.168368 | 1.220642 | -4.283 | 20 | pass | 1.307567 | +7.121 |
| inv_1_fanout_five_wire | 0.5 | rise | fall | 0.925233 | 0.956011 | -3.219 | 20 | pass | 0.981859 | +2.704 |
| inv_1_fanout_five_wire | 0.5 | fall | rise | 0.915847 | 0.939893 | -2.558 | 20 | pass | 0.973983 | +3.627 |
| inv_1_fanout_eight_wire | 0.5 | rise | fall | 1.256800 | 1.330128 | -5.513 | 20 | pass | 1.407429 | +5.812 |
| inv_1_fanout_eight_wire | 0.5 | fall | rise | 1.241200 | 1.303110 | -4.751 | 20 | pass | 1.392893 | +6.890 |

The worst chain is inv_1_fanout_eight_wire at 0.05 ns with a rise at the input, 7.340 % against its bound of 20 %.
On the kit's library the errors run from +1.49 % (inv_1_fanout_two at 0.5 ns, rise) to +7.12 % (inv_1_fanout_eight at 0.5 ns, fall), and 0 of 28 rows miss 10 %, 0 miss 20 %.
0 of 130 rows fail. The 65 runs took 185.8 s.
