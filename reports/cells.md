# Four more cells from layout: nor3_1, a2bb2oi_1, mux2_1, fa_2 (issue 8)

> **Flow before issue 15.** The figures in this report were measured with
> the kit's continuous model cards (`libs.tech/combined/continuous`) and
> the C-only extraction, riage's flow until issue 15. Since then riage
> characterises with the kit's binned cards and the resistive extraction
> (`--models binned --extract rc`, the defaults); the same tests print this
> report's figures for that flow, and [fidelity.md](fidelity.md) gives the
> kit medians of every table, the run that measured them and the rows of
> UNMET.md they leave. The old flow remains available as `--models
> continuous --extract c`.

> **As of issue 8's run, not re-measured.** The figures of this report
> were printed by `tests/cells.rs` and committed with it in 92c98cf on
> 2026-12-17 (03:33 UTC); the report does not record that run's exact
> command or commit (the tree of 92c98cf or its parent). The Time section
> names its own runs. None of the figures was re-measured on the current
> flow for this report; the adopted flow's kit medians are in
> [fidelity.md](fidelity.md) (commit 46676ea).

Measured by `tests/cells.rs` (one `riage run` of the seven cells of the
mission, LOD on, `tt_025C_1v80`): the fresh library over every grid point of
every sensitising state of every cell, and at t = 3.15e8 s with the
EXAMPLE laws (BTI A = 0.002 V/s^(1/6); HCI A = 1e-7 V/s^0.63 for both types,
s_ref = 0.1 ns) a BTI-only and a drive-case (BTI + HCI) library of the
committed sample `tests/cases/cells/aged_sample.txt`. Every figure below
is from that run's own output (printed by the test); misses are rows of
UNMET.md. A sample of the fresh library with the four cells is
[samples/sky130_fd_sc_hd__tt_025C_1v80__riage_fresh_issue8_cells.lib](samples/sky130_fd_sc_hd__tt_025C_1v80__riage_fresh_issue8_cells.lib).

## What riage writes for them

- **Arcs, one per sensitising state.** nor3_1: A, B, C -> Y, one state each
  (the other two inputs low), negative_unate. a2bb2oi_1 (Y = (A1_N | A2_N)
  & !(B1 & B2)): A1_N and A2_N -> Y positive_unate through the internal NOR,
  three states each; B1 and B2 -> Y negative_unate, three states each.
  mux2_1: A0 -> X (S=0, A1 either) and A1 -> X (S=1, A0 either),
  positive_unate; S -> X non-unate: A0=0, A1=1 positive_unate, A0=1, A1=0
  negative_unate. fa_2: A, B, CIN -> COUT positive_unate, two states each;
  A, B, CIN -> SUM non-unate, two positive_unate and two negative_unate
  states each. 39 state arcs.
- **Liberty.** Per related pin and sense with several states, one default
  group (no `when`, every value the largest over the states), then one
  group per state with `when` and `sdf_cond`; with one state, one group.
  Each output has its own function, grid (fa_2 SUM: the kit's SUM index,
  to 0.2884 pF) and `max_capacitance`. The other output of fa_2 is loaded
  with 0.5 fF, the smallest load of the kit's index, while an arc to one
  output is measured.
- **Static stages.** a2bb2oi_1's A_N NOR (`a_109_47#`) does not switch on the
  B arcs, mux2_1's S inverter (`a_505_21#`) not on the A0/A1 arcs, fa_2's
  carry stages not on some SUM states: recorded as static (no slew, no HCI
  weight, BTI on their PMOS), and the direct check finds the same nodes
  static.
- **OpenSTA** (3.1.0) reads every library with no warning and lists every arc
  set with its `when` and `sdf_cond` (`tests/sta/read_cells.ok`,
  `read_cells_sample.ok`). It does not pick `when` groups by tied values or
  `set_case_analysis` (measured on fa_2 A->SUM with B=0, CIN=1: all three
  negative_unate sets stay enabled, only the positive_unate ones are
  disabled), so its delay is the default group's, the worst state's.

## Figures

### Fresh vs kit, default groups (the gate: median |error| <= 10 %)

Each cell: median |error| / worst signed error (%) per table, against the kit's `tt_025C_1v80` group of the same related pin and sense. **Bold** medians miss the 10 % bound and are rows of UNMET.md.

