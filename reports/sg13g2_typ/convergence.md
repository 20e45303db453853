# Convergence study

Made by `trawlib convergence configs/sg13g2_typ.toml --report reports/sg13g2_typ/convergence.md` at commit 7a00e37.

Each cell is simulated at the four corners of its grid (hidden power at both ends of its slew axis) with the settings below, and again with the maximum step halved and reltol ten times tighter. Energies must move by less than 0.25 % or 0.05 fJ, delays and transitions by less than 0.2 % or 0.05 ps, whichever is larger.

| Setting | Run | Finer run |
|---|---|---|
| method | trap | trap |
| reltol | 0.0001 | 1e-05 |
| maximum step, share of the full input ramp | 0.07 | 0.035 |
| maximum step ceiling | 20 ps | 10 ps |

132 figures, 0 over their allowance. The largest change is 0.90 of its allowance (sg13g2_buf_8 A fall_transition at slew 2.5074 ns, load 0.001 pF).

| Cell | Pin | Side | Slew (ns) | Load (pF) | Figure | Run | Finer run | Change / allowance |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | cell_fall | 17.739 ps | 17.754 ps | 0.30 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | cell_rise | 19.151 ps | 19.163 ps | 0.23 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | fall_power | -0.5409 fJ | -0.5421 fJ | 0.02 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | fall_transition | 9.018 ps | 8.981 ps | 0.73 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | rise_power | 3.7689 fJ | 3.7678 fJ | 0.02 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.001 | rise_transition | 11.787 ps | 11.779 ps | 0.15 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | cell_fall | 673.818 ps | 673.842 ps | 0.02 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | cell_rise | 843.466 ps | 843.490 ps | 0.01 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | fall_power | -0.1620 fJ | -0.1632 fJ | 0.02 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | fall_transition | 895.928 ps | 895.927 ps | 0.00 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | rise_power | 4.1834 fJ | 4.1831 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 0.0186 | 0.3 | rise_transition | 1206.305 ps | 1206.305 ps | 0.00 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | cell_fall | 150.352 ps | 150.339 ps | 0.04 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | cell_rise | 109.559 ps | 109.542 ps | 0.08 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | fall_power | 9.1579 fJ | 9.1573 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | fall_transition | 226.342 ps | 226.211 ps | 0.29 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | rise_power | 13.5933 fJ | 13.5927 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.001 | rise_transition | 230.571 ps | 230.425 ps | 0.32 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | cell_fall | 1790.795 ps | 1790.804 ps | 0.00 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | cell_rise | 1924.158 ps | 1924.161 ps | 0.00 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | fall_power | 1.2772 fJ | 1.2768 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | fall_transition | 1171.602 ps | 1171.561 ps | 0.02 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | rise_power | 5.6901 fJ | 5.6895 fJ | 0.01 |
| sg13g2_inv_1 | A | - | 2.5074 | 0.3 | rise_transition | 1444.757 ps | 1444.728 ps | 0.01 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | cell_fall | 43.028 ps | 43.039 ps | 0.13 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | cell_rise | 24.845 ps | 24.858 ps | 0.26 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | fall_power | 0.5842 fJ | 0.5835 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | fall_transition | 36.873 ps | 36.865 ps | 0.10 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | rise_power | 5.4700 fJ | 5.4677 fJ | 0.05 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.001 | rise_transition | 18.060 ps | 18.050 ps | 0.20 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | cell_fall | 1819.936 ps | 1819.955 ps | 0.01 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | cell_rise | 848.930 ps | 848.954 ps | 0.01 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | fall_power | 0.9137 fJ | 0.9137 fJ | 0.00 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | fall_transition | 2386.861 ps | 2386.861 ps | 0.00 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | rise_power | 5.8440 fJ | 5.8434 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 0.0186 | 0.3 | rise_transition | 1212.929 ps | 1212.929 ps | 0.00 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | cell_fall | 283.165 ps | 283.166 ps | 0.00 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | cell_rise | 129.938 ps | 129.936 ps | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | fall_power | 8.4269 fJ | 8.4263 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | fall_transition | 286.446 ps | 286.329 ps | 0.20 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | rise_power | 13.5884 fJ | 13.5878 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.001 | rise_transition | 278.981 ps | 278.849 ps | 0.24 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | cell_fall | 2740.004 ps | 2740.009 ps | 0.00 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | cell_rise | 1928.974 ps | 1928.977 ps | 0.00 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | fall_power | 1.9825 fJ | 1.9822 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | fall_transition | 2438.887 ps | 2438.872 ps | 0.00 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | rise_power | 6.9985 fJ | 6.9980 fJ | 0.01 |
| sg13g2_nand3_1 | A | B&C | 2.5074 | 0.3 | rise_transition | 1450.088 ps | 1450.059 ps | 0.01 |
| sg13g2_nand3_1 | A | !B&!C | 0.0186 | 0.001 | fall_power | 2.3729 fJ | 2.3714 fJ | 0.03 |
| sg13g2_nand3_1 | A | !B&!C | 0.0186 | 0.001 | rise_power | -2.3458 fJ | -2.3459 fJ | 0.00 |
| sg13g2_nand3_1 | A | !B&!C | 2.5074 | 0.001 | fall_power | 2.3727 fJ | 2.3726 fJ | 0.00 |
| sg13g2_nand3_1 | A | !B&!C | 2.5074 | 0.001 | rise_power | -2.3487 fJ | -2.3487 fJ | 0.00 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | cell_fall | 48.915 ps | 48.927 ps | 0.12 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | cell_rise | 27.551 ps | 27.565 ps | 0.27 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | fall_power | 0.7252 fJ | 0.7250 fJ | 0.00 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | fall_transition | 36.875 ps | 36.868 ps | 0.09 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | rise_power | 6.6577 fJ | 6.6557 fJ | 0.04 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.001 | rise_transition | 20.953 ps | 20.941 ps | 0.23 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | cell_fall | 1825.249 ps | 1825.264 ps | 0.00 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | cell_rise | 851.806 ps | 851.830 ps | 0.01 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | fall_power | 0.9390 fJ | 0.9390 fJ | 0.00 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | fall_transition | 2386.861 ps | 2386.861 ps | 0.00 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | rise_power | 6.9297 fJ | 6.9288 fJ | 0.02 |
| sg13g2_nand3_1 | B | A&C | 0.0186 | 0.3 | rise_transition | 1216.350 ps | 1216.350 ps | 0.00 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | cell_fall | 294.212 ps | 294.235 ps | 0.04 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | cell_rise | 169.858 ps | 169.875 ps | 0.05 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | fall_power | 7.2993 fJ | 7.2986 fJ | 0.01 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | fall_transition | 267.390 ps | 267.253 ps | 0.26 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | rise_power | 14.2878 fJ | 14.2870 fJ | 0.02 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.001 | rise_transition | 274.042 ps | 273.897 ps | 0.26 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | cell_fall | 2693.073 ps | 2693.074 ps | 0.00 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | cell_rise | 1932.584 ps | 1932.587 ps | 0.00 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | fall_power | 1.7301 fJ | 1.7298 fJ | 0.00 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | fall_transition | 2427.912 ps | 2427.895 ps | 0.00 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | rise_power | 8.1924 fJ | 8.1919 fJ | 0.01 |
| sg13g2_nand3_1 | B | A&C | 2.5074 | 0.3 | rise_transition | 1452.391 ps | 1452.362 ps | 0.01 |
| sg13g2_nand3_1 | B | !A&!C | 0.0186 | 0.001 | fall_power | 1.7895 fJ | 1.7881 fJ | 0.03 |
| sg13g2_nand3_1 | B | !A&!C | 0.0186 | 0.001 | rise_power | -1.7877 fJ | -1.7878 fJ | 0.00 |
| sg13g2_nand3_1 | B | !A&!C | 2.5074 | 0.001 | fall_power | 1.7888 fJ | 1.7887 fJ | 0.00 |
| sg13g2_nand3_1 | B | !A&!C | 2.5074 | 0.001 | rise_power | -1.7886 fJ | -1.7887 fJ | 0.00 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | cell_fall | 49.861 ps | 49.865 ps | 0.04 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | cell_rise | 28.595 ps | 28.612 ps | 0.30 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | fall_power | 0.7148 fJ | 0.7136 fJ | 0.02 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | fall_transition | 36.875 ps | 36.869 ps | 0.09 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | rise_power | 7.6619 fJ | 7.6608 fJ | 0.02 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.001 | rise_transition | 23.546 ps | 23.533 ps | 0.26 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | cell_fall | 1826.168 ps | 1826.173 ps | 0.00 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | cell_rise | 854.188 ps | 854.212 ps | 0.01 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | fall_power | 0.8837 fJ | 0.8837 fJ | 0.00 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | fall_transition | 2386.861 ps | 2386.861 ps | 0.00 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | rise_power | 7.9062 fJ | 7.9057 fJ | 0.01 |
| sg13g2_nand3_1 | C | A&B | 0.0186 | 0.3 | rise_transition | 1219.480 ps | 1219.479 ps | 0.00 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | cell_fall | 270.206 ps | 270.230 ps | 0.04 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | cell_rise | 203.073 ps | 203.095 ps | 0.05 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | fall_power | 7.2013 fJ | 7.2005 fJ | 0.02 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | fall_transition | 258.388 ps | 258.228 ps | 0.31 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | rise_power | 15.4728 fJ | 15.4720 fJ | 0.02 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.001 | rise_transition | 273.921 ps | 273.756 ps | 0.30 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | cell_fall | 2571.098 ps | 2571.097 ps | 0.00 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | cell_rise | 1935.745 ps | 1935.748 ps | 0.00 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | fall_power | 1.6875 fJ | 1.6873 fJ | 0.01 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | fall_transition | 2429.235 ps | 2429.219 ps | 0.00 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | rise_power | 9.3009 fJ | 9.3004 fJ | 0.01 |
| sg13g2_nand3_1 | C | A&B | 2.5074 | 0.3 | rise_transition | 1454.521 ps | 1454.492 ps | 0.01 |
| sg13g2_nand3_1 | C | !A&!B | 0.0186 | 0.001 | fall_power | 1.6451 fJ | 1.6440 fJ | 0.02 |
| sg13g2_nand3_1 | C | !A&!B | 0.0186 | 0.001 | rise_power | -1.6432 fJ | -1.6433 fJ | 0.00 |
| sg13g2_nand3_1 | C | !A&!B | 2.5074 | 0.001 | fall_power | 1.6435 fJ | 1.6434 fJ | 0.00 |
| sg13g2_nand3_1 | C | !A&!B | 2.5074 | 0.001 | rise_power | -1.6434 fJ | -1.6434 fJ | 0.00 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | cell_fall | 53.016 ps | 53.028 ps | 0.12 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | cell_rise | 46.478 ps | 46.486 ps | 0.09 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | fall_power | 38.8660 fJ | 38.8591 fJ | 0.07 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | fall_transition | 14.674 ps | 14.662 ps | 0.23 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | rise_power | 25.3994 fJ | 25.3930 fJ | 0.10 |
| sg13g2_buf_8 | A | - | 0.0186 | 0.001 | rise_transition | 12.948 ps | 12.925 ps | 0.45 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | cell_fall | 721.396 ps | 721.416 ps | 0.01 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | cell_rise | 877.850 ps | 877.868 ps | 0.01 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | fall_power | 43.1424 fJ | 43.1393 fJ | 0.03 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | fall_transition | 900.884 ps | 900.884 ps | 0.00 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | rise_power | 29.6880 fJ | 29.6817 fJ | 0.08 |
| sg13g2_buf_8 | A | - | 0.0186 | 2.4 | rise_transition | 1207.860 ps | 1207.860 ps | 0.00 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | cell_fall | 313.603 ps | 313.606 ps | 0.01 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | cell_rise | 342.492 ps | 342.514 ps | 0.03 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | fall_power | 78.5295 fJ | 78.5221 fJ | 0.04 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | fall_transition | 87.582 ps | 87.739 ps | 0.90 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | rise_power | 63.5340 fJ | 63.5243 fJ | 0.06 |
| sg13g2_buf_8 | A | - | 2.5074 | 0.001 | rise_transition | 85.163 ps | 85.095 ps | 0.40 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | cell_fall | 1039.229 ps | 1039.161 ps | 0.03 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | cell_rise | 1223.840 ps | 1223.769 ps | 0.03 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | fall_power | 67.7569 fJ | 67.7500 fJ | 0.04 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | fall_transition | 908.031 ps | 908.008 ps | 0.01 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | rise_power | 53.4654 fJ | 53.4562 fJ | 0.07 |
| sg13g2_buf_8 | A | - | 2.5074 | 2.4 | rise_transition | 1211.905 ps | 1211.891 ps | 0.01 |
