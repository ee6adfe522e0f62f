# Unmet figures

Figures that riage does not yet meet, one row each, with the value measured by
the test that checks it. `.ci/run` prints this file. The tests fail if a miss
is not listed here and if a listed row is in fact met. No release is cut while
a row remains.

| key | figure | bound | measured |
|---|---|---|---|
| bench-efficiency 8 workers | parallel efficiency T1/(8 T8) of the default job, `scripts/bench.sh` (reports/bench.md); the pool keeps its 8 workers 93 % busy, but this machine runs 8 copies of one batch of riage units at 78 % of their speed alone (an awk loop at 74 %) | >= 85 % | 64 % |
| hci-direct-worst sky130_fd_sc_hd__nand2_4 A->Y rise_transition | drive-case (BTI + HCI, EXAMPLE laws) tables at a slew, load and stress time they never saw (0.4286 ns, 92.90 fF, t = 1.8e8 s between the 1e8 s and 3.15e8 s libraries) vs a direct `ngspice -b` drive-case run, worst error (tests/hci.rs); the fresh table at the same point is off by +4.9 %, so the miss is the grid's interpolation (reports/hci.md) | max(5 %, 2 ps) | 5.5 % |
| hci-signature buf_8 A->X cell_rise | HCI signature: the HCI part of the delay grows with slew at each load and with load at each slew (tests/hci.rs); largest fall beyond the measured noise, a load step at the largest input slew (5 ns, from grid point [6][2]) where the first stage's own output slew shrinks as the load grows (reports/hci.md) | no fall beyond noise | -10.20 ps |
| hci-signature buf_8 A->X cell_fall | as above, on the falling output; here the largest fall is a slew step from grid point [1][5] (tests/hci.rs prints each step) | no fall beyond noise | -3.76 ps |
| playback-worst sky130_fd_sc_hd__buf_8 A->X cell_rise | the derate report played back: fresh table x reported BTI-only derate (t = 3.15e8 s) at a slew and load the grid never saw (1.057 ns, 5.0 fF) vs a direct `ngspice -b` run of the aged extracted cell (tests/spine.rs); the fresh table alone is -5.7 % off there: the grid's interpolation (reports/derate.md) | max(5 %, 2 ps) | 6.0 % |
| playback-worst sky130_fd_sc_hd__nand2_4 A->Y cell_fall | as above at 0.4286 ns, 2.9 fF; the fresh table alone is -4.6 % off there | max(5 %, 2 ps) | 5.9 % |
| playback-worst sky130_fd_sc_hd__inv_1 A->Y cell_fall | as above at 0.4286 ns, 2.2 fF; the fresh table alone is -4.7 % off there | max(5 %, 2 ps) | 5.1 % |
| derate-file-drive chain input-fall | the report's per-cell derate file (grid medians, drive case, t = 3.15e8 s, EXAMPLE laws) on the six-stage chain against the drive-case Liberty, must beat one flat derate (median rule, +1.94 %) on the same path (tests/hci.rs); with HCI the derate depends on each point's slew and load, which no per-cell factor can follow (reports/derate.md) | below the flat median's error | 2.1 % |
| cells-pincap sky130_fd_sc_hd__a2bb2oi_1 B1 fall_capacitance | fresh `fall_capacitance` (charge drawn by the input over its falling edge at the grid's middle slew and load, in the session) vs an independent 20 ns slow-ramp `ngspice -b` run of the same arc (tests/cells.rs); a2bb2oi_1's PMOS stack node `a_397_297#` is still drifting when the session's input falls (reports/cells.md) | <= 0.5 % | 0.5 % |
| tristate-kit-netlist sky130_fd_sc_hd__ebufn_4 TE_B->Z three_state_disable cell_rise | the 0->Z disable delay on the kit's reference netlist (no LOD, no parasitics) with the binned cards grows with the input slew (10 ps, 122 ps, 1.5 ns), as on riage's extraction and in the kit's tables (tests/tristate_direct.rs); smallest step between consecutive slews; the direct checks now run on riage's RC extraction, where it grows (reports/fidelity.md) | > 0 ps | -10.98 ps |
| cells-direct-worst sky130_fd_sc_hd__nand2_4 A->Y (B=1) cell_fall | the aged sample (BTI-only, t = 3.15e8 s, EXAMPLE law) at slews and loads the grid never saw vs a direct `ngspice -b` run of the aged extracted cell (tests/cells.rs; nand2_4 A->Y joined the aged sample in issue 16); the spine's playback of the same arc misses the same way (the grid's interpolation, issue 17) | max(5 %, 2 ps) | 5.2 % |
| mission ring-oscillators | ring oscillators per cell: a stressed and a reference copy of the cell's ring in one deck, the ageing shift read differentially (stressed against reference), shown to hold under supply and temperature offsets; riage has no `ro` module or subcommand (`riage --help` lists run, worker, report; issues 21 and 22), probed by tests/mission.rs | built (`riage ro`, with supply and temperature offsets) and gated in CI | not built |
| mission plain-netlist-kit-median | the kit comparison of a plain netlist: fresh tables of a schematic netlist (no parasitics) against the kit's Liberty, median per cell, arc and table, judged by `riage::spec::kit_median_ok(_, Netlist::Plain)`; the bound `KIT_MEDIAN_PLAIN` exists and tests/spec.rs pins it, but no test characterises a plain netlist or judges one with it (every kit comparison is `Netlist::Extracted`), probed by tests/mission.rs | 25 % median, built and gated in CI | not built |
| mission recovery | BTI recovery between stress intervals: dVth relaxing while the stress is off and the next interval starting from what is left; riage ages with one continuous power law per stress time (`--a`, `--n`, `--stress`) and `riage run --help` has no recovery option, probed by tests/mission.rs | built and gated in CI | not built |
| mission ss-ff-corners | ss and ff corners characterised and validated: fresh and aged tables at the kit's ss_ and ff_ corners judged against the kit's Liberty of the same corner; every test that compares tables with the kit runs at tt_025C_1v80 only (tests/spec.rs checks ss and ff headers and decks, no tables; reports/fidelity.md's corner study has no gate), probed by tests/mission.rs | built and gated in CI (the kit median bound, as at tt) | not built |
| mission sg13g2_stdcell | IHP's sg13g2_stdcell (`ihp-sg13g2` under $PDK_ROOT): riage finds the kit but names Liberty files `<lib>__<corner>.lib`, process cards `corners/<process>.spice` and cells `<lib>__<cell>` as sky130A does, so no corner of the kit sets up (`riage run --kit ihp-sg13g2 --lib sg13g2_stdcell --corner typ_1p20V_25C` refuses: no sg13g2_stdcell__typ_1p20V_25C.lib) and no sg13g2 cell is characterised, probed by tests/mission.rs | built and gated in CI | not built |