| cell | arc (default group) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| nor3_1 | A->Y | 4.1 / +9.6 | 1.8 / +20.7 | **13.0** / +20.3 | 0.9 / +3.3 |
| nor3_1 | B->Y | 8.2 / +10.8 | 3.9 / +52.0 | **12.6** / +19.6 | 1.6 / +6.4 |
| nor3_1 | C->Y | **10.5** / +17.9 | 2.8 / +132.7 | **11.9** / +21.3 | 1.7 / +8.6 |
| a2bb2oi_1 | A1_N->Y | 2.7 / +9.8 | 4.7 / +6.7 | 3.3 / -3.9 | 5.5 / +6.9 |
| a2bb2oi_1 | A2_N->Y | 2.1 / +15.8 | 6.8 / +9.9 | 3.3 / -3.9 | 5.5 / +6.8 |
| a2bb2oi_1 | B1->Y | 4.7 / -10.4 | 9.9 / +23.7 | 3.4 / +4.6 | **13.6** / +15.5 |
| a2bb2oi_1 | B2->Y | 1.6 / -6.2 | **12.9** / +53.4 | 4.0 / +10.3 | **11.9** / +17.1 |
| mux2_1 | A0->X | 8.5 / +14.6 | 6.4 / +10.0 | **11.1** / +14.6 | 9.8 / +15.6 |
| mux2_1 | A1->X | 8.4 / +14.1 | 5.3 / +8.3 | **10.9** / +12.9 | 9.6 / +15.3 |
| mux2_1 | S->X positive_unate | 6.4 / +9.9 | 4.8 / +8.7 | **10.9** / +14.3 | 4.8 / +11.7 |
| mux2_1 | S->X negative_unate | 6.2 / +9.4 | 4.5 / +6.2 | **12.0** / +16.1 | 3.8 / +11.1 |
| fa_2 | A->COUT | 1.5 / +5.2 | 2.3 / +4.2 | 1.6 / +8.4 | 2.9 / +7.4 |
| fa_2 | B->COUT | 3.4 / +11.9 | 3.4 / +5.2 | 1.2 / +12.5 | 3.2 / +7.4 |
| fa_2 | CIN->COUT | 1.0 / +5.7 | 2.6 / +4.0 | 1.2 / +4.6 | 5.7 / +8.6 |
| fa_2 | A->SUM positive_unate | 3.2 / +7.6 | 0.8 / -2.0 | 2.8 / +10.4 | 2.5 / +7.7 |
| fa_2 | A->SUM negative_unate | 2.1 / +4.6 | 3.1 / +4.5 | 2.4 / -3.1 | 4.5 / +11.2 |
| fa_2 | B->SUM positive_unate | 4.9 / +9.0 | 1.2 / +1.8 | 2.7 / +9.8 | 2.0 / +7.2 |
| fa_2 | B->SUM negative_unate | 3.2 / +5.5 | 2.5 / +5.3 | 2.3 / -3.0 | 5.2 / +9.1 |
| fa_2 | CIN->SUM positive_unate | 6.1 / +9.2 | 3.9 / +5.3 | 2.7 / +10.3 | 2.5 / +7.4 |
| fa_2 | CIN->SUM negative_unate | 2.2 / +3.9 | 2.7 / +3.8 | 2.4 / +5.6 | 1.7 / +6.7 |

### Fresh vs kit, every state's group (printed, no bound)

Median |error| / worst signed error (%) of each `when` group against the kit's group of the same related pin and sense (the kit has no per-state groups).

