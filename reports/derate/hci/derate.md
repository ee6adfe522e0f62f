# Per-arc derates

Derate = aged / fresh at every grid point, written as the change over fresh (+7.6 % is a derate of 1.076); `hci_part` is 1 + (drive - BTI-only) / fresh. Statistics over the grid points whose fresh value is positive (the rest are counted as undefined). Ranking: cell-delay derate (cell_rise and cell_fall, the larger) of the drive case (BTI + HCI; BTI-only when the run has no HCI) at the longest stress time, max over the grid points whose fresh delay is positive; ties by the larger grid median.

## Ranking

| rank | arc | timing_sense | figure (max) | from | at slew, load | median | mechanism | stress time (s) |
|---|---|---|---|---|---|---|---|---|
| 1 | buf_8 A->X | positive_unate | +762.50 % | cell_rise | 5.0000 ns, 0.0005 pF | +15.55 % | drive | 315000000 |
| 2 | nand2_4 B->Y (A) | negative_unate | +226.35 % | cell_fall | 1.5000 ns, 0.0016 pF | +13.63 % | drive | 315000000 |
| 3 | nand2_4 A->Y (B) | negative_unate | +58.45 % | cell_fall | 1.5000 ns, 0.0051 pF | +13.93 % | drive | 315000000 |
| 4 | inv_1 A->Y | negative_unate | +42.13 % | cell_fall | 1.5000 ns, 0.0005 pF | +14.30 % | drive | 315000000 |

One flat derate for every arc, as designers apply it: **+11.85 %** by the median rule, **+762.50 %** by the worst rule (median: the median over every arc's cell_rise and cell_fall grid medians; worst: the largest grid max of any arc's cell_rise or cell_fall (ranking mechanism, longest stress time)).

## Every arc, table, stress time and mechanism

