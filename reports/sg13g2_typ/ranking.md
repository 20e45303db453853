# Importance ranking of the cell kinds by energy, sg13g2_typ

Made by `trawlib study rank configs/sg13g2_typ.toml --report reports/sg13g2_typ/ranking.md` at commit fff58f8.

The first 120 chains of the committed list of 120. Each chain is a vector of the event sum's energy of each of the 7 cell kinds over its vectors, from build/lib/trawlib_sg13g2_typ_1p20V_25C.lib. The measured energies are ngspice's, made by `trawlib study simulate configs/sg13g2_typ.toml -j 7`. For each chain y is the predicted minus the measured energy. The threshold is the median of y, chains with y at most the threshold are labelled -1 and the others +1. A linear SVM (scikit-learn SVC with a linear kernel, C = 0.001 per fJ squared) separates the labels on the vectors in fJ, neither centred nor scaled, and the kinds are ranked by their weights, the largest first. The method is that of Design-Silicon Timing Correlation: A Data Mining Perspective, sections 4 and 5, with chain energy in place of path delay.

## Baseline

The threshold is -1.859 fJ, with 60 chains labelled -1 and 60 labelled +1. The normalised run divides each kind's entries by its mean energy over the chains that hold it.

| rank | cell | weight (1/fJ) | normalised run | weight | mean energy fJ |
|---|---|---|---|---|---|
| 1 | buf_8 | +0.006559 | buf_8 | +0.03647 | 320.35 |
| 2 | mux2_1 | +0.004784 | inv_1 | +0.01437 | 50.49 |
| 3 | inv_1 | +0.002451 | mux2_1 | +0.009769 | 111.01 |
| 4 | xnor2_1 | -0.002692 | a221oi_1 | +0.001804 | 54.63 |
| 5 | a221oi_1 | -0.004067 | xnor2_1 | -0.001063 | 113.29 |
| 6 | nor2b_2 | -0.007693 | nand3_1 | -0.008423 | 37.29 |
| 7 | nand3_1 | -0.008797 | nor2b_2 | -0.01246 | 90.18 |

At C = 0.0001 the ranking is buf_8, mux2_1, inv_1, xnor2_1, a221oi_1, nand3_1, nor2b_2 and at C = 0.01 the ranking is buf_8, mux2_1, inv_1, xnor2_1, a221oi_1, nor2b_2, nand3_1.

![baseline weights](ranking_weights.png)

## Shift of one cell

For each cell a copy of the library has that cell's `rise_power` and `fall_power` tables (its internal_power groups on the output and the input pins) multiplied by a factor with trawlib.liberty.edit.scale, the operation of `trawlib scale`. The event sum is run again with the copy, the measured energies stay, and the ranking is made again with the threshold at the new median. The switching energy of the nets is not in those tables and does not change. The shifted cell should rank first at 1.25.

| cell | 1.02 | 1.05 | 1.1 | 1.15 | 1.25 | 1.5 | smallest factor ranked first | normalised run at 1.25 |
|---|---|---|---|---|---|---|---|---|
| a221oi_1 | 3 | 1 | 1 | 1 | 1 | 1 | 1.05 | 1 |
| mux2_1 | 1 | 1 | 1 | 1 | 1 | 1 | 1.02 | 1 |
| xnor2_1 | 1 | 1 | 1 | 1 | 1 | 1 | 1.02 | 1 |
| nor2b_2 | 1 | 1 | 1 | 1 | 1 | 1 | 1.02 | 1 |
| nand3_1 | 2 | 1 | 1 | 1 | 1 | 1 | 1.05 | 1 |
| buf_8 | 1 | 1 | 1 | 1 | 1 | 1 | 1.02 | 1 |

![rank of each shifted cell against the factor](ranking_shift.png)

## Systematic shift

As in section 5.4 of the paper, every cell's tables are multiplied by 1.1 and one cell's by a further 1.25. In the paper the shift is in the silicon, here it is in the library copy, so the internal and hidden energy of every chain's prediction is 10 % higher before the one cell's further shift.

| cell | rank | ranking |
|---|---|---|
| a221oi_1 | 1 | a221oi_1, buf_8, inv_1, mux2_1, nor2b_2, xnor2_1, nand3_1 |
| mux2_1 | 1 | mux2_1, a221oi_1, buf_8, inv_1, xnor2_1, nor2b_2, nand3_1 |
| xnor2_1 | 1 | xnor2_1, buf_8, mux2_1, nand3_1, nor2b_2, inv_1, a221oi_1 |
| nor2b_2 | 1 | nor2b_2, buf_8, mux2_1, inv_1, xnor2_1, a221oi_1, nand3_1 |
| nand3_1 | 1 | nand3_1, buf_8, inv_1, mux2_1, xnor2_1, nor2b_2, a221oi_1 |
| buf_8 | 1 | buf_8, inv_1, mux2_1, xnor2_1, nand3_1, nor2b_2, a221oi_1 |

## Random factors

As in section 5.3 of the paper, each of the 7 cells gets a factor drawn from N(1, 0.2) with numpy's default generator seeded by 20261220, all cells of a draw in one copy of the library. Over 20 draws the Spearman correlation between the weights and the factors has a median of 0.911 and is 0.429 at worst. It is a reported figure, not a gate.

| draw | Spearman | largest factor | ranked first |
|---|---|---|---|
| 1 | 0.964 | nor2b_2 (1.182) | nor2b_2 |
| 2 | 0.964 | inv_1 (1.289) | inv_1 |
| 3 | 0.679 | buf_8 (1.023) | buf_8 |
| 4 | 0.679 | xnor2_1 (1.035) | xnor2_1 |
| 5 | 0.786 | nand3_1 (1.435) | nand3_1 |
| 6 | 0.893 | buf_8 (1.158) | nand3_1 |
| 7 | 0.964 | xnor2_1 (1.343) | mux2_1 |
| 8 | 0.714 | inv_1 (1.162) | buf_8 |
| 9 | 0.893 | a221oi_1 (1.489) | a221oi_1 |
| 10 | 0.964 | inv_1 (1.115) | xnor2_1 |
| 11 | 0.964 | mux2_1 (1.078) | mux2_1 |
| 12 | 0.857 | mux2_1 (1.234) | mux2_1 |
| 13 | 1.000 | inv_1 (1.034) | inv_1 |
| 14 | 0.964 | nor2b_2 (1.259) | nor2b_2 |
| 15 | 0.964 | mux2_1 (1.007) | mux2_1 |
| 16 | 0.964 | inv_1 (1.356) | inv_1 |
| 17 | 0.857 | a221oi_1 (1.161) | a221oi_1 |
| 18 | 0.929 | nand3_1 (1.088) | inv_1 |
| 19 | 0.429 | nand3_1 (1.271) | buf_8 |
| 20 | 0.750 | a221oi_1 (1.472) | a221oi_1 |

![weight against factor](ranking_random.png)

## Misses

None of the shifted cells misses.