| cell | arc and state | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| a2bb2oi_1 | A1_N->Y when !A2_N&!B1&!B2 | 26.2 / -32.0 | 4.4 / +6.4 | 32.4 / -45.3 | 4.1 / -17.9 |
| a2bb2oi_1 | A1_N->Y when !A2_N&!B1&B2 | 2.7 / +9.8 | 4.7 / +6.7 | 3.4 / -4.0 | 5.5 / +6.9 |
| a2bb2oi_1 | A1_N->Y when !A2_N&B1&!B2 | 6.4 / -22.6 | 4.5 / +6.6 | 10.3 / -23.4 | 4.1 / -18.4 |
| a2bb2oi_1 | A2_N->Y when !A1_N&!B1&!B2 | 26.5 / -32.4 | 6.4 / +9.5 | 31.8 / -45.5 | 4.0 / -18.3 |
| a2bb2oi_1 | A2_N->Y when !A1_N&!B1&B2 | 2.1 / +15.8 | 6.7 / +9.9 | 3.3 / -4.0 | 5.5 / +6.8 |
| a2bb2oi_1 | A2_N->Y when !A1_N&B1&!B2 | 5.4 / -22.0 | 6.6 / +9.6 | 10.3 / -23.4 | 4.1 / -18.6 |
| a2bb2oi_1 | B1->Y when !A1_N&A2_N&B2 | 4.7 / -10.4 | 9.9 / +23.7 | 3.4 / +4.6 | 13.6 / +15.5 |
| a2bb2oi_1 | B1->Y when A1_N&!A2_N&B2 | 4.7 / -10.4 | 9.9 / +23.7 | 3.4 / +4.6 | 13.6 / +15.5 |
| a2bb2oi_1 | B1->Y when A1_N&A2_N&B2 | 4.8 / -11.1 | 9.9 / +23.6 | 3.5 / +4.6 | 12.7 / +14.5 |
| a2bb2oi_1 | B2->Y when !A1_N&A2_N&B1 | 1.6 / -6.3 | 12.8 / +53.4 | 4.0 / +10.2 | 11.9 / +17.0 |
| a2bb2oi_1 | B2->Y when A1_N&!A2_N&B1 | 1.6 / -6.2 | 12.8 / +53.4 | 4.0 / +10.3 | 11.9 / +17.1 |
| a2bb2oi_1 | B2->Y when A1_N&A2_N&B1 | 1.6 / -7.0 | 12.9 / +53.3 | 3.9 / +10.2 | 11.4 / +15.8 |
| mux2_1 | A0->X when !A1&!S | 8.2 / +14.6 | 2.6 / -5.2 | 9.7 / +11.1 | 9.1 / +15.6 |
| mux2_1 | A0->X when A1&!S | 8.3 / +10.0 | 6.4 / +10.0 | 11.1 / +14.6 | 4.8 / +11.9 |
| mux2_1 | A1->X when !A0&S | 8.2 / +14.1 | 2.9 / -6.6 | 9.7 / -11.5 | 8.5 / +15.3 |
| mux2_1 | A1->X when A0&S | 8.0 / +9.9 | 5.3 / +8.3 | 10.9 / +12.9 | 3.8 / +10.5 |
| mux2_1 | S->X positive_unate when !A0&A1 | 6.4 / +9.9 | 4.8 / +8.7 | 10.9 / +14.3 | 4.8 / +11.7 |
| mux2_1 | S->X negative_unate when A0&!A1 | 6.2 / +9.4 | 4.5 / +6.2 | 12.0 / +16.1 | 3.8 / +11.1 |
| fa_2 | A->COUT when !B&CIN | 1.5 / +4.9 | 2.3 / +4.2 | 1.3 / +7.6 | 2.9 / +7.4 |
| fa_2 | A->COUT when B&!CIN | 1.2 / +5.2 | 1.0 / -1.8 | 1.6 / +8.4 | 2.1 / +4.7 |
| fa_2 | B->COUT when !A&CIN | 1.2 / -2.0 | 3.4 / +5.2 | 1.2 / +3.5 | 3.0 / +7.4 |
| fa_2 | B->COUT when A&!CIN | 3.4 / +11.9 | 8.2 / -15.8 | 2.6 / +12.5 | 2.1 / -10.3 |
| fa_2 | CIN->COUT when !A&B | 1.0 / -1.9 | 2.6 / +4.0 | 1.2 / +4.6 | 2.9 / +8.5 |
| fa_2 | CIN->COUT when A&!B | 1.0 / +5.7 | 2.9 / -5.3 | 3.8 / -8.2 | 3.6 / +8.6 |
| fa_2 | A->SUM positive_unate when !B&!CIN | 6.8 / -22.2 | 0.8 / -2.0 | 4.3 / -12.0 | 2.5 / +7.7 |
| fa_2 | A->SUM positive_unate when B&CIN | 3.2 / +7.6 | 24.3 / -33.5 | 2.8 / +10.4 | 17.9 / -24.9 |
| fa_2 | A->SUM negative_unate when !B&CIN | 1.9 / +4.6 | 2.9 / +4.5 | 2.5 / -3.1 | 0.9 / +5.0 |
| fa_2 | A->SUM negative_unate when B&!CIN | 1.9 / +4.6 | 1.0 / +3.4 | 5.6 / -11.4 | 4.5 / +11.2 |
| fa_2 | B->SUM positive_unate when !A&!CIN | 9.5 / -19.4 | 1.2 / +1.8 | 6.5 / -14.5 | 2.0 / +7.2 |
| fa_2 | B->SUM positive_unate when A&CIN | 4.9 / +9.0 | 27.3 / -36.3 | 2.7 / +9.8 | 19.6 / -29.1 |
| fa_2 | B->SUM negative_unate when !A&CIN | 3.2 / +5.5 | 2.2 / +2.9 | 2.3 / -3.0 | 1.5 / +6.9 |
| fa_2 | B->SUM negative_unate when A&!CIN | 1.3 / -10.3 | 3.3 / -6.4 | 4.2 / -9.8 | 3.3 / +9.1 |
| fa_2 | CIN->SUM positive_unate when !A&!B | 16.7 / -22.5 | 3.9 / +5.3 | 4.5 / -9.8 | 2.5 / +7.4 |
| fa_2 | CIN->SUM positive_unate when A&B | 6.1 / +9.2 | 26.6 / -40.7 | 2.7 / +10.3 | 19.4 / -29.4 |
| fa_2 | CIN->SUM negative_unate when !A&B | 2.2 / +3.9 | 2.7 / +3.8 | 2.5 / -3.2 | 1.7 / +6.7 |
| fa_2 | CIN->SUM negative_unate when A&!B | 0.4 / -1.3 | 2.1 / -3.0 | 2.4 / +5.6 | 0.9 / -2.2 |

