# Unmet figures

Figures that riage does not yet meet, one row each, with the value measured by
the test that checks it. `.ci/run` prints this file. The tests fail if a miss
is not listed here and if a listed row is in fact met. No release is cut while
a row remains.

| key | figure | bound | measured |
|---|---|---|---|
| kit-median sky130_fd_sc_hd__inv_1 A->Y rise_transition | fresh vs kit tt_025C_1v80, median abs error (LOD on) | <= 10 % | 12.9 % |
| kit-median sky130_fd_sc_hd__buf_8 A->X cell_rise | fresh vs kit tt_025C_1v80, median abs error (LOD on) | <= 10 % | 10.3 % |
| kit-median sky130_fd_sc_hd__buf_8 A->X rise_transition | fresh vs kit tt_025C_1v80, median abs error (LOD on) | <= 10 % | 12.2 % |
| bench-efficiency 8 workers | parallel efficiency T1/(8 T8) of the default job, `scripts/bench.sh` (reports/bench.md); the pool keeps its 8 workers 93 % busy, but this machine runs 8 copies of one batch of riage units at 78 % of their speed alone (an awk loop at 74 %) | >= 85 % | 64 % |