| arc | table | stress time (s) | mechanism | median | min | max | middle point | undefined points | largest shift (ps) |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 A->X | cell_rise | 100000000 | bti_only | +2.86 % | -98.59 % | +7.02 % | +2.87 % | 0 | 353.716 |
| buf_8 A->X | cell_rise | 100000000 | hci_part | +4.95 % | +0.64 % | +388.84 % | +1.79 % | 0 | 1986.913 |
| buf_8 A->X | cell_rise | 100000000 | drive | +9.67 % | +2.63 % | +290.24 % | +4.67 % | 0 | 2307.860 |
| buf_8 A->X | cell_rise | 315000000 | bti_only | +3.53 % | -116.75 % | +8.62 % | +3.53 % | 0 | 434.467 |
| buf_8 A->X | cell_rise | 315000000 | hci_part | +10.37 % | +1.34 % | +879.24 % | +3.77 % | 0 | 6075.755 |
| buf_8 A->X | cell_rise | 315000000 | drive | +15.55 % | +3.88 % | +762.50 % | +7.29 % | 0 | 6471.220 |
| buf_8 A->X | cell_fall | 100000000 | bti_only | +4.22 % | +0.26 % | +10.98 % | +3.56 % | 0 | 126.385 |
| buf_8 A->X | cell_fall | 100000000 | hci_part | +2.81 % | +1.25 % | +12.28 % | +1.25 % | 0 | 349.355 |
| buf_8 A->X | cell_fall | 100000000 | drive | +6.47 % | +4.06 % | +17.99 % | +4.81 % | 0 | 475.304 |
| buf_8 A->X | cell_fall | 315000000 | bti_only | +5.16 % | +0.32 % | +13.41 % | +4.35 % | 0 | 154.346 |
| buf_8 A->X | cell_fall | 315000000 | hci_part | +5.92 % | +2.64 % | +28.92 % | +2.64 % | 0 | 832.787 |
| buf_8 A->X | cell_fall | 315000000 | drive | +10.07 % | +6.31 % | +31.41 % | +6.99 % | 0 | 986.607 |
| buf_8 A->X | rise_transition | 100000000 | bti_only | +5.00 % | +0.04 % | +6.21 % | +5.61 % | 0 | 445.726 |
| buf_8 A->X | rise_transition | 100000000 | hci_part | +2.59 % | +0.13 % | +33.70 % | +1.45 % | 0 | 2419.964 |
| buf_8 A->X | rise_transition | 100000000 | drive | +7.29 % | +0.17 % | +39.91 % | +7.06 % | 0 | 2865.689 |
| buf_8 A->X | rise_transition | 315000000 | bti_only | +6.17 % | +0.29 % | +7.63 % | +6.90 % | 0 | 547.994 |
| buf_8 A->X | rise_transition | 315000000 | hci_part | +5.21 % | +0.19 % | +107.79 % | +3.16 % | 0 | 7739.957 |
| buf_8 A->X | rise_transition | 315000000 | drive | +10.37 % | +0.56 % | +115.42 % | +10.05 % | 0 | 8287.905 |
| buf_8 A->X | fall_transition | 100000000 | bti_only | +0.86 % | +0.00 % | +4.75 % | +1.09 % | 0 | 5.103 |
| buf_8 A->X | fall_transition | 100000000 | hci_part | +1.56 % | -0.02 % | +11.51 % | +0.80 % | 0 | 339.507 |
| buf_8 A->X | fall_transition | 100000000 | drive | +4.10 % | +0.34 % | +11.91 % | +1.88 % | 0 | 339.552 |
| buf_8 A->X | fall_transition | 315000000 | bti_only | +1.14 % | +0.00 % | +5.80 % | +1.35 % | 0 | 6.186 |
| buf_8 A->X | fall_transition | 315000000 | hci_part | +3.22 % | +0.22 % | +27.49 % | +1.74 % | 0 | 810.851 |
| buf_8 A->X | fall_transition | 315000000 | drive | +7.12 % | +0.55 % | +27.49 % | +3.10 % | 0 | 810.902 |
| inv_1 A->Y | cell_rise | 100000000 | bti_only | +6.10 % | +4.24 % | +15.49 % | +4.80 % | 0 | 92.807 |
| inv_1 A->Y | cell_rise | 100000000 | hci_part | +2.65 % | +0.43 % | +11.06 % | +1.32 % | 0 | 155.628 |
| inv_1 A->Y | cell_rise | 100000000 | drive | +9.36 % | +4.77 % | +17.90 % | +6.12 % | 0 | 248.435 |
| inv_1 A->Y | cell_rise | 315000000 | bti_only | +7.44 % | +5.19 % | +18.92 % | +5.88 % | 0 | 113.599 |
| inv_1 A->Y | cell_rise | 315000000 | hci_part | +5.88 % | +0.92 % | +26.07 % | +2.79 % | 0 | 360.086 |
| inv_1 A->Y | cell_rise | 315000000 | drive | +14.30 % | +6.30 % | +33.99 % | +8.67 % | 0 | 473.685 |
| inv_1 A->Y | cell_fall | 100000000 | bti_only | -0.14 % | -58.03 % | -0.01 % | -0.08 % | 0 | -12.405 |
| inv_1 A->Y | cell_fall | 100000000 | hci_part | +2.81 % | +0.24 % | +51.99 % | +1.12 % | 0 | 66.579 |
| inv_1 A->Y | cell_fall | 100000000 | drive | +1.91 % | -6.04 % | +8.69 % | +1.04 % | 0 | 66.269 |
| inv_1 A->Y | cell_fall | 315000000 | bti_only | -0.17 % | -69.74 % | -0.02 % | -0.09 % | 0 | -14.908 |
| inv_1 A->Y | cell_fall | 315000000 | hci_part | +5.94 % | +0.49 % | +111.88 % | +2.35 % | 0 | 139.803 |
| inv_1 A->Y | cell_fall | 315000000 | drive | +5.23 % | +0.15 % | +42.13 % | +2.25 % | 0 | 139.438 |
| inv_1 A->Y | rise_transition | 100000000 | bti_only | +5.12 % | +0.36 % | +5.85 % | +4.62 % | 0 | 94.547 |
| inv_1 A->Y | rise_transition | 100000000 | hci_part | +1.56 % | -0.17 % | +10.09 % | +1.33 % | 0 | 163.097 |
| inv_1 A->Y | rise_transition | 100000000 | drive | +6.41 % | +0.27 % | +15.94 % | +5.95 % | 0 | 257.644 |
| inv_1 A->Y | rise_transition | 315000000 | bti_only | +6.26 % | +0.11 % | +7.18 % | +5.73 % | 0 | 116.057 |
| inv_1 A->Y | rise_transition | 315000000 | hci_part | +3.35 % | -0.02 % | +23.94 % | +2.84 % | 0 | 386.875 |
| inv_1 A->Y | rise_transition | 315000000 | drive | +8.83 % | +0.39 % | +31.12 % | +8.57 % | 0 | 502.930 |
| inv_1 A->Y | fall_transition | 100000000 | bti_only | +0.03 % | -0.05 % | +1.12 % | +0.12 % | 0 | 2.539 |
| inv_1 A->Y | fall_transition | 100000000 | hci_part | +0.78 % | -0.00 % | +5.55 % | +0.13 % | 0 | 42.868 |
| inv_1 A->Y | fall_transition | 100000000 | drive | +1.29 % | +0.07 % | +5.55 % | +0.24 % | 0 | 42.867 |
| inv_1 A->Y | fall_transition | 315000000 | bti_only | +0.04 % | -0.02 % | +1.39 % | +0.07 % | 0 | 3.103 |
| inv_1 A->Y | fall_transition | 315000000 | hci_part | +1.55 % | -0.03 % | +12.11 % | +0.44 % | 0 | 93.570 |
| inv_1 A->Y | fall_transition | 315000000 | drive | +1.97 % | +0.16 % | +12.11 % | +0.51 % | 0 | 93.568 |
| nand2_4 A->Y (B) | cell_rise | 100000000 | bti_only | +6.38 % | +4.27 % | +13.18 % | +4.56 % | 0 | 93.093 |
| nand2_4 A->Y (B) | cell_rise | 100000000 | hci_part | +2.40 % | +0.45 % | +11.31 % | +0.96 % | 0 | 146.332 |
| nand2_4 A->Y (B) | cell_rise | 100000000 | drive | +9.25 % | +4.75 % | +18.36 % | +5.53 % | 0 | 239.425 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | bti_only | +7.83 % | +5.21 % | +16.09 % | +5.58 % | 0 | 114.012 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | hci_part | +5.22 % | +0.94 % | +26.74 % | +2.06 % | 0 | 338.759 |
| nand2_4 A->Y (B) | cell_rise | 315000000 | drive | +13.93 % | +6.22 % | +35.40 % | +7.64 % | 0 | 452.771 |
| nand2_4 A->Y (B) | cell_fall | 100000000 | bti_only | -0.15 % | -34.88 % | -0.02 % | -0.07 % | 2 | -13.976 |
| nand2_4 A->Y (B) | cell_fall | 100000000 | hci_part | +3.42 % | +0.39 % | +45.57 % | +1.33 % | 2 | 96.009 |
| nand2_4 A->Y (B) | cell_fall | 100000000 | drive | +2.26 % | +0.04 % | +11.17 % | +1.26 % | 2 | 95.648 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | bti_only | -0.18 % | -41.64 % | -0.02 % | -0.08 % | 2 | -16.726 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | hci_part | +7.24 % | +0.81 % | +100.09 % | +2.72 % | 2 | 208.859 |
| nand2_4 A->Y (B) | cell_fall | 315000000 | drive | +5.69 % | +0.39 % | +58.45 % | +2.65 % | 2 | 208.434 |
| nand2_4 A->Y (B) | rise_transition | 100000000 | bti_only | +5.54 % | -0.59 % | +6.40 % | +3.31 % | 0 | 92.853 |
| nand2_4 A->Y (B) | rise_transition | 100000000 | hci_part | +1.48 % | -0.04 % | +10.38 % | +0.83 % | 0 | 150.671 |
| nand2_4 A->Y (B) | rise_transition | 100000000 | drive | +6.25 % | -0.58 % | +16.78 % | +4.14 % | 0 | 243.523 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | bti_only | +6.81 % | -0.58 % | +7.86 % | +4.22 % | 0 | 114.115 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | hci_part | +2.75 % | -0.12 % | +24.73 % | +1.55 % | 0 | 358.915 |
| nand2_4 A->Y (B) | rise_transition | 315000000 | drive | +8.89 % | -0.70 % | +32.59 % | +5.77 % | 0 | 473.023 |
| nand2_4 A->Y (B) | fall_transition | 100000000 | bti_only | +0.01 % | -0.23 % | +1.65 % | +0.03 % | 0 | 3.560 |
| nand2_4 A->Y (B) | fall_transition | 100000000 | hci_part | +0.86 % | +0.00 % | +6.72 % | +0.14 % | 0 | 71.697 |
| nand2_4 A->Y (B) | fall_transition | 100000000 | drive | +1.37 % | -0.11 % | +6.72 % | +0.17 % | 0 | 71.697 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | bti_only | +0.00 % | -0.27 % | +2.05 % | -0.00 % | 0 | 4.330 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | hci_part | +1.72 % | +0.01 % | +14.97 % | +0.44 % | 0 | 159.827 |
| nand2_4 A->Y (B) | fall_transition | 315000000 | drive | +2.74 % | -0.03 % | +14.97 % | +0.44 % | 0 | 159.827 |
| nand2_4 B->Y (A) | cell_rise | 100000000 | bti_only | +6.47 % | +4.87 % | +11.64 % | +4.91 % | 0 | 93.570 |
| nand2_4 B->Y (A) | cell_rise | 100000000 | hci_part | +2.38 % | +0.60 % | +11.35 % | +1.07 % | 0 | 147.055 |
| nand2_4 B->Y (A) | cell_rise | 100000000 | drive | +8.88 % | +5.65 % | +18.42 % | +5.98 % | 0 | 240.626 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | bti_only | +7.93 % | +5.95 % | +14.22 % | +6.01 % | 0 | 114.601 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | hci_part | +5.15 % | +1.25 % | +26.84 % | +2.29 % | 0 | 340.403 |
| nand2_4 B->Y (A) | cell_rise | 315000000 | drive | +13.63 % | +7.44 % | +35.52 % | +8.30 % | 0 | 455.005 |
| nand2_4 B->Y (A) | cell_fall | 100000000 | bti_only | -0.09 % | -71.47 % | +0.02 % | -0.02 % | 1 | -8.423 |
| nand2_4 B->Y (A) | cell_fall | 100000000 | hci_part | +3.20 % | +0.35 % | +142.83 % | +1.37 % | 1 | 106.004 |
| nand2_4 B->Y (A) | cell_fall | 100000000 | drive | +3.00 % | +0.04 % | +71.36 % | +1.35 % | 1 | 105.728 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | bti_only | -0.11 % | -84.26 % | +0.02 % | -0.03 % | 1 | -9.919 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | hci_part | +6.66 % | +0.73 % | +310.61 % | +2.83 % | 1 | 228.475 |
| nand2_4 B->Y (A) | cell_fall | 315000000 | drive | +6.43 % | +0.36 % | +226.35 % | +2.81 % | 1 | 228.150 |
| nand2_4 B->Y (A) | rise_transition | 100000000 | bti_only | +5.71 % | -0.32 % | +6.41 % | +4.30 % | 0 | 93.120 |
| nand2_4 B->Y (A) | rise_transition | 100000000 | hci_part | +1.24 % | -0.38 % | +10.36 % | +0.88 % | 0 | 150.453 |
| nand2_4 B->Y (A) | rise_transition | 100000000 | drive | +6.40 % | -0.61 % | +16.77 % | +5.18 % | 0 | 243.572 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | bti_only | +7.02 % | -0.43 % | +7.88 % | +5.30 % | 0 | 114.441 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | hci_part | +2.68 % | -0.43 % | +24.68 % | +2.01 % | 0 | 358.518 |
| nand2_4 B->Y (A) | rise_transition | 315000000 | drive | +9.04 % | -0.86 % | +32.55 % | +7.31 % | 0 | 472.958 |
| nand2_4 B->Y (A) | fall_transition | 100000000 | bti_only | +0.00 % | -0.15 % | +0.77 % | -0.08 % | 0 | 1.558 |
| nand2_4 B->Y (A) | fall_transition | 100000000 | hci_part | +0.44 % | -0.47 % | +6.72 % | +0.40 % | 0 | 71.693 |
| nand2_4 B->Y (A) | fall_transition | 100000000 | drive | +0.70 % | -0.44 % | +6.72 % | +0.32 % | 0 | 71.693 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | bti_only | +0.00 % | -0.37 % | +0.92 % | -0.07 % | 0 | 1.854 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | hci_part | +0.84 % | -1.00 % | +14.97 % | +0.72 % | 0 | 159.827 |
| nand2_4 B->Y (A) | fall_transition | 315000000 | drive | +1.05 % | -0.82 % | +14.97 % | +0.65 % | 0 | 159.828 |