### Aged sample (BTI-only, t = 3.15e8 s, EXAMPLE A) vs direct `ngspice -b` runs at unseen slews and loads

Worst signed relative error per arc over its four tables and points (bound max(5 %, 2 ps)).

| cell | arc | state | worst error | ps | table | at |
|---|---|---|---|---|---|---|
| a2bb2oi_1 | A1_N->Y | A2_N=0,B1=0,B2=1 | -1.5 % | -5.53 | cell_fall | 0.4286 ns, 0.0203 pF |
| a2bb2oi_1 | B1->Y | A1_N=1,A2_N=0,B2=1 | -2.4 % | -6.57 | cell_fall | 0.4286 ns, 0.0203 pF |
| fa_2 | A->SUM | B=0,CIN=1 | -1.1 % | -7.65 | cell_fall | 0.4286 ns, 0.0588 pF |
| inv_1 | A->Y | - | -3.7 % | -12.00 | cell_fall | 0.4286 ns, 0.0415 pF |
| mux2_1 | S->X | A0=0,A1=1 | -0.9 % | -4.52 | cell_rise | 0.4286 ns, 0.0401 pF |
| mux2_1 | S->X | A0=1,A1=0 | -1.0 % | -5.94 | cell_fall | 0.4286 ns, 0.0401 pF |
| mux2_1 | A0->X | A1=0,S=0 | -1.4 % | -1.16 | fall_transition | 0.0350 ns, 0.0057 pF |
| nor3_1 | A->Y | B=0,C=0 | -3.8 % | -8.34 | cell_fall | 0.4286 ns, 0.0163 pF |
| nor3_1 | C->Y | A=0,B=0 | -4.2 % | -8.61 | cell_fall | 0.4286 ns, 0.0163 pF |

### Drive case (BTI + HCI, EXAMPLE laws) vs direct drive-case runs at a grid point and an unseen point

Worst signed relative error per arc over its four tables and points (bound max(5 %, 2 ps)).

