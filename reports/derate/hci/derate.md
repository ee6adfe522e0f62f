# Per-arc derates

Derate = aged / fresh at every grid point, written as the change over fresh (+7.6 % is a derate of 1.076); `hci_part` is 1 + (drive - BTI-only) / fresh. Statistics over the grid points whose fresh value is positive (the rest are counted as undefined). Ranking: cell-delay derate (cell_rise and cell_fall, the larger) of the drive case (BTI + HCI; BTI-only when the run has no HCI) at the longest stress time, max over the grid points whose fresh delay is positive; ties by the larger grid median.

## Ranking

| rank | arc | timing_sense | figure (max) | from | at slew, load | median | mechanism | stress time (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | buf_8 A->X | positive_unate | +286.68 % | cell_rise | 5.0000 ns, 0.0005 pF | +16.89 % | drive | 315000000 |
| 2 | nand2_4 A->Y (B) | negative_unate | +190.13 % | cell_fall | 1.5000 ns, 0.0016 pF | +14.50 % | drive | 315000000 |
| 3 | nand2_4 B->Y (A) | negative_unate | +143.87 % | cell_fall | 1.5000 ns, 0.0005 pF | +14.55 % | drive | 315000000 |
| 4 | inv_1 A->Y | negative_unate | +36.56 % | cell_rise | 0.0100 ns, 0.1813 pF | +14.78 % | drive | 315000000 |

One flat derate for every arc, as designers apply it: **+12.38 %** by the median rule, **+286.68 %** by the worst rule (median: the median over every arc's cell_rise and cell_fall grid medians; worst: the largest grid max of any arc's cell_rise or cell_fall (ranking mechanism, longest stress time)).

## Every arc, table, stress time and mechanism

| arc | table | stress time (s) | mechanism | median | min | max | middle point | undefined points | largest shift (ps) |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 A->X | cell_rise | 100000000 | bti_only | +2.97 % | -31.25 % | +7.73 % | +2.97 % | 0 | 366.310 |
| buf_8 A->X | cell_rise | 100000000 | hci_part | +5.00 % | +0.65 % | +144.29 % | +1.80 % | 0 | 1999.528 |
| buf_8 A->X | cell_rise | 100000000 | drive | +10.54 % | +2.43 % | +113.04 % | +4.77 % | 0 | 2335.638 |
| buf_8 A->X | cell_rise | 315000000 | bti_only | +3.64 % | -36.95 % | +9.51 % | +3.64 % | 0 | 450.558 |
| buf_8 A->X | cell_rise | 315000000 | hci_part | +10.41 % | +1.36 % | +323.63 % | +3.82 % | 0 | 6196.033 |
| buf_8 A->X | cell_rise | 315000000 | drive | +16.89 % | +3.63 % | +286.68 % | +7.46 % | 0 | 6610.675 |
| buf_8 A->X | cell_fall | 100000000 | bti_only | +4.50 % | +0.28 % | +11.48 % | +3.80 % | 0 | 124.496 |
| buf_8 A->X | cell_fall | 100000000 | hci_part | +2.80 % | +1.27 % | +11.70 % | +1.27 % | 0 | 342.926 |
| buf_8 A->X | cell_fall | 100000000 | drive | +6.98 % | +4.37 % | +19.14 % | +5.07 % | 0 | 466.940 |
| buf_8 A->X | cell_fall | 315000000 | bti_only | +5.53 % | +0.35 % | +14.03 % | +4.64 % | 0 | 152.170 |
| buf_8 A->X | cell_fall | 315000000 | hci_part | +5.92 % | +2.70 % | +29.53 % | +2.70 % | 0 | 805.346 |
| buf_8 A->X | cell_fall | 315000000 | drive | +10.25 % | +6.71 % | +33.32 % | +7.34 % | 0 | 956.934 |
| buf_8 A->X | rise_transition | 100000000 | bti_only | +5.96 % | +0.38 % | +7.44 % | +6.84 % | 0 | 495.927 |
| buf_8 A->X | rise_transition | 100000000 | hci_part | +2.78 % | -0.06 % | +38.68 % | +1.65 % | 0 | 2578.069 |
| buf_8 A->X | rise_transition | 100000000 | drive | +8.50 % | +0.57 % | +46.12 % | +8.50 % | 0 | 3073.983 |
| buf_8 A->X | rise_transition | 315000000 | bti_only | +7.37 % | +0.48 % | +9.16 % | +8.40 % | 0 | 610.219 |
| buf_8 A->X | rise_transition | 315000000 | hci_part | +5.63 % | +0.28 % | +123.22 % | +3.74 % | 0 | 8213.667 |
| buf_8 A->X | rise_transition | 315000000 | drive | +12.47 % | +0.98 % | +132.38 % | +12.14 % | 0 | 8823.829 |
| buf_8 A->X | fall_transition | 100000000 | bti_only | +0.91 % | +0.00 % | +4.63 % | +1.16 % | 0 | 4.352 |
| buf_8 A->X | fall_transition | 100000000 | hci_part | +1.75 % | +0.24 % | +13.19 % | +1.09 % | 0 | 350.525 |
| buf_8 A->X | fall_transition | 100000000 | drive | +4.73 % | +0.37 % | +13.20 % | +2.25 % | 0 | 350.594 |
| buf_8 A->X | fall_transition | 315000000 | bti_only | +1.03 % | +0.00 % | +5.77 % | +1.61 % | 0 | 5.338 |
| buf_8 A->X | fall_transition | 315000000 | hci_part | +3.49 % | +0.38 % | +31.16 % | +2.08 % | 0 | 828.196 |
| buf_8 A->X | fall_transition | 315000000 | drive | +8.19 % | +0.90 % | +31.17 % | +3.69 % | 0 | 828.286 |
| inv_1 A->Y | cell_rise | 100000000 | bti_only | +6.22 % | +4.28 % | +15.79 % | +4.85 % | 0 | 94.765 |
| inv_1 A->Y | cell_rise | 100000000 | hci_part | +2.74 % | +0.46 % | +11.84 % | +1.36 % | 0 | 165.874 |
| inv_1 A->Y | cell_rise | 100000000 | drive | +9.56 % | +4.82 % | +18.66 % | +6.21 % | 0 | 260.639 |
| inv_1 A->Y | cell_rise | 315000000 | bti_only | +7.64 % | +5.25 % | +19.30 % | +5.95 % | 0 | 116.212 |
| inv_1 A->Y | cell_rise | 315000000 | hci_part | +5.95 % | +0.98 % | +28.37 % | +2.92 % | 0 | 391.336 |
| inv_1 A->Y | cell_rise | 315000000 | drive | +14.78 % | +6.41 % | +36.56 % | +8.87 % | 0 | 507.549 |
| inv_1 A->Y | cell_fall | 100000000 | bti_only | -0.10 % | -26.50 % | -0.01 % | -0.02 % | 0 | -11.196 |
| inv_1 A->Y | cell_fall | 100000000 | hci_part | +3.05 % | +0.27 % | +28.46 % | +1.11 % | 0 | 70.670 |
| inv_1 A->Y | cell_fall | 100000000 | drive | +2.14 % | +0.03 % | +8.59 % | +1.09 % | 0 | 70.435 |
| inv_1 A->Y | cell_fall | 315000000 | bti_only | -0.11 % | -31.84 % | -0.01 % | -0.03 % | 0 | -13.452 |
| inv_1 A->Y | cell_fall | 315000000 | hci_part | +6.45 % | +0.56 % | +61.19 % | +2.30 % | 0 | 151.440 |
| inv_1 A->Y | cell_fall | 315000000 | drive | +5.32 % | +0.27 % | +29.35 % | +2.27 % | 0 | 151.164 |
| inv_1 A->Y | rise_transition | 100000000 | bti_only | +5.65 % | +0.38 % | +6.23 % | +5.10 % | 0 | 103.943 |
| inv_1 A->Y | rise_transition | 100000000 | hci_part | +1.70 % | -0.04 % | +11.15 % | +1.49 % | 0 | 185.913 |
| inv_1 A->Y | rise_transition | 100000000 | drive | +6.51 % | +0.66 % | +17.38 % | +6.59 % | 0 | 289.847 |
| inv_1 A->Y | rise_transition | 315000000 | bti_only | +6.91 % | +0.57 % | +7.66 % | +6.31 % | 0 | 127.752 |
| inv_1 A->Y | rise_transition | 315000000 | hci_part | +3.68 % | -0.17 % | +26.82 % | +3.24 % | 0 | 447.280 |
| inv_1 A->Y | rise_transition | 315000000 | drive | +9.57 % | +0.40 % | +34.48 % | +9.54 % | 0 | 575.030 |
| inv_1 A->Y | fall_transition | 100000000 | bti_only | +0.02 % | -0.04 % | +1.20 % | +0.23 % | 0 | 2.425 |
| inv_1 A->Y | fall_transition | 100000000 | hci_part | +0.72 % | -0.07 % | +6.16 % | +0.20 % | 0 | 50.519 |
| inv_1 A->Y | fall_transition | 100000000 | drive | +1.13 % | -0.09 % | +6.16 % | +0.43 % | 0 | 50.520 |
| inv_1 A->Y | fall_transition | 315000000 | bti_only | +0.02 % | -0.02 % | +1.48 % | +0.23 % | 0 | 2.919 |
| inv_1 A->Y | fall_transition | 315000000 | hci_part | +1.48 % | -0.01 % | +13.50 % | +0.67 % | 0 | 110.759 |
| inv_1 A->Y | fall_transition | 315000000 | drive | +2.06 % | +0.04 % | +13.50 % | +0.90 % | 0 | 110.764 |
| nand2_4 A->Y (B) | cell_rise | 100000000 | bti_only | +6.83 % | +4.65 % | +13.60 % | +4.70 % | 0 | 94.205 |
| nand2_4 A->Y (B) | cell_rise | 100000000 | hci_part | +2.50 % | +0.49 % | +12.12 % | +0.99 % | 0 | 147.809 |
| nand2_4 A->Y (B) | cell_rise | 100000000 | drive | +10.01 % | +5.14 % | +19.75 % | +5.70 % | 0 | 242.014 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | bti_only | +8.31 % | +5.64 % | +16.61 % | +5.77 % | 0 | 115.595 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | hci_part | +5.49 % | +1.05 % | +28.96 % | +2.13 % | 0 | 347.034 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | drive | +14.50 % | +6.69 % | +38.34 % | +7.90 % | 0 | 462.629 |
| nand2_4 A->Y (B) | cell_fall | 100000000 | bti_only | -0.11 % | -149.68 % | -0.01 % | -0.03 % | 1 | -12.302 |
| nand2_4 A->Y (B) | cell_fall | 100000000 | hci_part | +3.52 % | +0.41 % | +169.32 % | +1.36 % | 1 | 93.177 |
| nand2_4 A->Y (B) | cell_fall | 100000000 | drive | +2.58 % | +0.17 % | +19.64 % | +1.33 % | 1 | 92.911 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | bti_only | -0.14 % | -178.67 % | -0.00 % | -0.03 % | 1 | -14.723 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | hci_part | +7.47 % | +0.86 % | +368.80 % | +2.83 % | 1 | 202.769 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | drive | +6.22 % | +0.56 % | +190.13 % | +2.80 % | 1 | 202.457 |
| nand2_4 A->Y (B) | rise_transition | 100000000 | bti_only | +6.58 % | +0.40 % | +7.28 % | +4.02 % | 0 | 101.865 |
| nand2_4 A->Y (B) | rise_transition | 100000000 | hci_part | +1.41 % | -0.03 % | +11.65 % | +0.83 % | 0 | 162.948 |
| nand2_4 A->Y (B) | rise_transition | 100000000 | drive | +7.21 % | +0.40 % | +18.93 % | +4.85 % | 0 | 264.809 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | bti_only | +8.13 % | +0.51 % | +8.96 % | +4.93 % | 0 | 125.318 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | hci_part | +3.01 % | +0.05 % | +27.93 % | +1.93 % | 0 | 390.694 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | drive | +9.82 % | +0.56 % | +36.89 % | +6.86 % | 0 | 516.004 |
| nand2_4 A->Y (B) | fall_transition | 100000000 | bti_only | +0.01 % | -0.10 % | +1.70 % | +0.01 % | 0 | 3.341 |
| nand2_4 A->Y (B) | fall_transition | 100000000 | hci_part | +0.93 % | -0.02 % | +7.54 % | +0.19 % | 0 | 73.032 |
| nand2_4 A->Y (B) | fall_transition | 100000000 | drive | +1.41 % | +0.08 % | +7.54 % | +0.20 % | 0 | 73.032 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | bti_only | +0.02 % | -0.19 % | +2.09 % | +0.01 % | 0 | 4.002 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | hci_part | +1.94 % | +0.12 % | +16.75 % | +0.35 % | 0 | 162.176 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | drive | +2.88 % | +0.16 % | +16.75 % | +0.36 % | 0 | 162.176 |
| nand2_4 B->Y (A) | cell_rise | 100000000 | bti_only | +6.97 % | +5.01 % | +11.90 % | +5.09 % | 0 | 95.128 |
| nand2_4 B->Y (A) | cell_rise | 100000000 | hci_part | +2.46 % | +0.58 % | +12.19 % | +1.09 % | 0 | 149.725 |
| nand2_4 B->Y (A) | cell_rise | 100000000 | drive | +9.30 % | +5.85 % | +19.81 % | +6.18 % | 0 | 244.853 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | bti_only | +8.57 % | +6.15 % | +14.53 % | +6.23 % | 0 | 116.728 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | hci_part | +5.21 % | +1.26 % | +29.12 % | +2.34 % | 0 | 351.645 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | drive | +14.55 % | +7.72 % | +38.50 % | +8.58 % | 0 | 468.373 |
| nand2_4 B->Y (A) | cell_fall | 100000000 | bti_only | -0.06 % | -37.11 % | +0.03 % | -0.01 % | 0 | -6.881 |
| nand2_4 B->Y (A) | cell_fall | 100000000 | hci_part | +3.08 % | +0.37 % | +86.98 % | +1.34 % | 0 | 101.546 |
| nand2_4 B->Y (A) | cell_fall | 100000000 | drive | +2.95 % | +0.11 % | +49.87 % | +1.33 % | 0 | 101.350 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | bti_only | -0.08 % | -43.63 % | +0.04 % | -0.01 % | 0 | -8.091 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | hci_part | +6.36 % | +0.76 % | +187.51 % | +2.76 % | 0 | 218.745 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | drive | +6.23 % | +0.45 % | +143.87 % | +2.75 % | 0 | 218.515 |
| nand2_4 B->Y (A) | rise_transition | 100000000 | bti_only | +6.61 % | +0.66 % | +7.29 % | +4.98 % | 0 | 102.622 |
| nand2_4 B->Y (A) | rise_transition | 100000000 | hci_part | +1.42 % | -0.18 % | +11.66 % | +1.05 % | 0 | 164.249 |
| nand2_4 B->Y (A) | rise_transition | 100000000 | drive | +7.46 % | +0.50 % | +18.95 % | +6.04 % | 0 | 266.871 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | bti_only | +8.16 % | +0.62 % | +8.96 % | +6.18 % | 0 | 126.253 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | hci_part | +3.07 % | -0.33 % | +27.98 % | +2.28 % | 0 | 394.071 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | drive | +10.01 % | +0.63 % | +36.94 % | +8.46 % | 0 | 520.324 |
| nand2_4 B->Y (A) | fall_transition | 100000000 | bti_only | +0.00 % | -0.28 % | +0.66 % | -0.00 % | 0 | 1.308 |
| nand2_4 B->Y (A) | fall_transition | 100000000 | hci_part | +0.48 % | -0.52 % | +7.54 % | +0.48 % | 0 | 73.042 |
| nand2_4 B->Y (A) | fall_transition | 100000000 | drive | +0.58 % | -0.37 % | +7.54 % | +0.47 % | 0 | 73.042 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | bti_only | +0.00 % | -0.30 % | +0.77 % | +0.00 % | 0 | 1.523 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | hci_part | +0.93 % | -1.01 % | +16.75 % | +0.80 % | 0 | 162.181 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | drive | +1.20 % | -0.72 % | +16.75 % | +0.80 % | 0 | 162.182 |
