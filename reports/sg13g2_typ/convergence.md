# Convergence study

Made by `trawlib convergence configs/sg13g2_typ.toml --report reports/sg13g2_typ/convergence.md` at commit a5f28ec.

Each cell is simulated at the four corners of its grid (hidden power at both ends of its slew axis) with the settings below, and again with the fine step, its ceiling and the settle step halved and reltol and chgtol ten times tighter. Energies must move by less than 0.25 % or 0.05 fJ, delays and transitions by less than 0.2 % or 0.05 ps, whichever is larger.

| Setting | Run | Finer run |
|---|---|---|
| method | trap | trap |
| reltol | 0.0001 | 1e-05 |
| maximum step, share of the full input ramp | 0.07 | 0.035 |
| fine step ceiling | 20 ps | 10 ps |
| settle step | 100 ps | 50 ps |
| truncation error factor (trtol) | 1 | 1 |
| charge tolerance (chgtol) | 1e-16 C | 1e-17 C |

132 figures, 0 over their allowance. The largest change is 0.91 of its allowance (sg13g2_buf_8 A rise_power at slew 2.5074 ns, load 2.4 pF).

| Cell | Pin | Side | Slew (ns) | Load (pF) | Figure | Run | Finer run | Change / allowance |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | cell_fall | 17.754 ps | 17.757 ps | 0.07 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | cell_rise | 19.164 ps | 19.165 ps | 0.03 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | fall_power | -0.5369 fJ | -0.5431 fJ | 0.12 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | fall_transition | 8.981 ps | 8.971 ps | 0.20 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | rise_power | 3.7660 fJ | 3.7672 fJ | 0.02 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | rise_transition | 11.781 ps | 11.773 ps | 0.15 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | cell_fall | 673.858 ps | 673.859 ps | 0.00 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | cell_rise | 843.573 ps | 843.520 ps | 0.03 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | fall_power | -0.1623 fJ | -0.1627 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | fall_transition | 896.623 ps | 896.102 ps | 0.29 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | rise_power | 4.1820 fJ | 4.1830 fJ | 0.02 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | rise_transition | 1206.677 ps | 1206.400 ps | 0.11 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | cell_fall | 150.351 ps | 150.337 ps | 0.05 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | cell_rise | 109.535 ps | 109.538 ps | 0.01 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | fall_power | 9.1588 fJ | 9.1573 fJ | 0.03 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | fall_transition | 226.287 ps | 226.186 ps | 0.22 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | rise_power | 13.5931 fJ | 13.5927 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | rise_transition | 230.485 ps | 230.393 ps | 0.20 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | cell_fall | 1790.672 ps | 1790.752 ps | 0.02 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | cell_rise | 1924.043 ps | 1924.111 ps | 0.02 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | fall_power | 1.2781 fJ | 1.2771 fJ | 0.02 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | fall_transition | 1171.633 ps | 1171.573 ps | 0.03 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | rise_power | 5.6723 fJ | 5.6823 fJ | 0.20 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | rise_transition | 1444.837 ps | 1444.760 ps | 0.03 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | cell_fall | 43.037 ps | 43.042 ps | 0.06 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | cell_rise | 24.858 ps | 24.862 ps | 0.07 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | fall_power | 0.5881 fJ | 0.5825 fJ | 0.11 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | fall_transition | 36.875 ps | 36.865 ps | 0.14 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | rise_power | 5.4657 fJ | 5.4680 fJ | 0.05 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | rise_transition | 18.057 ps | 18.048 ps | 0.18 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | cell_fall | 1819.988 ps | 1819.969 ps | 0.01 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | cell_rise | 849.150 ps | 849.101 ps | 0.03 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | fall_power | 0.9184 fJ | 0.9133 fJ | 0.10 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | fall_transition | 2387.219 ps | 2386.950 ps | 0.06 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | rise_power | 5.8432 fJ | 5.8432 fJ | 0.00 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | rise_transition | 1213.294 ps | 1213.024 ps | 0.11 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | cell_fall | 283.133 ps | 283.166 ps | 0.06 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | cell_rise | 129.903 ps | 129.934 ps | 0.12 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | fall_power | 8.4286 fJ | 8.4264 fJ | 0.04 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | fall_transition | 286.427 ps | 286.313 ps | 0.20 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | rise_power | 13.5882 fJ | 13.5877 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | rise_transition | 278.916 ps | 278.824 ps | 0.17 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | cell_fall | 2739.884 ps | 2739.950 ps | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | cell_rise | 1928.867 ps | 1928.935 ps | 0.02 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | fall_power | 1.9835 fJ | 1.9827 fJ | 0.02 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | fall_transition | 2439.196 ps | 2438.952 ps | 0.05 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | rise_power | 6.9724 fJ | 6.9820 fJ | 0.19 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | rise_transition | 1450.157 ps | 1450.086 ps | 0.02 |
| sg13g2_nand3_1 | A | !B&!C | 0.0186 | 0.001 | fall_power | 2.3713 fJ | 2.3720 fJ | 0.01 |
| sg13g2_nand3_1 | A | !B&!C | 0.0186 | 0.001 | rise_power | -2.3428 fJ | -2.3469 fJ | 0.08 |
| sg13g2_nand3_1 | A | !B&!C | 2.5074 | 0.001 | fall_power | 2.3725 fJ | 2.3726 fJ | 0.00 |
| sg13g2_nand3_1 | A | !B&!C | 2.5074 | 0.001 | rise_power | -2.3475 fJ | -2.3487 fJ | 0.02 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | cell_fall | 48.951 ps | 48.953 ps | 0.02 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | cell_rise | 27.565 ps | 27.569 ps | 0.08 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | fall_power | 0.7307 fJ | 0.7242 fJ | 0.13 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | fall_transition | 36.878 ps | 36.869 ps | 0.12 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | rise_power | 6.6609 fJ | 6.6603 fJ | 0.01 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | rise_transition | 20.948 ps | 20.939 ps | 0.17 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | cell_fall | 1825.335 ps | 1825.307 ps | 0.01 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | cell_rise | 852.022 ps | 851.975 ps | 0.03 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | fall_power | 0.9417 fJ | 0.9386 fJ | 0.06 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | fall_transition | 2387.220 ps | 2386.950 ps | 0.06 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | rise_power | 6.9337 fJ | 6.9340 fJ | 0.01 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | rise_transition | 1216.544 ps | 1216.392 ps | 0.06 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | cell_fall | 294.201 ps | 294.236 ps | 0.06 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | cell_rise | 169.834 ps | 169.873 ps | 0.12 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | fall_power | 7.2919 fJ | 7.2903 fJ | 0.03 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | fall_transition | 267.284 ps | 267.222 ps | 0.12 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | rise_power | 14.2973 fJ | 14.2971 fJ | 0.00 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | rise_transition | 273.948 ps | 273.866 ps | 0.15 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | cell_fall | 2692.972 ps | 2693.038 ps | 0.01 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | cell_rise | 1932.475 ps | 1932.545 ps | 0.02 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | fall_power | 1.7290 fJ | 1.7283 fJ | 0.01 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | fall_transition | 2428.216 ps | 2427.969 ps | 0.05 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | rise_power | 8.1704 fJ | 8.1813 fJ | 0.22 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | rise_transition | 1452.450 ps | 1452.385 ps | 0.02 |
| sg13g2_nand3_1 | B | !A&!C | 0.0186 | 0.001 | fall_power | 1.7869 fJ | 1.7886 fJ | 0.03 |
| sg13g2_nand3_1 | B | !A&!C | 0.0186 | 0.001 | rise_power | -1.7855 fJ | -1.7887 fJ | 0.06 |
| sg13g2_nand3_1 | B | !A&!C | 2.5074 | 0.001 | fall_power | 1.7886 fJ | 1.7887 fJ | 0.00 |
| sg13g2_nand3_1 | B | !A&!C | 2.5074 | 0.001 | rise_power | -1.7886 fJ | -1.7887 fJ | 0.00 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | cell_fall | 49.914 ps | 49.912 ps | 0.02 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | cell_rise | 28.610 ps | 28.617 ps | 0.11 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | fall_power | 0.7159 fJ | 0.7138 fJ | 0.04 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | fall_transition | 36.877 ps | 36.869 ps | 0.11 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | rise_power | 7.6713 fJ | 7.6709 fJ | 0.01 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | rise_transition | 23.541 ps | 23.530 ps | 0.22 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | cell_fall | 1826.265 ps | 1826.235 ps | 0.01 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | cell_rise | 854.406 ps | 854.356 ps | 0.03 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | fall_power | 0.8875 fJ | 0.8833 fJ | 0.08 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | fall_transition | 2387.219 ps | 2386.950 ps | 0.06 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | rise_power | 7.9160 fJ | 7.9159 fJ | 0.00 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | rise_transition | 1219.695 ps | 1219.525 ps | 0.07 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | cell_fall | 270.189 ps | 270.233 ps | 0.08 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | cell_rise | 203.041 ps | 203.092 ps | 0.13 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | fall_power | 7.1843 fJ | 7.1827 fJ | 0.03 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | fall_transition | 258.307 ps | 258.195 ps | 0.22 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | rise_power | 15.4921 fJ | 15.4919 fJ | 0.00 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | rise_transition | 273.821 ps | 273.717 ps | 0.19 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | cell_fall | 2571.030 ps | 2571.100 ps | 0.01 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | cell_rise | 1935.625 ps | 1935.704 ps | 0.02 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | fall_power | 1.6842 fJ | 1.6834 fJ | 0.02 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | fall_transition | 2429.520 ps | 2429.284 ps | 0.05 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | rise_power | 9.2855 fJ | 9.2973 fJ | 0.23 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | rise_transition | 1454.589 ps | 1454.513 ps | 0.03 |
| sg13g2_nand3_1 | C | !A&!B | 0.0186 | 0.001 | fall_power | 1.6429 fJ | 1.6443 fJ | 0.03 |
| sg13g2_nand3_1 | C | !A&!B | 0.0186 | 0.001 | rise_power | -1.6401 fJ | -1.6441 fJ | 0.08 |
| sg13g2_nand3_1 | C | !A&!B | 2.5074 | 0.001 | fall_power | 1.6434 fJ | 1.6434 fJ | 0.00 |
| sg13g2_nand3_1 | C | !A&!B | 2.5074 | 0.001 | rise_power | -1.6434 fJ | -1.6435 fJ | 0.00 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | cell_fall | 53.028 ps | 53.032 ps | 0.04 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | cell_rise | 46.485 ps | 46.488 ps | 0.04 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | fall_power | 38.8479 fJ | 38.8566 fJ | 0.09 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | fall_transition | 14.670 ps | 14.659 ps | 0.23 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | rise_power | 25.4127 fJ | 25.3888 fJ | 0.38 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | rise_transition | 12.929 ps | 12.920 ps | 0.19 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | cell_fall | 721.453 ps | 721.437 ps | 0.01 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | cell_rise | 877.961 ps | 877.900 ps | 0.04 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | fall_power | 43.1419 fJ | 43.1381 fJ | 0.03 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | fall_transition | 901.593 ps | 901.062 ps | 0.29 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | rise_power | 29.6864 fJ | 29.6836 fJ | 0.04 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | rise_transition | 1208.242 ps | 1207.958 ps | 0.12 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | cell_fall | 313.580 ps | 313.605 ps | 0.04 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | cell_rise | 342.493 ps | 342.515 ps | 0.03 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | fall_power | 78.5317 fJ | 78.5202 fJ | 0.06 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | fall_transition | 87.761 ps | 87.741 ps | 0.11 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | rise_power | 63.5407 fJ | 63.5222 fJ | 0.12 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | rise_transition | 85.094 ps | 85.095 ps | 0.01 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | cell_fall | 1039.103 ps | 1039.144 ps | 0.02 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | cell_rise | 1223.790 ps | 1223.756 ps | 0.01 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | fall_power | 67.7552 fJ | 67.7500 fJ | 0.03 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | fall_transition | 908.091 ps | 908.038 ps | 0.03 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | rise_power | 53.6890 fJ | 53.5666 fJ | 0.91 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | rise_transition | 1211.999 ps | 1211.935 ps | 0.03 |