| cell | arc | state | worst error | ps | table | at | static stages |
|---|---|---|---|---|---|---|---|
| a2bb2oi_1 | A1_N->Y | A2_N=0,B1=0,B2=1 | -0.6 % | -0.94 | cell_fall | 0.0350 ns, 0.0039 pF | none |
| a2bb2oi_1 | B1->Y | A1_N=1,A2_N=0,B2=1 | -0.5 % | -0.87 | cell_rise | 0.0350 ns, 0.0039 pF | `a_109_47#` |
| fa_2 | A->SUM | B=0,CIN=1 | -0.9 % | -0.61 | fall_transition | 0.0350 ns, 0.0071 pF | none |
| inv_1 | A->Y | - | +2.7 % | +0.88 | fall_transition | 0.0350 ns, 0.0058 pF | none |
| mux2_1 | S->X | A0=0,A1=1 | -0.8 % | -0.69 | fall_transition | 0.0350 ns, 0.0057 pF | none |
| mux2_1 | S->X | A0=1,A1=0 | -0.8 % | -0.68 | fall_transition | 0.0350 ns, 0.0057 pF | none |
| mux2_1 | A0->X | A1=0,S=0 | -1.4 % | -1.19 | fall_transition | 0.0350 ns, 0.0057 pF | `a_505_21#` |
| nor3_1 | A->Y | B=0,C=0 | +1.9 % | +0.65 | fall_transition | 0.0350 ns, 0.0035 pF | none |
| nor3_1 | C->Y | A=0,B=0 | +2.7 % | +0.73 | fall_transition | 0.0350 ns, 0.0035 pF | none |

### Fresh state and default groups vs direct runs in the stated state

fa_2 A->SUM (four states, both senses) and mux2_1 S->X (both senses), at the cell's first unseen point; a default group against the largest of its states' runs. Bound max(5 %, 2 ps).

| group | table | Liberty (ps) | direct (ps) | error |
|---|---|---|---|---|
| fa_2 A->SUM when !B&!CIN | cell_rise | 170.73 | 171.86 | -0.7 % |
| fa_2 A->SUM when !B&!CIN | cell_fall | 469.89 | 472.32 | -0.5 % |
| fa_2 A->SUM when !B&!CIN | rise_transition | 61.70 | 61.82 | -0.2 % |
| fa_2 A->SUM when !B&!CIN | fall_transition | 88.99 | 89.86 | -1.0 % |
| fa_2 A->SUM when !B&CIN | cell_rise | 590.47 | 591.82 | -0.2 % |
| fa_2 A->SUM when !B&CIN | cell_fall | 437.43 | 439.20 | -0.4 % |
| fa_2 A->SUM when !B&CIN | rise_transition | 67.89 | 67.91 | -0.0 % |
| fa_2 A->SUM when !B&CIN | fall_transition | 64.03 | 64.65 | -1.0 % |
| fa_2 A->SUM when B&!CIN | cell_rise | 588.49 | 589.65 | -0.2 % |
| fa_2 A->SUM when B&!CIN | cell_fall | 421.04 | 422.54 | -0.4 % |
| fa_2 A->SUM when B&!CIN | rise_transition | 64.71 | 64.71 | -0.0 % |
| fa_2 A->SUM when B&!CIN | fall_transition | 68.46 | 69.27 | -1.2 % |
| fa_2 A->SUM when B&CIN | cell_rise | 221.34 | 222.79 | -0.7 % |
| fa_2 A->SUM when B&CIN | cell_fall | 322.64 | 325.75 | -1.0 % |
| fa_2 A->SUM when B&CIN | rise_transition | 70.23 | 70.57 | -0.5 % |
| fa_2 A->SUM when B&CIN | fall_transition | 66.37 | 67.00 | -1.0 % |
| mux2_1 S->X when !A0&A1 | cell_rise | 148.65 | 149.23 | -0.4 % |
| mux2_1 S->X when !A0&A1 | cell_fall | 345.68 | 347.55 | -0.5 % |
| mux2_1 S->X when !A0&A1 | rise_transition | 74.02 | 73.77 | 0.3 % |
| mux2_1 S->X when !A0&A1 | fall_transition | 75.40 | 76.09 | -0.9 % |
| mux2_1 S->X when A0&!A1 | cell_rise | 216.90 | 217.29 | -0.2 % |
| mux2_1 S->X when A0&!A1 | cell_fall | 344.58 | 346.60 | -0.6 % |
| mux2_1 S->X when A0&!A1 | rise_transition | 74.19 | 73.93 | 0.3 % |
| mux2_1 S->X when A0&!A1 | fall_transition | 75.39 | 76.07 | -0.9 % |
| fa_2 A->SUM positive_unate default | cell_rise | 221.34 | 222.79 | -0.7 % |
| fa_2 A->SUM positive_unate default | cell_fall | 469.89 | 472.32 | -0.5 % |
| fa_2 A->SUM positive_unate default | rise_transition | 70.23 | 70.57 | -0.5 % |
| fa_2 A->SUM positive_unate default | fall_transition | 88.99 | 89.86 | -1.0 % |
| fa_2 A->SUM negative_unate default | cell_rise | 590.47 | 591.82 | -0.2 % |
| fa_2 A->SUM negative_unate default | cell_fall | 437.43 | 439.20 | -0.4 % |
| fa_2 A->SUM negative_unate default | rise_transition | 67.89 | 67.91 | -0.0 % |
| fa_2 A->SUM negative_unate default | fall_transition | 68.46 | 69.27 | -1.2 % |
| mux2_1 S->X positive_unate default | cell_rise | 148.65 | 149.23 | -0.4 % |
| mux2_1 S->X positive_unate default | cell_fall | 345.68 | 347.55 | -0.5 % |
| mux2_1 S->X positive_unate default | rise_transition | 74.02 | 73.77 | 0.3 % |
| mux2_1 S->X positive_unate default | fall_transition | 75.40 | 76.09 | -0.9 % |
| mux2_1 S->X negative_unate default | cell_rise | 216.90 | 217.29 | -0.2 % |
| mux2_1 S->X negative_unate default | cell_fall | 344.58 | 346.60 | -0.6 % |
| mux2_1 S->X negative_unate default | rise_transition | 74.19 | 73.93 | 0.3 % |
| mux2_1 S->X negative_unate default | fall_transition | 75.39 | 76.07 | -0.9 % |

