# Paths with fanout against ngspice, sg13g2_typ

Made by `trawlib check paths configs/sg13g2_typ.toml --fanout -j 2 --report reports/sg13g2_typ/fanout_paths.md` at commit fff58f8.

For each input of each cell of the config and each load below, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of the load's copies of sg13g2_inv_1 and its wire, and the path's name ends in the load. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition of the load (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice. A path passes within 10 % where its nets drive no input pin besides the path's own, and within 20 % where a net of the path also drives input pins off the path (a pin-loaded path), as the bound column says. The kit's own library of the corner is timed by OpenSTA on the same netlist and reported beside, not gated.

| load | receivers | wire fF | transitions ns |
|---|---|---|---|
| into_3_5fF | 3 | 5 | 0.1, 0.5 |
| into_5 | 5 | 0 | 0.1 |

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | bound % | result | kit ns | kit error % | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1_A_into_3_5fF | 0.1 | rise | rise | 0.112228 | 0.100842 | +11.291 | 20 | pass | 0.114057 | +13.105 | 45.434 | 45.310 | +0.27 |
| sg13g2_inv_1_A_into_3_5fF | 0.1 | fall | fall | 0.108066 | 0.099415 | +8.702 | 20 | pass | 0.110071 | +10.719 | 45.434 | 45.310 | +0.27 |
| sg13g2_inv_1_A_into_3_5fF | 0.5 | rise | rise | 0.193034 | 0.172910 | +11.638 | 20 | pass | 0.177489 | +2.648 | 47.423 | 47.437 | -0.03 |
| sg13g2_inv_1_A_into_3_5fF | 0.5 | fall | fall | 0.184765 | 0.166543 | +10.941 | 20 | pass | 0.171281 | +2.844 | 47.423 | 47.437 | -0.03 |
| sg13g2_nand3_1_A_into_3_5fF | 0.1 | rise | rise | 0.118934 | 0.107135 | +11.013 | 20 | pass | 0.119504 | +11.545 | 49.214 | 49.130 | +0.17 |
| sg13g2_nand3_1_A_into_3_5fF | 0.1 | fall | fall | 0.183137 | 0.164304 | +11.462 | 20 | pass | 0.184126 | +12.064 | 49.214 | 49.130 | +0.17 |
| sg13g2_nand3_1_A_into_3_5fF | 0.5 | rise | rise | 0.201255 | 0.179854 | +11.899 | 20 | pass | 0.184557 | +2.615 | 52.228 | 51.125 | +2.16 |
| sg13g2_nand3_1_A_into_3_5fF | 0.5 | fall | fall | 0.255163 | 0.226169 | +12.820 | 20 | pass | 0.242602 | +7.266 | 52.228 | 51.125 | +2.16 |
| sg13g2_nand3_1_B_into_3_5fF | 0.1 | rise | rise | 0.120943 | 0.110000 | +9.948 | 20 | pass | 0.123287 | +12.079 | 50.188 | 50.157 | +0.06 |
| sg13g2_nand3_1_B_into_3_5fF | 0.1 | fall | fall | 0.187991 | 0.170313 | +10.379 | 20 | pass | 0.194307 | +14.088 | 50.188 | 50.157 | +0.06 |
| sg13g2_nand3_1_B_into_3_5fF | 0.5 | rise | rise | 0.202281 | 0.182804 | +10.655 | 20 | pass | 0.189055 | +3.420 | 53.445 | 52.212 | +2.36 |
| sg13g2_nand3_1_B_into_3_5fF | 0.5 | fall | fall | 0.258250 | 0.233562 | +10.570 | 20 | pass | 0.253626 | +8.590 | 53.445 | 52.212 | +2.36 |
| sg13g2_nand3_1_C_into_3_5fF | 0.1 | rise | rise | 0.121433 | 0.111131 | +9.270 | 20 | pass | 0.125294 | +12.745 | 50.789 | 50.837 | -0.09 |
| sg13g2_nand3_1_C_into_3_5fF | 0.1 | fall | fall | 0.187516 | 0.170985 | +9.668 | 20 | pass | 0.197664 | +15.603 | 50.789 | 50.837 | -0.09 |
| sg13g2_nand3_1_C_into_3_5fF | 0.5 | rise | rise | 0.201176 | 0.183156 | +9.839 | 20 | pass | 0.191193 | +4.388 | 54.169 | 52.976 | +2.25 |
| sg13g2_nand3_1_C_into_3_5fF | 0.5 | fall | fall | 0.254371 | 0.232992 | +9.176 | 20 | pass | 0.255712 | +9.752 | 54.169 | 52.976 | +2.25 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.1 | rise | fall | 0.195065 | 0.186353 | +4.675 | 20 | pass | 0.194982 | +4.631 | 58.678 | 58.703 | -0.04 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.1 | fall | rise | 0.176664 | 0.165996 | +6.427 | 20 | pass | 0.177646 | +7.019 | 58.678 | 58.703 | -0.04 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.5 | rise | fall | 0.271185 | 0.255036 | +6.332 | 20 | pass | 0.256080 | +0.410 | 60.566 | 60.658 | -0.15 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.5 | fall | rise | 0.249344 | 0.230858 | +8.007 | 20 | pass | 0.237629 | +2.933 | 60.566 | 60.658 | -0.15 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.1 | rise | fall | 0.204565 | 0.194129 | +5.376 | 20 | pass | 0.195503 | +0.708 | 60.703 | 60.563 | +0.23 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.1 | fall | rise | 0.184932 | 0.172762 | +7.045 | 20 | pass | 0.176401 | +2.107 | 60.703 | 60.563 | +0.23 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.5 | rise | fall | 0.288169 | 0.268457 | +7.343 | 20 | pass | 0.257133 | -4.218 | 62.238 | 62.284 | -0.07 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.5 | fall | rise | 0.266159 | 0.244240 | +8.975 | 20 | pass | 0.236144 | -3.315 | 62.238 | 62.284 | -0.07 |
| sg13g2_mux2_1_S_into_3_5fF | 0.1 | rise | fall | 0.201029 | 0.194522 | +3.345 | 20 | pass | 0.214615 | +10.330 | 70.659 | 68.896 | +2.56 |
| sg13g2_mux2_1_S_into_3_5fF | 0.1 | fall | rise | 0.183788 | 0.175066 | +4.982 | 20 | pass | 0.195957 | +11.933 | 70.659 | 68.896 | +2.56 |
| sg13g2_mux2_1_S_into_3_5fF | 0.5 | rise | fall | 0.289030 | 0.278237 | +3.879 | 20 | pass | 0.289460 | +4.033 | 72.304 | 70.637 | +2.36 |
| sg13g2_mux2_1_S_into_3_5fF | 0.5 | fall | rise | 0.269216 | 0.256052 | +5.141 | 20 | pass | 0.269012 | +5.062 | 72.304 | 70.637 | +2.36 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.1 | rise | rise | 0.226481 | 0.211347 | +7.161 | 20 | pass | 0.239226 | +13.191 | 56.456 | 56.733 | -0.49 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.1 | fall | fall | 0.165975 | 0.152990 | +8.488 | 20 | pass | 0.171167 | +11.881 | 56.456 | 56.733 | -0.49 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.5 | rise | rise | 0.301629 | 0.281038 | +7.327 | 20 | pass | 0.302387 | +7.596 | 59.558 | 58.769 | +1.34 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.5 | fall | fall | 0.239088 | 0.217455 | +9.948 | 20 | pass | 0.234329 | +7.760 | 59.558 | 58.769 | +1.34 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.1 | rise | rise | 0.236057 | 0.221488 | +6.578 | 20 | pass | 0.248377 | +12.140 | 57.932 | 58.340 | -0.70 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.1 | fall | fall | 0.170405 | 0.157749 | +8.023 | 20 | pass | 0.175293 | +11.121 | 57.932 | 58.340 | -0.70 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.5 | rise | rise | 0.312967 | 0.292143 | +7.128 | 20 | pass | 0.311926 | +6.772 | 61.080 | 60.405 | +1.12 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.5 | fall | fall | 0.243131 | 0.223918 | +8.580 | 20 | pass | 0.237059 | +5.869 | 61.080 | 60.405 | +1.12 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.1 | rise | rise | 0.220903 | 0.202699 | +8.981 | 20 | pass | 0.223575 | +10.299 | 54.760 | 54.164 | +1.10 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.1 | fall | fall | 0.160077 | 0.147046 | +8.862 | 20 | pass | 0.161278 | +9.679 | 54.760 | 54.164 | +1.10 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.5 | rise | rise | 0.295428 | 0.270979 | +9.022 | 20 | pass | 0.284790 | +5.097 | 57.869 | 56.197 | +2.97 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.5 | fall | fall | 0.233572 | 0.211804 | +10.277 | 20 | pass | 0.223614 | +5.576 | 57.869 | 56.197 | +2.97 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.1 | rise | rise | 0.229572 | 0.212149 | +8.212 | 20 | pass | 0.232769 | +9.720 | 56.085 | 55.624 | +0.83 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.1 | fall | fall | 0.163705 | 0.151374 | +8.146 | 20 | pass | 0.165930 | +9.616 | 56.085 | 55.624 | +0.83 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.5 | rise | rise | 0.305419 | 0.281672 | +8.431 | 20 | pass | 0.294873 | +4.687 | 59.241 | 57.703 | +2.67 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.5 | fall | fall | 0.236384 | 0.217814 | +8.526 | 20 | pass | 0.227498 | +4.446 | 59.241 | 57.703 | +2.67 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.1 | rise | rise | 0.178557 | 0.159750 | +11.772 | 20 | pass | 0.174515 | +9.243 | 53.046 | 50.774 | +4.47 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.1 | fall | fall | 0.115927 | 0.107195 | +8.146 | 20 | pass | 0.115687 | +7.922 | 53.046 | 50.774 | +4.47 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.5 | rise | rise | 0.256098 | 0.227593 | +12.525 | 20 | pass | 0.236009 | +3.698 | 55.997 | 52.833 | +5.99 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.5 | fall | fall | 0.194067 | 0.175468 | +10.600 | 20 | pass | 0.178981 | +2.002 | 55.997 | 52.833 | +5.99 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.1 | rise | rise | 0.136262 | 0.121122 | +12.500 | 20 | pass | 0.137106 | +13.196 | 53.844 | 53.590 | +0.47 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.1 | fall | fall | 0.110717 | 0.101762 | +8.800 | 20 | pass | 0.111225 | +9.300 | 53.844 | 53.590 | +0.47 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.5 | rise | rise | 0.234984 | 0.206828 | +13.613 | 20 | pass | 0.209085 | +1.091 | 55.266 | 55.225 | +0.07 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.5 | fall | fall | 0.207204 | 0.186380 | +11.173 | 20 | pass | 0.183613 | -1.484 | 55.266 | 55.225 | +0.07 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.1 | rise | fall | 0.132253 | 0.125644 | +5.261 | 20 | pass | 0.140333 | +11.691 | 64.065 | 63.882 | +0.29 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.1 | fall | rise | 0.163349 | 0.153900 | +6.140 | 20 | pass | 0.175952 | +14.329 | 64.065 | 63.882 | +0.29 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.5 | rise | fall | 0.211257 | 0.197906 | +6.746 | 20 | pass | 0.203744 | +2.950 | 66.858 | 65.842 | +1.54 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.5 | fall | rise | 0.237543 | 0.220545 | +7.707 | 20 | pass | 0.236645 | +7.300 | 66.858 | 65.842 | +1.54 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.1 | rise | rise | 0.190561 | 0.175377 | +8.658 | 20 | pass | 0.204204 | +16.437 | 56.797 | 53.788 | +5.59 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.1 | fall | fall | 0.165974 | 0.154237 | +7.610 | 20 | pass | 0.183742 | +19.129 | 56.797 | 53.788 | +5.59 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.5 | rise | rise | 0.279565 | 0.260253 | +7.420 | 20 | pass | 0.281562 | +8.188 | 59.620 | 55.651 | +7.13 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.5 | fall | fall | 0.253132 | 0.235694 | +7.398 | 20 | pass | 0.261148 | +10.799 | 59.620 | 55.651 | +7.13 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.1 | rise | rise | 0.186980 | 0.169956 | +10.017 | 20 | pass | 0.194586 | +14.492 | 55.918 | 52.354 | +6.81 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.1 | fall | fall | 0.160766 | 0.149322 | +7.664 | 20 | pass | 0.171925 | +15.137 | 55.918 | 52.354 | +6.81 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.5 | rise | rise | 0.277525 | 0.253112 | +9.645 | 20 | pass | 0.269857 | +6.616 | 58.572 | 54.146 | +8.17 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.5 | fall | fall | 0.246417 | 0.229877 | +7.195 | 20 | pass | 0.244358 | +6.299 | 58.572 | 54.146 | +8.17 |
| sg13g2_buf_8_A_into_3_5fF | 0.1 | rise | fall | 0.142018 | 0.134297 | +5.749 | 20 | pass | 0.150561 | +12.110 | 116.151 | 114.954 | +1.04 |
| sg13g2_buf_8_A_into_3_5fF | 0.1 | fall | rise | 0.145174 | 0.139653 | +3.954 | 20 | pass | 0.154394 | +10.556 | 116.151 | 114.954 | +1.04 |
| sg13g2_buf_8_A_into_3_5fF | 0.5 | rise | fall | 0.261525 | 0.242370 | +7.903 | 20 | pass | 0.243486 | +0.460 | 116.476 | 116.172 | +0.26 |
| sg13g2_buf_8_A_into_3_5fF | 0.5 | fall | rise | 0.262293 | 0.244209 | +7.405 | 20 | pass | 0.245221 | +0.415 | 116.476 | 116.172 | +0.26 |
| sg13g2_inv_1_A_into_5 | 0.1 | rise | rise | 0.115540 | 0.099239 | +16.426 | 20 | pass | 0.118730 | +19.640 | 53.281 | 53.194 | +0.16 |
| sg13g2_inv_1_A_into_5 | 0.1 | fall | fall | 0.110702 | 0.098184 | +12.750 | 20 | pass | 0.113979 | +16.088 | 53.281 | 53.194 | +0.16 |
| sg13g2_nand3_1_A_into_5 | 0.1 | rise | rise | 0.122246 | 0.105612 | +15.751 | 20 | pass | 0.124096 | +17.502 | 57.674 | 58.092 | -0.72 |
| sg13g2_nand3_1_A_into_5 | 0.1 | fall | fall | 0.190290 | 0.162455 | +17.134 | 20 | pass | 0.193381 | +19.037 | 57.674 | 58.092 | -0.72 |
| sg13g2_nand3_1_B_into_5 | 0.1 | rise | rise | 0.124258 | 0.108497 | +14.526 | 20 | pass | 0.127821 | +17.810 | 58.640 | 59.130 | -0.83 |
| sg13g2_nand3_1_B_into_5 | 0.1 | fall | fall | 0.195116 | 0.168443 | +15.835 | 20 | pass | 0.203457 | +20.787 | 58.640 | 59.130 | -0.83 |
| sg13g2_nand3_1_C_into_5 | 0.1 | rise | rise | 0.124758 | 0.109686 | +13.741 | 20 | pass | 0.129859 | +18.391 | 59.221 | 59.826 | -1.01 |
| sg13g2_nand3_1_C_into_5 | 0.1 | fall | fall | 0.194616 | 0.169110 | +15.083 | 20 | pass | 0.206766 | +22.268 | 59.221 | 59.826 | -1.01 |
| sg13g2_mux2_1_A0_into_5 | 0.1 | rise | fall | 0.198207 | 0.185019 | +7.128 | 20 | pass | 0.199947 | +8.068 | 66.616 | 66.693 | -0.12 |
| sg13g2_mux2_1_A0_into_5 | 0.1 | fall | rise | 0.180060 | 0.164382 | +9.537 | 20 | pass | 0.182406 | +10.964 | 66.616 | 66.693 | -0.12 |
| sg13g2_mux2_1_A1_into_5 | 0.1 | rise | fall | 0.207713 | 0.192796 | +7.737 | 20 | pass | 0.200490 | +3.991 | 68.642 | 68.552 | +0.13 |
| sg13g2_mux2_1_A1_into_5 | 0.1 | fall | rise | 0.188323 | 0.171165 | +10.024 | 20 | pass | 0.181435 | +6.000 | 68.642 | 68.552 | +0.13 |
| sg13g2_mux2_1_S_into_5 | 0.1 | rise | fall | 0.204214 | 0.193235 | +5.682 | 20 | pass | 0.219002 | +13.335 | 78.608 | 76.860 | +2.28 |
| sg13g2_mux2_1_S_into_5 | 0.1 | fall | rise | 0.187266 | 0.173466 | +7.955 | 20 | pass | 0.200710 | +15.706 | 78.608 | 76.860 | +2.28 |
| sg13g2_a221oi_1_A1_into_5 | 0.1 | rise | rise | 0.235111 | 0.208993 | +12.497 | 20 | pass | 0.250595 | +19.906 | 65.945 | 67.036 | -1.63 |
| sg13g2_a221oi_1_A1_into_5 | 0.1 | fall | fall | 0.170989 | 0.151631 | +12.767 | 20 | pass | 0.177925 | +17.340 | 65.945 | 67.036 | -1.63 |
| sg13g2_a221oi_1_A2_into_5 | 0.1 | rise | rise | 0.244693 | 0.219307 | +11.575 | 20 | pass | 0.259669 | +18.404 | 67.422 | 68.720 | -1.89 |
| sg13g2_a221oi_1_A2_into_5 | 0.1 | fall | fall | 0.175419 | 0.156330 | +12.210 | 20 | pass | 0.182025 | +16.436 | 67.422 | 68.720 | -1.89 |
| sg13g2_a221oi_1_B1_into_5 | 0.1 | rise | rise | 0.229541 | 0.200407 | +14.537 | 20 | pass | 0.234992 | +17.258 | 64.249 | 64.382 | -0.21 |
| sg13g2_a221oi_1_B1_into_5 | 0.1 | fall | fall | 0.164979 | 0.145586 | +13.321 | 20 | pass | 0.167753 | +15.226 | 64.249 | 64.382 | -0.21 |
| sg13g2_a221oi_1_B2_into_5 | 0.1 | rise | rise | 0.238207 | 0.209975 | +13.446 | 20 | pass | 0.244082 | +16.244 | 65.572 | 65.926 | -0.54 |
| sg13g2_a221oi_1_B2_into_5 | 0.1 | fall | fall | 0.168604 | 0.149869 | +12.501 | 20 | pass | 0.172340 | +14.994 | 65.572 | 65.926 | -0.54 |
| sg13g2_a221oi_1_C1_into_5 | 0.1 | rise | rise | 0.185396 | 0.157650 | +17.600 | 20 | pass | 0.183635 | +16.483 | 62.543 | 59.802 | +4.58 |
| sg13g2_a221oi_1_C1_into_5 | 0.1 | fall | fall | 0.118561 | 0.106053 | +11.794 | 20 | pass | 0.119480 | +12.661 | 62.543 | 59.802 | +4.58 |
| sg13g2_nor2b_2_A_into_5 | 0.1 | rise | rise | 0.139764 | 0.119553 | +16.906 | 20 | pass | 0.141799 | +18.608 | 61.722 | 61.480 | +0.39 |
| sg13g2_nor2b_2_A_into_5 | 0.1 | fall | fall | 0.112124 | 0.100960 | +11.058 | 20 | pass | 0.113415 | +12.336 | 61.722 | 61.480 | +0.39 |
| sg13g2_nor2b_2_B_N_into_5 | 0.1 | rise | fall | 0.133815 | 0.124882 | +7.153 | 20 | pass | 0.142282 | +13.933 | 71.933 | 71.771 | +0.23 |
| sg13g2_nor2b_2_B_N_into_5 | 0.1 | fall | rise | 0.166846 | 0.152309 | +9.545 | 20 | pass | 0.180483 | +18.498 | 71.933 | 71.771 | +0.23 |
| sg13g2_xnor2_1_A_into_5 | 0.1 | rise | rise | 0.197456 | 0.173280 | +13.952 | 20 | pass | 0.213325 | +23.110 | 65.375 | 63.185 | +3.47 |
| sg13g2_xnor2_1_A_into_5 | 0.1 | fall | fall | 0.170858 | 0.152680 | +11.906 | 20 | pass | 0.190303 | +24.642 | 65.375 | 63.185 | +3.47 |
| sg13g2_xnor2_1_B_into_5 | 0.1 | rise | rise | 0.193897 | 0.167888 | +15.492 | 20 | pass | 0.203825 | +21.405 | 64.478 | 61.707 | +4.49 |
| sg13g2_xnor2_1_B_into_5 | 0.1 | fall | fall | 0.165655 | 0.147646 | +12.198 | 20 | pass | 0.178534 | +20.920 | 64.478 | 61.707 | +4.49 |
| sg13g2_buf_8_A_into_5 | 0.1 | rise | fall | 0.142472 | 0.133960 | +6.354 | 20 | pass | 0.151090 | +12.787 | 124.147 | 122.739 | +1.15 |
| sg13g2_buf_8_A_into_5 | 0.1 | fall | rise | 0.145648 | 0.139250 | +4.594 | 20 | pass | 0.154998 | +11.309 | 124.147 | 122.739 | +1.15 |

The worst is sg13g2_a221oi_1_C1_into_5 at 0.1 ns with a rise at the input, 17.600 % against its bound of 20 %.
On the kit's library the errors run from -4.22 % (sg13g2_mux2_1_A1_into_3_5fF at 0.5 ns, rise) to +24.64 % (sg13g2_xnor2_1_A_into_5 at 0.1 ns, fall), and 56 of 102 rows miss 10 %, 6 miss 20 %.
Energy errors run from -1.89 % (sg13g2_a221oi_1_A2_into_5 at 0.1 ns) to +8.17 % (sg13g2_xnor2_1_B_into_3_5fF at 0.5 ns).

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
| inv_1_fanout_four | 0.05 | rise | fall | 0.386521 | 0.401569 | -3.747 | 20 | pass | 0.422218 | +5.142 |
| inv_1_fanout_four | 0.05 | fall | rise | 0.382104 | 0.394750 | -3.203 | 20 | pass | 0.418264 | +5.957 |
| inv_1_fanout_two | 0.05 | rise | fall | 0.347394 | 0.354604 | -2.033 | 20 | pass | 0.369670 | +4.249 |
| inv_1_fanout_two | 0.05 | fall | rise | 0.346024 | 0.353441 | -2.099 | 20 | pass | 0.368715 | +4.321 |
| nand3_1_fanout_two | 0.05 | rise | fall | 0.444968 | 0.426503 | +4.330 | 20 | pass | 0.453326 | +6.289 |
| nand3_1_fanout_two | 0.05 | fall | rise | 0.474720 | 0.452431 | +4.927 | 20 | pass | 0.479446 | +5.971 |
| inv_1_fanout_five | 0.05 | rise | fall | 0.457950 | 0.481638 | -4.918 | 20 | pass | 0.512424 | +6.392 |
| inv_1_fanout_five | 0.05 | fall | rise | 0.451936 | 0.471684 | -4.187 | 20 | pass | 0.506119 | +7.301 |
| inv_1_fanout_eight | 0.05 | rise | fall | 0.672574 | 0.723205 | -7.001 | 20 | pass | 0.795624 | +10.014 |
| inv_1_fanout_eight | 0.05 | fall | rise | 0.661649 | 0.704180 | -6.040 | 20 | pass | 0.782179 | +11.077 |
| inv_1_fanout_five_wire | 0.05 | rise | fall | 0.504294 | 0.533851 | -5.537 | 20 | pass | 0.570591 | +6.882 |
| inv_1_fanout_five_wire | 0.05 | fall | rise | 0.497199 | 0.522549 | -4.851 | 20 | pass | 0.562641 | +7.672 |
| inv_1_fanout_eight_wire | 0.05 | rise | fall | 0.719239 | 0.775035 | -7.199 | 20 | pass | 0.847640 | +9.368 |
| inv_1_fanout_eight_wire | 0.05 | fall | rise | 0.707165 | 0.754691 | -6.297 | 20 | pass | 0.832688 | +10.335 |
| inv_1_fanout_four | 0.5 | rise | fall | 0.489270 | 0.492177 | -0.591 | 20 | pass | 0.507109 | +3.034 |
| inv_1_fanout_four | 0.5 | fall | rise | 0.481849 | 0.481660 | +0.039 | 20 | pass | 0.501326 | +4.083 |
| inv_1_fanout_two | 0.5 | rise | fall | 0.451208 | 0.445378 | +1.309 | 20 | pass | 0.450104 | +1.061 |
| inv_1_fanout_two | 0.5 | fall | rise | 0.445432 | 0.439569 | +1.334 | 20 | pass | 0.446166 | +1.501 |
| nand3_1_fanout_two | 0.5 | rise | fall | 0.547136 | 0.517177 | +5.793 | 20 | pass | 0.535253 | +3.495 |
| nand3_1_fanout_two | 0.5 | fall | rise | 0.566686 | 0.531593 | +6.601 | 20 | pass | 0.556289 | +4.646 |
| inv_1_fanout_five | 0.5 | rise | fall | 0.559834 | 0.572064 | -2.138 | 20 | pass | 0.599824 | +4.853 |
| inv_1_fanout_five | 0.5 | fall | rise | 0.550908 | 0.558666 | -1.389 | 20 | pass | 0.592462 | +6.049 |
| inv_1_fanout_eight | 0.5 | rise | fall | 0.773241 | 0.813255 | -4.920 | 20 | pass | 0.887382 | +9.115 |
| inv_1_fanout_eight | 0.5 | fall | rise | 0.759208 | 0.791130 | -4.035 | 20 | pass | 0.875525 | +10.668 |
| inv_1_fanout_five_wire | 0.5 | rise | fall | 0.605816 | 0.624111 | -2.931 | 20 | pass | 0.659484 | +5.668 |
| inv_1_fanout_five_wire | 0.5 | fall | rise | 0.595804 | 0.609457 | -2.240 | 20 | pass | 0.650991 | +6.815 |
| inv_1_fanout_eight_wire | 0.5 | rise | fall | 0.819867 | 0.865009 | -5.219 | 20 | pass | 0.939360 | +8.595 |
| inv_1_fanout_eight_wire | 0.5 | fall | rise | 0.804618 | 0.841564 | -4.390 | 20 | pass | 0.925972 | +10.030 |

The worst chain is inv_1_fanout_eight_wire at 0.05 ns with a rise at the input, 7.199 % against its bound of 20 %.
On the kit's library the errors run from +1.06 % (inv_1_fanout_two at 0.5 ns, rise) to +11.08 % (inv_1_fanout_eight at 0.05 ns, fall), and 5 of 28 rows miss 10 %, 0 miss 20 %.
0 of 130 rows fail. The 65 runs took 179.0 s.
