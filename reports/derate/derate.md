# Per-arc derates

Derate = aged / fresh at every grid point, written as the change over fresh (+7.6 % is a derate of 1.076); `hci_part` is 1 + (drive - BTI-only) / fresh. Statistics over the grid points whose fresh value is positive (the rest are counted as undefined). Ranking: cell-delay derate (cell_rise and cell_fall, the larger) of the drive case (BTI + HCI; BTI-only when the run has no HCI) at the longest stress time, max over the grid points whose fresh delay is positive; ties by the larger grid median.

## Ranking

| rank | arc | timing_sense | figure (max) | from | at slew, load | median | mechanism | stress time (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | inv_1 A->Y | negative_unate | +18.92 % | cell_rise | 1.5000 ns, 0.0005 pF | +7.44 % | bti_only | 315000000 |
| 2 | nand2_4 A->Y (B) | negative_unate | +16.09 % | cell_rise | 1.5000 ns, 0.0005 pF | +7.83 % | bti_only | 315000000 |
| 3 | nand2_4 B->Y (A) | negative_unate | +14.22 % | cell_rise | 1.5000 ns, 0.0005 pF | +7.93 % | bti_only | 315000000 |
| 4 | buf_8 A->X | positive_unate | +13.41 % | cell_fall | 5.0000 ns, 0.0005 pF | +5.16 % | bti_only | 315000000 |

One flat derate for every arc, as designers apply it: **+4.35 %** by the median rule, **+18.92 %** by the worst rule (median: the median over every arc's cell_rise and cell_fall grid medians; worst: the largest grid max of any arc's cell_rise or cell_fall (ranking mechanism, longest stress time)).

## Every arc, table, stress time and mechanism

| arc | table | stress time (s) | mechanism | median | min | max | middle point | undefined points | largest shift (ps) |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 A->X | cell_rise | 100000 | bti_only | +0.86 % | -33.33 % | +2.12 % | +0.88 % | 0 | 106.860 |
| buf_8 A->X | cell_rise | 10000000 | bti_only | +1.88 % | -69.35 % | +4.68 % | +1.92 % | 0 | 235.846 |
| buf_8 A->X | cell_rise | 315000000 | bti_only | +3.53 % | -116.75 % | +8.62 % | +3.53 % | 0 | 434.467 |
| buf_8 A->X | cell_fall | 100000 | bti_only | +1.29 % | +0.08 % | +3.37 % | +1.11 % | 0 | 38.858 |
| buf_8 A->X | cell_fall | 10000000 | bti_only | +2.83 % | +0.18 % | +7.38 % | +2.40 % | 0 | 84.983 |
| buf_8 A->X | cell_fall | 315000000 | bti_only | +5.16 % | +0.32 % | +13.41 % | +4.35 % | 0 | 154.346 |
| buf_8 A->X | rise_transition | 100000 | bti_only | +1.48 % | +0.03 % | +1.87 % | +1.71 % | 0 | 134.260 |
| buf_8 A->X | rise_transition | 10000000 | bti_only | +3.31 % | +0.20 % | +4.13 % | +3.70 % | 0 | 296.803 |
| buf_8 A->X | rise_transition | 315000000 | bti_only | +6.17 % | +0.29 % | +7.63 % | +6.90 % | 0 | 547.994 |
| buf_8 A->X | fall_transition | 100000 | bti_only | +0.18 % | -0.08 % | +1.43 % | +0.30 % | 0 | 1.560 |
| buf_8 A->X | fall_transition | 10000000 | bti_only | +0.42 % | -0.01 % | +3.14 % | +0.62 % | 0 | 3.476 |
| buf_8 A->X | fall_transition | 315000000 | bti_only | +1.14 % | +0.00 % | +5.80 % | +1.35 % | 0 | 6.186 |
| inv_1 A->Y | cell_rise | 100000 | bti_only | +1.85 % | +1.30 % | +4.77 % | +1.47 % | 0 | 28.348 |
| inv_1 A->Y | cell_rise | 10000000 | bti_only | +4.08 % | +2.85 % | +10.42 % | +3.23 % | 0 | 62.205 |
| inv_1 A->Y | cell_rise | 315000000 | bti_only | +7.44 % | +5.19 % | +18.92 % | +5.88 % | 0 | 113.599 |
| inv_1 A->Y | cell_fall | 100000 | bti_only | -0.05 % | -18.61 % | -0.00 % | -0.04 % | 0 | -3.978 |
| inv_1 A->Y | cell_fall | 10000000 | bti_only | -0.09 % | -40.03 % | -0.01 % | -0.06 % | 0 | -8.557 |
| inv_1 A->Y | cell_fall | 315000000 | bti_only | -0.17 % | -69.74 % | -0.02 % | -0.09 % | 0 | -14.908 |
| inv_1 A->Y | rise_transition | 100000 | bti_only | +1.55 % | +0.00 % | +1.77 % | +1.37 % | 0 | 28.617 |
| inv_1 A->Y | rise_transition | 10000000 | bti_only | +3.41 % | -0.09 % | +3.90 % | +3.09 % | 0 | 63.100 |
| inv_1 A->Y | rise_transition | 315000000 | bti_only | +6.26 % | +0.11 % | +7.18 % | +5.73 % | 0 | 116.057 |
| inv_1 A->Y | fall_transition | 100000 | bti_only | +0.00 % | -0.09 % | +0.35 % | -0.09 % | 0 | 0.769 |
| inv_1 A->Y | fall_transition | 10000000 | bti_only | +0.02 % | -0.01 % | +0.75 % | +0.11 % | 0 | 1.671 |
| inv_1 A->Y | fall_transition | 315000000 | bti_only | +0.04 % | -0.02 % | +1.39 % | +0.07 % | 0 | 3.103 |
| nand2_4 A->Y (B) | cell_rise | 100000 | bti_only | +1.95 % | +1.32 % | +4.07 % | +1.39 % | 0 | 28.388 |
| nand2_4 A->Y (B) | cell_rise | 10000000 | bti_only | +4.30 % | +2.87 % | +8.89 % | +3.06 % | 0 | 62.349 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | bti_only | +7.83 % | +5.21 % | +16.09 % | +5.58 % | 0 | 114.012 |
| nand2_4 A->Y (B) | cell_fall | 100000 | bti_only | -0.05 % | -11.62 % | -0.01 % | -0.03 % | 2 | -4.594 |
| nand2_4 A->Y (B) | cell_fall | 10000000 | bti_only | -0.10 % | -24.41 % | -0.01 % | -0.05 % | 2 | -9.681 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | bti_only | -0.18 % | -41.64 % | -0.02 % | -0.08 % | 2 | -16.726 |
| nand2_4 A->Y (B) | rise_transition | 100000 | bti_only | +1.67 % | -0.13 % | +1.93 % | +0.95 % | 0 | 28.008 |
| nand2_4 A->Y (B) | rise_transition | 10000000 | bti_only | +3.69 % | -0.49 % | +4.26 % | +2.25 % | 0 | 61.868 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | bti_only | +6.81 % | -0.58 % | +7.86 % | +4.22 % | 0 | 114.115 |
| nand2_4 A->Y (B) | fall_transition | 100000 | bti_only | +0.00 % | -0.09 % | +0.51 % | +0.03 % | 0 | 1.104 |
| nand2_4 A->Y (B) | fall_transition | 10000000 | bti_only | +0.01 % | -0.27 % | +1.08 % | +0.04 % | 0 | 2.354 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | bti_only | +0.00 % | -0.27 % | +2.05 % | -0.00 % | 0 | 4.330 |
| nand2_4 B->Y (A) | cell_rise | 100000 | bti_only | +1.96 % | +1.49 % | +3.58 % | +1.50 % | 0 | 28.531 |
| nand2_4 B->Y (A) | cell_rise | 10000000 | bti_only | +4.32 % | +3.26 % | +7.84 % | +3.29 % | 0 | 62.665 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | bti_only | +7.93 % | +5.95 % | +14.22 % | +6.01 % | 0 | 114.601 |
| nand2_4 B->Y (A) | cell_fall | 100000 | bti_only | -0.03 % | -24.55 % | +0.03 % | -0.01 % | 1 | -2.877 |
| nand2_4 B->Y (A) | cell_fall | 10000000 | bti_only | -0.06 % | -50.63 % | +0.02 % | -0.02 % | 1 | -5.950 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | bti_only | -0.11 % | -84.26 % | +0.02 % | -0.03 % | 1 | -9.919 |
| nand2_4 B->Y (A) | rise_transition | 100000 | bti_only | +1.72 % | -0.17 % | +1.93 % | +1.27 % | 0 | 28.088 |
| nand2_4 B->Y (A) | rise_transition | 10000000 | bti_only | +3.79 % | -0.28 % | +4.27 % | +2.82 % | 0 | 62.042 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | bti_only | +7.02 % | -0.43 % | +7.88 % | +5.30 % | 0 | 114.441 |
| nand2_4 B->Y (A) | fall_transition | 100000 | bti_only | +0.00 % | -0.25 % | +0.23 % | -0.02 % | 0 | 0.463 |
| nand2_4 B->Y (A) | fall_transition | 10000000 | bti_only | +0.00 % | -0.30 % | +0.52 % | -0.08 % | 0 | 1.060 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | bti_only | +0.00 % | -0.37 % | +0.92 % | -0.07 % | 0 | 1.854 |