### Planted faults

> **Since issue 16** these faults are no longer switches in riage: each is a patch or an edited copy applied by a test, run on every cell of tests/cells.rs' run; the list, how each is planted and the values that catch it now are in [faults.md](faults.md). What follows is as of this report's run.

- when on the wrong state (fa_2 A->SUM): worst |error| of the points more than 2 ps off 44.2 % on fa_2 A->SUM when B&CIN cell_fall -> caught
- S->X positive and negative groups swapped (mux2_1): worst |error| of the points more than 2 ps off 45.4 % on mux2_1 S->X when !A0&A1 cell_rise -> caught
- default group the best state (min for max): worst |error| of the points more than 2 ps off 31.7 % on fa_2 A->SUM positive_unate default cell_fall -> caught

### Timed path through every new cell

Chain 0.1 ns, 0.01 pF through every new cell: OpenSTA vs ngspice

| library | input edge | OpenSTA (ps) | ngspice (ps) | error |
|---|---|---|---|---|
| fresh | rise | 1450.59 | 1444.50 | 0.4 % |
| fresh | fall | 1050.59 | 1040.63 | 1.0 % |
| t3.15e8s | rise | 1546.13 | 1539.66 | 0.4 % |
| t3.15e8s | fall | 1094.90 | 1094.62 | 0.0 % |

### Pin capacitance vs an independent slow-ramp run

