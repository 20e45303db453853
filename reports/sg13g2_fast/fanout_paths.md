# Paths with fanout against ngspice, sg13g2_fast

Made by `trawlib check paths configs/sg13g2_fast.toml --fanout -j 2 --report reports/sg13g2_fast/fanout_paths.md` at commit fff58f8.

For each input of each cell of the config and each load below, a path from an input port through sg13g2_inv_1 to that input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all zeros, that lets the input move the output. The output drives the input of the load's copies of sg13g2_inv_1 and its wire, and the path's name ends in the load. OpenSTA 3.1.0 gives the delay from the input port to the output at each input transition of the load (20 % to 80 % of a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, at a largest step of 5 ps. The gate compares OpenSTA's max path with ngspice. A path passes within 10 % where its nets drive no input pin besides the path's own, and within 20 % where a net of the path also drives input pins off the path (a pin-loaded path), as the bound column says. The kit's own library of the corner is timed by OpenSTA on the same netlist and reported beside, not gated.

| load | receivers | wire fF | transitions ns |
|---|---|---|---|
| into_3_5fF | 3 | 5 | 0.1, 0.5 |
| into_5 | 5 | 0 | 0.1 |

The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD squared, which OpenSTA gives a port's net no share of.

| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | bound % | result | kit ns | kit error % | OpenSTA fJ | ngspice fJ | energy error % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand3_1_A_into_3_5fF | 0.1 | rise | rise | 0.085199 | 0.076274 | +11.702 | 20 | pass | 0.085953 | +12.690 | 62.907 | 63.005 | -0.15 |
| sg13g2_nand3_1_A_into_3_5fF | 0.1 | fall | fall | 0.130997 | 0.116907 | +12.052 | 20 | pass | 0.133337 | +14.053 | 62.907 | 63.005 | -0.15 |
| sg13g2_nand3_1_A_into_3_5fF | 0.5 | rise | rise | 0.143509 | 0.127600 | +12.468 | 20 | pass | 0.134873 | +5.700 | 75.030 | 71.381 | +5.11 |
| sg13g2_nand3_1_A_into_3_5fF | 0.5 | fall | fall | 0.177406 | 0.156236 | +13.550 | 20 | pass | 0.171273 | +9.624 | 75.030 | 71.381 | +5.11 |
| sg13g2_nand3_1_B_into_3_5fF | 0.1 | rise | rise | 0.086425 | 0.078172 | +10.558 | 20 | pass | 0.087957 | +12.518 | 64.199 | 64.374 | -0.27 |
| sg13g2_nand3_1_B_into_3_5fF | 0.1 | fall | fall | 0.134145 | 0.121102 | +10.770 | 20 | pass | 0.140223 | +15.789 | 64.199 | 64.374 | -0.27 |
| sg13g2_nand3_1_B_into_3_5fF | 0.5 | rise | rise | 0.144236 | 0.129544 | +11.341 | 20 | pass | 0.137026 | +5.776 | 76.854 | 72.722 | +5.68 |
| sg13g2_nand3_1_B_into_3_5fF | 0.5 | fall | fall | 0.178298 | 0.160528 | +11.069 | 20 | pass | 0.177441 | +10.536 | 76.854 | 72.722 | +5.68 |
| sg13g2_nand3_1_C_into_3_5fF | 0.1 | rise | rise | 0.086490 | 0.078822 | +9.728 | 20 | pass | 0.088914 | +12.804 | 65.045 | 65.335 | -0.44 |
| sg13g2_nand3_1_C_into_3_5fF | 0.1 | fall | fall | 0.133365 | 0.121461 | +9.801 | 20 | pass | 0.142316 | +17.170 | 65.045 | 65.335 | -0.44 |
| sg13g2_nand3_1_C_into_3_5fF | 0.5 | rise | rise | 0.143228 | 0.129628 | +10.492 | 20 | pass | 0.137854 | +6.346 | 77.843 | 73.759 | +5.54 |
| sg13g2_nand3_1_C_into_3_5fF | 0.5 | fall | fall | 0.174243 | 0.159368 | +9.334 | 20 | pass | 0.177859 | +11.603 | 77.843 | 73.759 | +5.54 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.1 | rise | fall | 0.133066 | 0.126045 | +5.570 | 20 | pass | 0.134485 | +6.696 | 73.482 | 73.545 | -0.09 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.1 | fall | rise | 0.122807 | 0.114546 | +7.212 | 20 | pass | 0.121275 | +5.875 | 73.482 | 73.545 | -0.09 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.5 | rise | fall | 0.187165 | 0.174775 | +7.089 | 20 | pass | 0.179824 | +2.889 | 82.066 | 81.812 | +0.31 |
| sg13g2_mux2_1_A0_into_3_5fF | 0.5 | fall | rise | 0.169283 | 0.155722 | +8.708 | 20 | pass | 0.158283 | +1.645 | 82.066 | 81.812 | +0.31 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.1 | rise | fall | 0.139817 | 0.131547 | +6.287 | 20 | pass | 0.134732 | +2.421 | 75.785 | 75.662 | +0.16 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.1 | fall | rise | 0.129101 | 0.119685 | +7.868 | 20 | pass | 0.122537 | +2.383 | 75.785 | 75.662 | +0.16 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.5 | rise | fall | 0.199084 | 0.184442 | +7.938 | 20 | pass | 0.180442 | -2.169 | 83.845 | 83.617 | +0.27 |
| sg13g2_mux2_1_A1_into_3_5fF | 0.5 | fall | rise | 0.181201 | 0.165358 | +9.581 | 20 | pass | 0.159960 | -3.265 | 83.845 | 83.617 | +0.27 |
| sg13g2_mux2_1_S_into_3_5fF | 0.1 | rise | fall | 0.138331 | 0.133585 | +3.553 | 20 | pass | 0.149138 | +11.643 | 88.244 | 86.056 | +2.54 |
| sg13g2_mux2_1_S_into_3_5fF | 0.1 | fall | rise | 0.128224 | 0.122042 | +5.066 | 20 | pass | 0.136431 | +11.790 | 88.244 | 86.056 | +2.54 |
| sg13g2_mux2_1_S_into_3_5fF | 0.5 | rise | fall | 0.198429 | 0.192052 | +3.320 | 20 | pass | 0.203481 | +5.951 | 96.411 | 94.146 | +2.41 |
| sg13g2_mux2_1_S_into_3_5fF | 0.5 | fall | rise | 0.181656 | 0.173714 | +4.572 | 20 | pass | 0.183436 | +5.596 | 96.411 | 94.146 | +2.41 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.1 | rise | rise | 0.152787 | 0.141805 | +7.745 | 20 | pass | 0.162607 | +14.670 | 72.985 | 73.409 | -0.58 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.1 | fall | fall | 0.118798 | 0.108879 | +9.110 | 20 | pass | 0.123757 | +13.664 | 72.985 | 73.409 | -0.58 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.5 | rise | rise | 0.203995 | 0.189764 | +7.500 | 20 | pass | 0.208431 | +9.837 | 85.681 | 81.641 | +4.95 |
| sg13g2_a221oi_1_A1_into_3_5fF | 0.5 | fall | fall | 0.166253 | 0.149986 | +10.846 | 20 | pass | 0.165075 | +10.061 | 85.681 | 81.641 | +4.95 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.1 | rise | rise | 0.159288 | 0.148299 | +7.410 | 20 | pass | 0.168307 | +13.492 | 74.865 | 75.528 | -0.88 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.1 | fall | fall | 0.121473 | 0.111885 | +8.570 | 20 | pass | 0.126015 | +12.630 | 74.865 | 75.528 | -0.88 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.5 | rise | rise | 0.211425 | 0.196953 | +7.348 | 20 | pass | 0.214301 | +8.808 | 87.575 | 83.735 | +4.59 |
| sg13g2_a221oi_1_A2_into_3_5fF | 0.5 | fall | fall | 0.167190 | 0.153307 | +9.056 | 20 | pass | 0.165019 | +7.640 | 87.575 | 83.735 | +4.59 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.1 | rise | rise | 0.148840 | 0.136058 | +9.394 | 20 | pass | 0.151975 | +11.699 | 70.790 | 70.020 | +1.10 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.1 | fall | fall | 0.114525 | 0.104460 | +9.635 | 20 | pass | 0.116501 | +11.527 | 70.790 | 70.020 | +1.10 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.5 | rise | rise | 0.200148 | 0.183152 | +9.280 | 20 | pass | 0.196497 | +7.287 | 83.482 | 78.255 | +6.68 |
| sg13g2_a221oi_1_B1_into_3_5fF | 0.5 | fall | fall | 0.162223 | 0.145764 | +11.291 | 20 | pass | 0.157249 | +7.879 | 83.482 | 78.255 | +6.68 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.1 | rise | rise | 0.154641 | 0.142208 | +8.743 | 20 | pass | 0.157705 | +10.897 | 72.474 | 71.966 | +0.71 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.1 | fall | fall | 0.116630 | 0.107176 | +8.821 | 20 | pass | 0.119077 | +11.104 | 72.474 | 71.966 | +0.71 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.5 | rise | rise | 0.206680 | 0.190118 | +8.711 | 20 | pass | 0.202871 | +6.708 | 85.186 | 80.178 | +6.25 |
| sg13g2_a221oi_1_B2_into_3_5fF | 0.5 | fall | fall | 0.162269 | 0.148776 | +9.069 | 20 | pass | 0.157897 | +6.131 | 85.186 | 80.178 | +6.25 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.1 | rise | rise | 0.122244 | 0.108951 | +12.201 | 20 | pass | 0.120265 | +10.384 | 68.629 | 64.583 | +6.26 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.1 | fall | fall | 0.083294 | 0.075961 | +9.654 | 20 | pass | 0.083231 | +9.570 | 68.629 | 64.583 | +6.26 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.5 | rise | rise | 0.177306 | 0.156964 | +12.960 | 20 | pass | 0.166554 | +6.110 | 80.849 | 73.065 | +10.65 |
| sg13g2_a221oi_1_C1_into_3_5fF | 0.5 | fall | fall | 0.134006 | 0.119697 | +11.954 | 20 | pass | 0.124304 | +3.849 | 80.849 | 73.065 | +10.65 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.1 | rise | rise | 0.097721 | 0.086903 | +12.448 | 20 | pass | 0.097108 | +11.743 | 67.245 | 66.955 | +0.43 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.1 | fall | fall | 0.081552 | 0.074130 | +10.012 | 20 | pass | 0.081033 | +9.311 | 67.245 | 66.955 | +0.43 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.5 | rise | rise | 0.166520 | 0.147435 | +12.944 | 20 | pass | 0.149851 | +1.638 | 75.146 | 75.419 | -0.36 |
| sg13g2_nor2b_2_A_into_3_5fF | 0.5 | fall | fall | 0.141806 | 0.128270 | +10.553 | 20 | pass | 0.129982 | +1.334 | 75.146 | 75.419 | -0.36 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.1 | rise | fall | 0.093894 | 0.088487 | +6.110 | 20 | pass | 0.099077 | +11.967 | 80.377 | 79.871 | +0.63 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.1 | fall | rise | 0.112593 | 0.104899 | +7.334 | 20 | pass | 0.120547 | +14.917 | 80.377 | 79.871 | +0.63 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.5 | rise | fall | 0.148072 | 0.139087 | +6.460 | 20 | pass | 0.144892 | +4.174 | 91.935 | 88.229 | +4.20 |
| sg13g2_nor2b_2_B_N_into_3_5fF | 0.5 | fall | rise | 0.158253 | 0.146964 | +7.681 | 20 | pass | 0.157829 | +7.393 | 91.935 | 88.229 | +4.20 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.1 | rise | rise | 0.131223 | 0.121493 | +8.008 | 20 | pass | 0.141417 | +16.399 | 72.307 | 69.145 | +4.57 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.1 | fall | fall | 0.119002 | 0.110694 | +7.506 | 20 | pass | 0.132240 | +19.465 | 72.307 | 69.145 | +4.57 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.5 | rise | rise | 0.192472 | 0.180159 | +6.834 | 20 | pass | 0.198005 | +9.906 | 84.014 | 76.904 | +9.25 |
| sg13g2_xnor2_1_A_into_3_5fF | 0.5 | fall | fall | 0.174147 | 0.162305 | +7.296 | 20 | pass | 0.183397 | +12.995 | 84.014 | 76.904 | +9.25 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.1 | rise | rise | 0.129218 | 0.117924 | +9.578 | 20 | pass | 0.135561 | +14.956 | 71.137 | 67.178 | +5.89 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.1 | fall | fall | 0.115111 | 0.106933 | +7.648 | 20 | pass | 0.123449 | +15.445 | 71.137 | 67.178 | +5.89 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.5 | rise | rise | 0.192922 | 0.176297 | +9.430 | 20 | pass | 0.192779 | +9.349 | 82.344 | 74.971 | +9.84 |
| sg13g2_xnor2_1_B_into_3_5fF | 0.5 | fall | fall | 0.169060 | 0.157616 | +7.261 | 20 | pass | 0.170500 | +8.175 | 82.344 | 74.971 | +9.84 |
| sg13g2_buf_8_A_into_3_5fF | 0.1 | rise | fall | 0.105292 | 0.098766 | +6.607 | 20 | pass | 0.109220 | +10.584 | 143.078 | 142.949 | +0.09 |
| sg13g2_buf_8_A_into_3_5fF | 0.1 | fall | rise | 0.106721 | 0.100605 | +6.079 | 20 | pass | 0.109825 | +9.165 | 143.078 | 142.949 | +0.09 |
| sg13g2_buf_8_A_into_3_5fF | 0.5 | rise | fall | 0.187639 | 0.175063 | +7.183 | 20 | pass | 0.179244 | +2.388 | 151.892 | 152.852 | -0.63 |
| sg13g2_buf_8_A_into_3_5fF | 0.5 | fall | rise | 0.181656 | 0.169598 | +7.110 | 20 | pass | 0.172924 | +1.961 | 151.892 | 152.852 | -0.63 |
| sg13g2_inv_1_A_into_3_5fF | 0.1 | rise | rise | 0.080743 | 0.072157 | +11.900 | 20 | pass | 0.081558 | +13.029 | 57.033 | 56.983 | +0.09 |
| sg13g2_inv_1_A_into_3_5fF | 0.1 | fall | fall | 0.077953 | 0.070676 | +10.297 | 20 | pass | 0.078692 | +11.342 | 57.033 | 56.983 | +0.09 |
| sg13g2_inv_1_A_into_3_5fF | 0.5 | rise | rise | 0.137609 | 0.122926 | +11.945 | 20 | pass | 0.128716 | +4.711 | 65.468 | 65.707 | -0.36 |
| sg13g2_inv_1_A_into_3_5fF | 0.5 | fall | fall | 0.126997 | 0.113502 | +11.890 | 20 | pass | 0.117703 | +3.702 | 65.468 | 65.707 | -0.36 |
| sg13g2_nand3_1_A_into_5 | 0.1 | rise | rise | 0.087746 | 0.075753 | +15.831 | 20 | pass | 0.090088 | +18.923 | 75.055 | 76.971 | -2.49 |
| sg13g2_nand3_1_A_into_5 | 0.1 | fall | fall | 0.136981 | 0.117079 | +16.998 | 20 | pass | 0.143078 | +22.206 | 75.055 | 76.971 | -2.49 |
| sg13g2_nand3_1_B_into_5 | 0.1 | rise | rise | 0.088972 | 0.077697 | +14.511 | 20 | pass | 0.092009 | +18.420 | 76.337 | 78.377 | -2.60 |
| sg13g2_nand3_1_B_into_5 | 0.1 | fall | fall | 0.140112 | 0.121257 | +15.550 | 20 | pass | 0.149852 | +23.582 | 76.337 | 78.377 | -2.60 |
| sg13g2_nand3_1_C_into_5 | 0.1 | rise | rise | 0.089057 | 0.078386 | +13.614 | 20 | pass | 0.092975 | +18.613 | 77.149 | 79.385 | -2.82 |
| sg13g2_nand3_1_C_into_5 | 0.1 | fall | fall | 0.139323 | 0.121615 | +14.561 | 20 | pass | 0.151881 | +24.888 | 77.149 | 79.385 | -2.82 |
| sg13g2_mux2_1_A0_into_5 | 0.1 | rise | fall | 0.135593 | 0.125736 | +7.839 | 20 | pass | 0.139460 | +10.914 | 84.107 | 84.665 | -0.66 |
| sg13g2_mux2_1_A0_into_5 | 0.1 | fall | rise | 0.125453 | 0.114006 | +10.041 | 20 | pass | 0.125756 | +10.306 | 84.107 | 84.665 | -0.66 |
| sg13g2_mux2_1_A1_into_5 | 0.1 | rise | fall | 0.142348 | 0.131243 | +8.461 | 20 | pass | 0.139720 | +6.459 | 86.405 | 86.788 | -0.44 |
| sg13g2_mux2_1_A1_into_5 | 0.1 | fall | rise | 0.131742 | 0.119158 | +10.560 | 20 | pass | 0.127097 | +6.662 | 86.405 | 86.788 | -0.44 |
| sg13g2_mux2_1_S_into_5 | 0.1 | rise | fall | 0.140901 | 0.133264 | +5.731 | 20 | pass | 0.153601 | +15.261 | 98.883 | 97.101 | +1.83 |
| sg13g2_mux2_1_S_into_5 | 0.1 | fall | rise | 0.130956 | 0.121514 | +7.770 | 20 | pass | 0.140709 | +15.797 | 98.883 | 97.101 | +1.83 |
| sg13g2_a221oi_1_A1_into_5 | 0.1 | rise | rise | 0.159354 | 0.141660 | +12.490 | 20 | pass | 0.172483 | +21.758 | 87.173 | 90.099 | -3.25 |
| sg13g2_a221oi_1_A1_into_5 | 0.1 | fall | fall | 0.122957 | 0.108935 | +12.872 | 20 | pass | 0.130808 | +20.079 | 87.173 | 90.099 | -3.25 |
| sg13g2_a221oi_1_A2_into_5 | 0.1 | rise | rise | 0.165847 | 0.148257 | +11.865 | 20 | pass | 0.178075 | +20.113 | 89.057 | 92.375 | -3.59 |
| sg13g2_a221oi_1_A2_into_5 | 0.1 | fall | fall | 0.125633 | 0.111945 | +12.228 | 20 | pass | 0.133024 | +18.830 | 89.057 | 92.375 | -3.59 |
| sg13g2_a221oi_1_B1_into_5 | 0.1 | rise | rise | 0.155412 | 0.135933 | +14.330 | 20 | pass | 0.161897 | +19.100 | 84.987 | 86.486 | -1.73 |
| sg13g2_a221oi_1_B1_into_5 | 0.1 | fall | fall | 0.118592 | 0.104418 | +13.574 | 20 | pass | 0.123276 | +18.060 | 84.987 | 86.486 | -1.73 |
| sg13g2_a221oi_1_B2_into_5 | 0.1 | rise | rise | 0.161202 | 0.142145 | +13.407 | 20 | pass | 0.167489 | +17.829 | 86.664 | 88.586 | -2.17 |
| sg13g2_a221oi_1_B2_into_5 | 0.1 | fall | fall | 0.120697 | 0.107122 | +12.672 | 20 | pass | 0.125766 | +17.404 | 86.664 | 88.586 | -2.17 |
| sg13g2_a221oi_1_C1_into_5 | 0.1 | rise | rise | 0.127448 | 0.108615 | +17.339 | 20 | pass | 0.128216 | +18.046 | 82.836 | 78.034 | +6.15 |
| sg13g2_a221oi_1_C1_into_5 | 0.1 | fall | fall | 0.085424 | 0.075653 | +12.914 | 20 | pass | 0.087181 | +15.237 | 82.836 | 78.034 | +6.15 |
| sg13g2_nor2b_2_A_into_5 | 0.1 | rise | rise | 0.100376 | 0.086390 | +16.190 | 20 | pass | 0.101233 | +17.182 | 77.619 | 77.549 | +0.09 |
| sg13g2_nor2b_2_A_into_5 | 0.1 | fall | fall | 0.082737 | 0.073848 | +12.036 | 20 | pass | 0.083336 | +12.848 | 77.619 | 77.549 | +0.09 |
| sg13g2_nor2b_2_B_N_into_5 | 0.1 | rise | fall | 0.095156 | 0.088219 | +7.864 | 20 | pass | 0.101054 | +14.549 | 90.950 | 90.424 | +0.58 |
| sg13g2_nor2b_2_B_N_into_5 | 0.1 | fall | rise | 0.115263 | 0.104358 | +10.449 | 20 | pass | 0.124479 | +19.281 | 90.950 | 90.424 | +0.58 |
| sg13g2_xnor2_1_A_into_5 | 0.1 | rise | rise | 0.136472 | 0.121243 | +12.561 | 20 | pass | 0.149362 | +23.192 | 84.553 | 83.940 | +0.73 |
| sg13g2_xnor2_1_A_into_5 | 0.1 | fall | fall | 0.123063 | 0.110548 | +11.320 | 20 | pass | 0.139143 | +25.866 | 84.553 | 83.940 | +0.73 |
| sg13g2_xnor2_1_B_into_5 | 0.1 | rise | rise | 0.134481 | 0.117643 | +14.313 | 20 | pass | 0.143642 | +22.100 | 83.376 | 81.858 | +1.85 |
| sg13g2_xnor2_1_B_into_5 | 0.1 | fall | fall | 0.119184 | 0.106696 | +11.704 | 20 | pass | 0.130410 | +22.226 | 83.376 | 81.858 | +1.85 |
| sg13g2_buf_8_A_into_5 | 0.1 | rise | fall | 0.105698 | 0.098624 | +7.172 | 20 | pass | 0.109761 | +11.292 | 152.895 | 152.718 | +0.12 |
| sg13g2_buf_8_A_into_5 | 0.1 | fall | rise | 0.107130 | 0.100416 | +6.687 | 20 | pass | 0.110370 | +9.913 | 152.895 | 152.718 | +0.12 |
| sg13g2_inv_1_A_into_5 | 0.1 | rise | rise | 0.083287 | 0.071584 | +16.349 | 20 | pass | 0.085772 | +19.820 | 67.367 | 67.735 | -0.54 |
| sg13g2_inv_1_A_into_5 | 0.1 | fall | fall | 0.080082 | 0.070312 | +13.896 | 20 | pass | 0.082751 | +17.692 | 67.367 | 67.735 | -0.54 |

The worst is sg13g2_a221oi_1_C1_into_5 at 0.1 ns with a rise at the input, 17.339 % against its bound of 20 %.
On the kit's library the errors run from -3.26 % (sg13g2_mux2_1_A1_into_3_5fF at 0.5 ns, fall) to +25.87 % (sg13g2_xnor2_1_A_into_5 at 0.1 ns, fall), and 62 of 102 rows miss 10 %, 10 miss 20 %.
Energy errors run from -3.59 % (sg13g2_a221oi_1_A2_into_5 at 0.1 ns) to +10.65 % (sg13g2_a221oi_1_C1_into_3_5fF at 0.5 ns).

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
| inv_1_fanout_four | 0.05 | rise | fall | 0.260930 | 0.269847 | -3.304 | 20 | pass | 0.292015 | +8.215 |
| inv_1_fanout_four | 0.05 | fall | rise | 0.258512 | 0.266002 | -2.816 | 20 | pass | 0.289811 | +8.950 |
| inv_1_fanout_two | 0.05 | rise | fall | 0.232897 | 0.236832 | -1.661 | 20 | pass | 0.254825 | +7.598 |
| inv_1_fanout_two | 0.05 | fall | rise | 0.232175 | 0.235911 | -1.584 | 20 | pass | 0.253933 | +7.639 |
| nand3_1_fanout_two | 0.05 | rise | fall | 0.305084 | 0.289703 | +5.309 | 20 | pass | 0.316028 | +9.087 |
| nand3_1_fanout_two | 0.05 | fall | rise | 0.324950 | 0.306160 | +6.137 | 20 | pass | 0.333317 | +8.870 |
| inv_1_fanout_five | 0.05 | rise | fall | 0.307819 | 0.323156 | -4.746 | 20 | pass | 0.354941 | +9.836 |
| inv_1_fanout_five | 0.05 | fall | rise | 0.304614 | 0.317691 | -4.116 | 20 | pass | 0.351696 | +10.704 |
| inv_1_fanout_eight | 0.05 | rise | fall | 0.452139 | 0.483952 | -6.574 | 20 | pass | 0.553906 | +14.455 |
| inv_1_fanout_eight | 0.05 | fall | rise | 0.445995 | 0.473749 | -5.858 | 20 | pass | 0.546671 | +15.393 |
| inv_1_fanout_five_wire | 0.05 | rise | fall | 0.337339 | 0.356399 | -5.348 | 20 | pass | 0.392295 | +10.072 |
| inv_1_fanout_five_wire | 0.05 | fall | rise | 0.333623 | 0.350293 | -4.759 | 20 | pass | 0.388364 | +10.869 |
| inv_1_fanout_eight_wire | 0.05 | rise | fall | 0.481788 | 0.516954 | -6.802 | 20 | pass | 0.588712 | +13.881 |
| inv_1_fanout_eight_wire | 0.05 | fall | rise | 0.475054 | 0.506107 | -6.136 | 20 | pass | 0.580668 | +14.732 |
| inv_1_fanout_four | 0.5 | rise | fall | 0.335580 | 0.334354 | +0.367 | 20 | pass | 0.355419 | +6.300 |
| inv_1_fanout_four | 0.5 | fall | rise | 0.324963 | 0.322778 | +0.677 | 20 | pass | 0.344506 | +6.732 |
| inv_1_fanout_two | 0.5 | rise | fall | 0.306104 | 0.300959 | +1.710 | 20 | pass | 0.312708 | +3.904 |
| inv_1_fanout_two | 0.5 | fall | rise | 0.296602 | 0.291603 | +1.714 | 20 | pass | 0.302874 | +3.865 |
| nand3_1_fanout_two | 0.5 | rise | fall | 0.378202 | 0.353612 | +6.954 | 20 | pass | 0.376007 | +6.333 |
| nand3_1_fanout_two | 0.5 | fall | rise | 0.386601 | 0.357350 | +8.186 | 20 | pass | 0.382499 | +7.038 |
| inv_1_fanout_five | 0.5 | rise | fall | 0.382646 | 0.387623 | -1.284 | 20 | pass | 0.421613 | +8.769 |
| inv_1_fanout_five | 0.5 | fall | rise | 0.371444 | 0.374655 | -0.857 | 20 | pass | 0.409824 | +9.387 |
| inv_1_fanout_eight | 0.5 | rise | fall | 0.525876 | 0.548215 | -4.075 | 20 | pass | 0.626166 | +14.219 |
| inv_1_fanout_eight | 0.5 | fall | rise | 0.512375 | 0.530818 | -3.474 | 20 | pass | 0.610774 | +15.063 |
| inv_1_fanout_five_wire | 0.5 | rise | fall | 0.411983 | 0.420767 | -2.088 | 20 | pass | 0.460821 | +9.519 |
| inv_1_fanout_five_wire | 0.5 | fall | rise | 0.400568 | 0.407251 | -1.641 | 20 | pass | 0.448421 | +10.109 |
| inv_1_fanout_eight_wire | 0.5 | rise | fall | 0.555338 | 0.581143 | -4.440 | 20 | pass | 0.661105 | +13.759 |
| inv_1_fanout_eight_wire | 0.5 | fall | rise | 0.541230 | 0.563143 | -3.891 | 20 | pass | 0.645044 | +14.543 |

The worst chain is nand3_1_fanout_two at 0.5 ns with a fall at the input, 8.186 % against its bound of 20 %.
On the kit's library the errors run from +3.87 % (inv_1_fanout_two at 0.5 ns, fall) to +15.39 % (inv_1_fanout_eight at 0.05 ns, fall), and 12 of 28 rows miss 10 %, 0 miss 20 %.
0 of 130 rows fail. The 65 runs took 169.8 s.
