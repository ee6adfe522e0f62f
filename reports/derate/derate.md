# Per-arc derates

Derate = aged / fresh at every grid point, written as the change over fresh (+7.6 % is a derate of 1.076); `hci_part` is 1 + (drive - BTI-only) / fresh. Statistics over the grid points whose fresh value is positive (the rest are counted as undefined). Ranking: cell-delay derate (cell_rise and cell_fall, the larger) of the drive case (BTI + HCI; BTI-only when the run has no HCI) at the longest stress time, max over the grid points whose fresh delay is positive; ties by the larger grid median.

## Ranking

| rank | arc | timing_sense | figure (max) | from | at slew, load | median | mechanism | stress time (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | inv_1 A->Y | negative_unate | +19.30 % | cell_rise | 1.5000 ns, 0.0005 pF | +7.64 % | bti_only | 315000000 |
| 2 | nand2_4 A->Y (B) | negative_unate | +16.61 % | cell_rise | 1.5000 ns, 0.0005 pF | +8.31 % | bti_only | 315000000 |
| 3 | nand2_4 B->Y (A) | negative_unate | +14.53 % | cell_rise | 1.5000 ns, 0.0005 pF | +8.57 % | bti_only | 315000000 |
| 4 | buf_8 A->X | positive_unate | +14.03 % | cell_fall | 5.0000 ns, 0.0005 pF | +5.53 % | bti_only | 315000000 |

One flat derate for every arc, as designers apply it: **+4.58 %** by the median rule, **+19.30 %** by the worst rule (median: the median over every arc's cell_rise and cell_fall grid medians; worst: the largest grid max of any arc's cell_rise or cell_fall (ranking mechanism, longest stress time)).

## Every arc, table, stress time and mechanism

| arc | table | stress time (s) | mechanism | median | min | max | middle point | undefined points | largest shift (ps) |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 A->X | cell_rise | 100000 | bti_only | +0.88 % | -10.62 % | +2.33 % | +0.88 % | 0 | 110.174 |
| buf_8 A->X | cell_rise | 10000000 | bti_only | +1.97 % | -22.06 % | +5.14 % | +1.97 % | 0 | 243.758 |
| buf_8 A->X | cell_rise | 315000000 | bti_only | +3.64 % | -36.95 % | +9.51 % | +3.64 % | 0 | 450.558 |
| buf_8 A->X | cell_fall | 100000 | bti_only | +1.36 % | +0.09 % | +3.52 % | +1.18 % | 0 | 38.169 |
| buf_8 A->X | cell_fall | 10000000 | bti_only | +3.02 % | +0.19 % | +7.71 % | +2.55 % | 0 | 83.606 |
| buf_8 A->X | cell_fall | 315000000 | bti_only | +5.53 % | +0.35 % | +14.03 % | +4.64 % | 0 | 152.170 |
| buf_8 A->X | rise_transition | 100000 | bti_only | +1.76 % | -0.04 % | +2.24 % | +2.04 % | 0 | 148.988 |
| buf_8 A->X | rise_transition | 10000000 | bti_only | +3.93 % | +0.47 % | +4.95 % | +4.53 % | 0 | 329.822 |
| buf_8 A->X | rise_transition | 315000000 | bti_only | +7.37 % | +0.48 % | +9.16 % | +8.40 % | 0 | 610.219 |
| buf_8 A->X | fall_transition | 100000 | bti_only | +0.25 % | +0.00 % | +1.46 % | +0.29 % | 0 | 1.299 |
| buf_8 A->X | fall_transition | 10000000 | bti_only | +0.65 % | +0.00 % | +3.11 % | +0.81 % | 0 | 2.932 |
| buf_8 A->X | fall_transition | 315000000 | bti_only | +1.03 % | +0.00 % | +5.77 % | +1.61 % | 0 | 5.338 |
| inv_1 A->Y | cell_rise | 100000 | bti_only | +1.88 % | +1.30 % | +4.85 % | +1.47 % | 0 | 28.773 |
| inv_1 A->Y | cell_rise | 10000000 | bti_only | +4.15 % | +2.87 % | +10.61 % | +3.24 % | 0 | 63.342 |
| inv_1 A->Y | cell_rise | 315000000 | bti_only | +7.64 % | +5.25 % | +19.30 % | +5.95 % | 0 | 116.212 |
| inv_1 A->Y | cell_fall | 100000 | bti_only | -0.04 % | -8.53 % | -0.00 % | -0.01 % | 0 | -3.603 |
| inv_1 A->Y | cell_fall | 10000000 | bti_only | -0.07 % | -18.29 % | -0.01 % | -0.03 % | 0 | -7.729 |
| inv_1 A->Y | cell_fall | 315000000 | bti_only | -0.11 % | -31.84 % | -0.01 % | -0.03 % | 0 | -13.452 |
| inv_1 A->Y | rise_transition | 100000 | bti_only | +1.67 % | -0.23 % | +1.88 % | +1.52 % | 0 | 31.335 |
| inv_1 A->Y | rise_transition | 10000000 | bti_only | +3.75 % | +0.37 % | +4.15 % | +3.40 % | 0 | 69.244 |
| inv_1 A->Y | rise_transition | 315000000 | bti_only | +6.91 % | +0.57 % | +7.66 % | +6.31 % | 0 | 127.752 |
| inv_1 A->Y | fall_transition | 100000 | bti_only | +0.01 % | -0.17 % | +0.37 % | +0.11 % | 0 | 0.772 |
| inv_1 A->Y | fall_transition | 10000000 | bti_only | +0.01 % | -0.06 % | +0.78 % | +0.10 % | 0 | 1.663 |
| inv_1 A->Y | fall_transition | 315000000 | bti_only | +0.02 % | -0.02 % | +1.48 % | +0.23 % | 0 | 2.919 |
| nand2_4 A->Y (B) | cell_rise | 100000 | bti_only | +2.08 % | +1.43 % | +4.18 % | +1.43 % | 0 | 28.550 |
| nand2_4 A->Y (B) | cell_rise | 10000000 | bti_only | +4.59 % | +3.15 % | +9.15 % | +3.15 % | 0 | 62.913 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | bti_only | +8.31 % | +5.64 % | +16.61 % | +5.77 % | 0 | 115.595 |
| nand2_4 A->Y (B) | cell_fall | 100000 | bti_only | -0.03 % | -49.20 % | -0.00 % | -0.01 % | 1 | -4.016 |
| nand2_4 A->Y (B) | cell_fall | 10000000 | bti_only | -0.08 % | -103.73 % | -0.01 % | -0.03 % | 1 | -8.552 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | bti_only | -0.14 % | -178.67 % | -0.00 % | -0.03 % | 1 | -14.723 |
| nand2_4 A->Y (B) | rise_transition | 100000 | bti_only | +1.95 % | +0.27 % | +2.19 % | +1.22 % | 0 | 30.617 |
| nand2_4 A->Y (B) | rise_transition | 10000000 | bti_only | +4.35 % | +0.35 % | +4.84 % | +2.65 % | 0 | 67.764 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | bti_only | +8.13 % | +0.51 % | +8.96 % | +4.93 % | 0 | 125.318 |
| nand2_4 A->Y (B) | fall_transition | 100000 | bti_only | +0.00 % | -0.11 % | +0.51 % | -0.03 % | 0 | 1.082 |
| nand2_4 A->Y (B) | fall_transition | 10000000 | bti_only | +0.01 % | -0.12 % | +1.14 % | +0.02 % | 0 | 2.306 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | bti_only | +0.02 % | -0.19 % | +2.09 % | +0.01 % | 0 | 4.002 |
| nand2_4 B->Y (A) | cell_rise | 100000 | bti_only | +2.10 % | +1.53 % | +3.68 % | +1.54 % | 0 | 28.830 |
| nand2_4 B->Y (A) | cell_rise | 10000000 | bti_only | +4.65 % | +3.36 % | +8.00 % | +3.40 % | 0 | 63.526 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | bti_only | +8.57 % | +6.15 % | +14.53 % | +6.23 % | 0 | 116.728 |
| nand2_4 B->Y (A) | cell_fall | 100000 | bti_only | -0.02 % | -12.77 % | +0.00 % | -0.00 % | 0 | -2.368 |
| nand2_4 B->Y (A) | cell_fall | 10000000 | bti_only | -0.05 % | -26.32 % | +0.02 % | -0.01 % | 0 | -4.881 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | bti_only | -0.08 % | -43.63 % | +0.04 % | -0.01 % | 0 | -8.091 |
| nand2_4 B->Y (A) | rise_transition | 100000 | bti_only | +1.96 % | +0.13 % | +2.19 % | +1.46 % | 0 | 30.844 |
| nand2_4 B->Y (A) | rise_transition | 10000000 | bti_only | +4.37 % | +0.54 % | +4.85 % | +3.27 % | 0 | 68.265 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | bti_only | +8.16 % | +0.62 % | +8.96 % | +6.18 % | 0 | 126.253 |
| nand2_4 B->Y (A) | fall_transition | 100000 | bti_only | +0.00 % | -0.09 % | +0.22 % | -0.01 % | 0 | 0.413 |
| nand2_4 B->Y (A) | fall_transition | 10000000 | bti_only | +0.00 % | -0.13 % | +0.44 % | -0.01 % | 0 | 0.881 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | bti_only | +0.00 % | -0.30 % | +0.77 % | +0.00 % | 0 | 1.523 |