| cell | pin | attribute | ours (fF) | independent (fF) | diff |
|---|---|---|---|---|---|
| nor3_1 | A | capacitance | 2.6014 | 2.6055 | -0.157 % |
| nor3_1 | A | rise_capacitance | 2.6009 | 2.6053 | -0.168 % |
| nor3_1 | A | fall_capacitance | 2.6019 | 2.6057 | -0.147 % |
| nor3_1 | B | capacitance | 2.7240 | 2.7266 | -0.095 % |
| nor3_1 | B | rise_capacitance | 2.7242 | 2.7267 | -0.092 % |
| nor3_1 | B | fall_capacitance | 2.7238 | 2.7265 | -0.098 % |
| nor3_1 | C | capacitance | 2.5251 | 2.5245 | +0.022 % |
| nor3_1 | C | rise_capacitance | 2.5248 | 2.5252 | -0.016 % |
| nor3_1 | C | fall_capacitance | 2.5254 | 2.5239 | +0.060 % |
| a2bb2oi_1 | A1_N | capacitance | 2.4125 | 2.4164 | -0.162 % |
| a2bb2oi_1 | A1_N | rise_capacitance | 2.4126 | 2.4161 | -0.145 % |
| a2bb2oi_1 | A1_N | fall_capacitance | 2.4123 | 2.4166 | -0.178 % |
| a2bb2oi_1 | A2_N | capacitance | 2.5921 | 2.5911 | +0.038 % |
| a2bb2oi_1 | A2_N | rise_capacitance | 2.5922 | 2.5917 | +0.018 % |
| a2bb2oi_1 | A2_N | fall_capacitance | 2.5920 | 2.5905 | +0.059 % |
| a2bb2oi_1 | B1 | capacitance | 2.3872 | 2.3972 | -0.416 % |
| a2bb2oi_1 | B1 | rise_capacitance | 2.4007 | 2.4080 | -0.301 % |
| a2bb2oi_1 | B1 | fall_capacitance | 2.3737 | 2.3864 | -0.532 % |
| a2bb2oi_1 | B2 | capacitance | 2.6183 | 2.6260 | -0.293 % |
| a2bb2oi_1 | B2 | rise_capacitance | 2.6186 | 2.6255 | -0.262 % |
| a2bb2oi_1 | B2 | fall_capacitance | 2.6180 | 2.6265 | -0.324 % |
| mux2_1 | A0 | capacitance | 1.7994 | 1.8000 | -0.033 % |
| mux2_1 | A0 | rise_capacitance | 1.7997 | 1.8000 | -0.019 % |
| mux2_1 | A0 | fall_capacitance | 1.7992 | 1.8000 | -0.046 % |
| mux2_1 | A1 | capacitance | 2.1856 | 2.1860 | -0.020 % |
| mux2_1 | A1 | rise_capacitance | 2.1862 | 2.1862 | +0.001 % |
| mux2_1 | A1 | fall_capacitance | 2.1850 | 2.1859 | -0.041 % |
| mux2_1 | S | capacitance | 4.1117 | 4.1146 | -0.070 % |
| mux2_1 | S | rise_capacitance | 4.1191 | 4.1212 | -0.051 % |
| mux2_1 | S | fall_capacitance | 4.1043 | 4.1080 | -0.089 % |
| fa_2 | A | capacitance | 8.3906 | 8.4025 | -0.142 % |
| fa_2 | A | rise_capacitance | 8.4150 | 8.4193 | -0.052 % |
| fa_2 | A | fall_capacitance | 8.3663 | 8.3857 | -0.232 % |
| fa_2 | B | capacitance | 7.3205 | 7.3277 | -0.098 % |
| fa_2 | B | rise_capacitance | 7.3208 | 7.3209 | -0.002 % |
| fa_2 | B | fall_capacitance | 7.3201 | 7.3344 | -0.195 % |
| fa_2 | CIN | capacitance | 5.1703 | 5.1506 | +0.383 % |
| fa_2 | CIN | rise_capacitance | 5.1330 | 5.1170 | +0.313 % |
| fa_2 | CIN | fall_capacitance | 5.2077 | 5.1843 | +0.452 % |

### LVS

- LVS nor3_1: "Circuits match uniquely." (property errors: [])
- LVS a2bb2oi_1: "Circuits match uniquely." (property errors: [])
- LVS mux2_1: "Circuits match uniquely." (property errors: [])
- LVS fa_2: "Circuits match uniquely." (property errors: [])

### Yosys

- Yosys with fresh: small.v {"sky130_fd_sc_hd__a2bb2oi_1": 12, "sky130_fd_sc_hd__inv_1": 17, "sky130_fd_sc_hd__nand2_4": 34, "sky130_fd_sc_hd__nor3_1": 5}; arith.v {"sky130_fd_sc_hd__fa_2": 4, "sky130_fd_sc_hd__mux2_1": 4} (proved equal: true)
- Yosys with t3.15e8s: small.v {"sky130_fd_sc_hd__a2bb2oi_1": 12, "sky130_fd_sc_hd__inv_1": 17, "sky130_fd_sc_hd__nand2_4": 34, "sky130_fd_sc_hd__nor3_1": 5}; arith.v {"sky130_fd_sc_hd__fa_2": 4, "sky130_fd_sc_hd__mux2_1": 4} (proved equal: true)
- Yosys with t3.15e8s-drive: small.v {"sky130_fd_sc_hd__a2bb2oi_1": 12, "sky130_fd_sc_hd__inv_1": 17, "sky130_fd_sc_hd__nand2_4": 34, "sky130_fd_sc_hd__nor3_1": 5}; arith.v {"sky130_fd_sc_hd__fa_2": 4, "sky130_fd_sc_hd__mux2_1": 4} (proved equal: true)

### BTI signature on nor3_1 (aged vs fresh, median over the grid)

- sky130_fd_sc_hd__nor3_1 A->Y cell_rise: aged vs fresh median 9.3 %
- sky130_fd_sc_hd__nor3_1 A->Y cell_fall: aged vs fresh median -0.9 %
- sky130_fd_sc_hd__nor3_1 C->Y cell_rise: aged vs fresh median 9.6 %
- sky130_fd_sc_hd__nor3_1 C->Y cell_fall: aged vs fresh median -0.2 %

### Notes on the misses

- The kit-median misses (bold above, rows of UNMET.md) are output
  transitions of nor3_1 (its three-high PMOS stack, rise), a2bb2oi_1's B
  arcs (fall) and mux2_1 (rise), and two delays, each 10.5 % to 13.6 %;
  riage's tables are slower than the kit's there (signed medians +10.5 % to
  +13.6 %), as inv_1's `rise_transition` already is (12.9 %). The kit's
  tables come from its own characterisation, whose extraction and set-up
  riage does not know.
- The per-state table shows why the default group must be the worst: fa_2
  A->SUM positive_unate `cell_fall` is 24 % faster than the kit's (and than
  the default group) in state B=1, CIN=1 and within 1 % in B=0, CIN=0;
  a2bb2oi_1 A1_N->Y `cell_rise` is 26 % faster with B1=B2=0 than with B2=1.
- a2bb2oi_1 B1 `fall_capacitance` misses the 0.5 % pin-capacitance gate by
  0.03 points (-0.532 %). Its PMOS stack node `a_397_297#` is still
  drifting (0.82 V at 1.13 ns, 0.77 V at 2.63 ns) when the session's input
  falls, so charge drawn on the falling edge depends on how long the input
  was held (node voltages measured while the direct check was built, in a
  run not kept in the repository; recorded in 92c98cf on 2026-12-17; no
  test prints them). Measured in the session with longer holds (the pulse's
  resistance guess raised from 10 kohm to 30 k, 100 k, 300 k and 1 Mohm, a
  hold of about 0.65 ns up to about 36 ns; runs recorded in b400a6c on
  2026-12-17, not kept in the repository, and no test repeats them): B1
  `fall_capacitance` 2.3737, 2.3795, 2.3872, 2.3932 and 2.3999 fF, B2's
  2.6180 to 2.6321 fF. It does not settle within
  36 ns, so no hold gives "the" value; the independent 20 ns ramps (2.3864
  fF) sit between. A row of UNMET.md; riage keeps its one rule (the hold
  that settles the output) for every cell.

## Time

- CI (`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone, 2
  cores, Debian's Rust 1.85 installed by set-up, compile included): 22 min
  13 s on the then final commit, 250 passed, 0 failed;
  `tests/cells.rs` took 10 min 30 s of it (recorded in 5669497 on
  2026-12-17). Two runs a few commits before took 25 min 6 s
  (`tests/cells.rs` 11 min 44 s, its `riage run` of the seven cells, fresh
  in full and the aged sample at BTI-only and drive case, 11 min 30 s with
  2 workers; recorded in bc298e5) and 23 min 14 s (with the six-core full
  job below running beside it for its first 10 minutes; recorded in
  83205b6), both on 2026-12-17.
- The full job (`riage run --example-a --stress 1e5,1e7,3.15e8`, the
  default cells: all seven, every state of every arc fresh and at three
  stress times; recorded in 83205b6 on 2026-12-17): 1272 units in 10 min
  35 s with 6 workers on 6 cores of this 8-core machine (60 min 20 s of
  CPU); OpenSTA reads its four libraries
  (about 277 kB each) with no warning.
