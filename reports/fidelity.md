# Fidelity to the kit's tables: binned cards and resistive extraction (issue 15)

riage now characterises every cell with the kit's **binned model cards**
and Magic's **resistive extraction**, with each net's capacitance taken
once from the C-only extraction (`--models binned --extract rc`, the
defaults). This is the same for every cell and corner. With this flow no
fresh table of the eight mission cells misses the kit's `tt_025C_1v80`
table by more than the 10 % median bound. The flow riage used before
(continuous cards, capacitance only) missed 19 tables.

## How it was measured

**The flow study.** `bash scripts/fidelity.sh /tmp/fidrun/out/fidelity 6`
ran on commit 11a1580 on 2026-12-17, on 6 cores (`taskset -c 2-7`).
It characterised the eight cells fresh (no stress time) with each of the
four candidate flows: continuous or binned cards, crossed with C-only or RC
extraction. Each library was then compared with the kit's using
`examples/fidelity.rs`. The comparison uses the same default groups, and
the same Z-index alignment for ebufn_4, as the CI gates in
tests/spine.rs, tests/cells.rs and tests/cells/ebufn.rs. Each of the 106
tables has 49 points, and the figure given is the median of the signed
relative errors.

Every number comes from riage's own ngspice runs. The kit's Liberty is
read only as the reference. The exception is named where it occurs:
figures credited to "issue 15's scratch study" come from the scratch decks
that issue 15 describes (`issues show 15`), which are not in the
repository; no run here made them and no test repeats them.

**The gates.** The CI run at the end of this report checked the adopted
flow. It ran tests/spine.rs, tests/cells.rs and tests/cells/ebufn.rs, and
also the direct `ngspice -b` checks at unseen points, the paths, the pin
capacitances and the drive case.

Samples of the adopted flow's libraries are in [samples/](samples/), all
from the clean-clone CI run at 46676ea:
- fresh, BTI-only at 3.15e8 s (tests/spine.rs) and drive case
  (tests/hci.rs) of the spine cells;
- issue 8's cells and ebufn_4, cut from tests/cells.rs' libraries.

## The study: every candidate flow on every mission cell

Signed median error against the kit, in %. Bold means a median |error|
over 10 %. In `continuous + rc`, every device gets `nrd = nrs = 0`, so the
cards' diffusion resistance is not counted on top of the layout's.

| cell | arc | table | continuous+c | continuous+rc | binned+c | binned+rc |
|---|---|---|---:|---:|---:|---:|
| a2bb2oi_1 | A1_N->Y | cell_fall | +4.7 | +5.0 | -2.0 | +4.0 |
| a2bb2oi_1 | A1_N->Y | cell_rise | -1.9 | +5.1 | **-10.4** | +4.0 |
| a2bb2oi_1 | A1_N->Y | fall_transition | +5.5 | +6.7 | -6.0 | +1.8 |
| a2bb2oi_1 | A1_N->Y | rise_transition | -3.3 | +6.0 | **-13.1** | +5.3 |
| a2bb2oi_1 | A2_N->Y | cell_fall | +6.8 | +6.3 | +0.5 | +5.0 |
| a2bb2oi_1 | A2_N->Y | cell_rise | -0.3 | +6.2 | -9.1 | +4.6 |
| a2bb2oi_1 | A2_N->Y | fall_transition | +5.5 | +6.6 | -6.0 | +1.7 |
| a2bb2oi_1 | A2_N->Y | rise_transition | -3.3 | +5.9 | **-13.1** | +5.2 |
| a2bb2oi_1 | B1->Y | cell_fall | +9.9 | +9.1 | -4.4 | +0.4 |
| a2bb2oi_1 | B1->Y | cell_rise | -4.7 | +1.9 | **-11.5** | +2.2 |
| a2bb2oi_1 | B1->Y | fall_transition | **+13.6** | **+10.9** | -6.6 | +0.8 |
| a2bb2oi_1 | B1->Y | rise_transition | -3.2 | +5.8 | **-13.0** | +4.9 |
| a2bb2oi_1 | B2->Y | cell_fall | **+12.9** | **+10.6** | -2.7 | +2.1 |
| a2bb2oi_1 | B2->Y | cell_rise | -1.3 | +0.3 | -7.0 | +0.6 |
| a2bb2oi_1 | B2->Y | fall_transition | **+11.9** | **+10.3** | -6.2 | +0.7 |
| a2bb2oi_1 | B2->Y | rise_transition | +4.0 | +5.4 | -6.1 | +3.9 |
| buf_8 | A->X | cell_fall | -5.2 | +0.1 | **-11.1** | +0.8 |
| buf_8 | A->X | cell_rise | **-7.6** | +2.1 | **-17.1** | -0.5 |
| buf_8 | A->X | fall_transition | -7.6 | +0.8 | **-17.6** | -2.1 |
| buf_8 | A->X | rise_transition | **-12.2** | -1.1 | **-22.8** | -4.0 |
| ebufn_4 | A->Z | cell_fall | +0.3 | +5.0 | -6.2 | +4.3 |
| ebufn_4 | A->Z | cell_rise | -7.4 | +1.3 | **-13.6** | -0.5 |
| ebufn_4 | A->Z | fall_transition | -5.9 | +5.5 | **-17.7** | +1.6 |
| ebufn_4 | A->Z | rise_transition | **-17.9** | -1.6 | **-25.5** | -0.8 |
| ebufn_4 | TE_B->Z three_state_disable | cell_fall | **-15.2** | -1.5 | **-18.7** | +0.7 |
| ebufn_4 | TE_B->Z three_state_disable | cell_rise | +0.2 | +8.6 | **-11.9** | +1.7 |
| ebufn_4 | TE_B->Z three_state_enable | cell_fall | +1.8 | +6.8 | -7.5 | +4.2 |
| ebufn_4 | TE_B->Z three_state_enable | cell_rise | **-16.3** | -4.1 | **-19.1** | -1.3 |
| ebufn_4 | TE_B->Z three_state_enable | fall_transition | **-10.0** | +5.3 | **-22.8** | -0.9 |
| ebufn_4 | TE_B->Z three_state_enable | rise_transition | **-17.7** | -1.1 | **-25.0** | -0.7 |
| fa_2 | A->COUT | cell_fall | +2.3 | +1.5 | -3.0 | +2.2 |
| fa_2 | A->COUT | cell_rise | +1.5 | +2.9 | -2.2 | +4.2 |
| fa_2 | A->COUT | fall_transition | +2.2 | +5.5 | -7.2 | +2.0 |
| fa_2 | A->COUT | rise_transition | +1.6 | +6.3 | -9.4 | +4.0 |
| fa_2 | A->SUM negative_unate | cell_fall | +3.1 | +4.1 | -3.9 | +4.7 |
| fa_2 | A->SUM negative_unate | cell_rise | +2.1 | +2.6 | -1.9 | +4.9 |
| fa_2 | A->SUM negative_unate | fall_transition | +4.5 | **+11.6** | -7.9 | +5.7 |
| fa_2 | A->SUM negative_unate | rise_transition | -2.4 | +3.9 | **-12.8** | +2.6 |
| fa_2 | A->SUM positive_unate | cell_fall | +0.4 | -2.5 | -5.0 | -0.2 |
| fa_2 | A->SUM positive_unate | cell_rise | +3.2 | +3.1 | -1.4 | +4.7 |
| fa_2 | A->SUM positive_unate | fall_transition | +2.5 | +3.7 | -6.1 | +1.3 |
| fa_2 | A->SUM positive_unate | rise_transition | +1.8 | +5.8 | -9.3 | +4.4 |
| fa_2 | B->COUT | cell_fall | +3.4 | +2.1 | -2.2 | +2.6 |
| fa_2 | B->COUT | cell_rise | +3.4 | +3.9 | -2.5 | +4.9 |
| fa_2 | B->COUT | fall_transition | +3.2 | +8.0 | -6.5 | +4.5 |
| fa_2 | B->COUT | rise_transition | -1.0 | +6.0 | **-11.1** | +3.8 |
| fa_2 | B->SUM negative_unate | cell_fall | +2.5 | +2.7 | -5.2 | +3.3 |
| fa_2 | B->SUM negative_unate | cell_rise | +3.2 | +3.1 | -1.0 | +5.3 |
| fa_2 | B->SUM negative_unate | fall_transition | +5.2 | +9.1 | -6.8 | +4.0 |
| fa_2 | B->SUM negative_unate | rise_transition | -2.3 | +4.2 | **-12.7** | +2.7 |
| fa_2 | B->SUM positive_unate | cell_fall | +1.2 | -1.4 | -4.0 | +0.5 |
| fa_2 | B->SUM positive_unate | cell_rise | +4.9 | +3.7 | -0.8 | +5.1 |
| fa_2 | B->SUM positive_unate | fall_transition | +2.0 | +2.8 | -6.5 | +0.8 |
| fa_2 | B->SUM positive_unate | rise_transition | +1.8 | +5.7 | -9.3 | +4.1 |
| fa_2 | CIN->COUT | cell_fall | +2.6 | +1.9 | -3.1 | +3.2 |
| fa_2 | CIN->COUT | cell_rise | +0.4 | +2.4 | -4.7 | +4.1 |
| fa_2 | CIN->COUT | fall_transition | +5.7 | +9.3 | -4.9 | +6.3 |
| fa_2 | CIN->COUT | rise_transition | -1.0 | +5.7 | **-10.8** | +3.7 |
| fa_2 | CIN->SUM negative_unate | cell_fall | +2.7 | +2.8 | -5.2 | +3.4 |
| fa_2 | CIN->SUM negative_unate | cell_rise | +2.2 | +2.2 | -1.9 | +4.8 |
| fa_2 | CIN->SUM negative_unate | fall_transition | +1.7 | +4.7 | -9.8 | +0.1 |
| fa_2 | CIN->SUM negative_unate | rise_transition | -0.9 | +5.6 | **-11.5** | +3.2 |
| fa_2 | CIN->SUM positive_unate | cell_fall | +3.9 | +1.0 | -1.2 | +2.6 |
| fa_2 | CIN->SUM positive_unate | cell_rise | +6.1 | +3.8 | -0.5 | +5.5 |
| fa_2 | CIN->SUM positive_unate | fall_transition | +2.5 | +3.6 | -6.2 | +1.2 |
| fa_2 | CIN->SUM positive_unate | rise_transition | +1.8 | +5.8 | -9.2 | +3.7 |
| inv_1 | A->Y | cell_fall | +2.7 | +4.6 | -7.6 | -2.4 |
| inv_1 | A->Y | cell_rise | +9.2 | **+10.3** | +1.7 | +9.1 |
| inv_1 | A->Y | fall_transition | +2.0 | +3.7 | -6.3 | -2.4 |
| inv_1 | A->Y | rise_transition | **+12.9** | **+12.9** | +0.8 | +9.4 |
| mux2_1 | A0->X | cell_fall | +6.4 | +3.1 | -1.3 | +1.5 |
| mux2_1 | A0->X | cell_rise | +8.5 | +6.5 | +0.4 | +7.0 |
| mux2_1 | A0->X | fall_transition | +9.8 | +7.7 | -2.1 | +4.5 |
| mux2_1 | A0->X | rise_transition | **+11.1** | **+10.6** | -1.0 | +7.6 |
| mux2_1 | A1->X | cell_fall | +5.3 | +3.2 | -2.6 | +1.5 |
| mux2_1 | A1->X | cell_rise | +8.4 | +6.7 | +0.1 | +7.0 |
| mux2_1 | A1->X | fall_transition | +9.6 | +8.5 | -3.5 | +4.2 |
| mux2_1 | A1->X | rise_transition | **+10.9** | **+10.5** | -1.5 | +7.5 |
| mux2_1 | S->X negative_unate | cell_fall | +4.5 | +2.2 | -3.7 | +1.5 |
| mux2_1 | S->X negative_unate | cell_rise | +6.2 | +4.8 | -1.0 | +5.6 |
| mux2_1 | S->X negative_unate | fall_transition | +3.8 | +4.5 | -8.1 | -0.4 |
| mux2_1 | S->X negative_unate | rise_transition | **+12.0** | **+11.4** | -0.9 | +8.6 |
| mux2_1 | S->X positive_unate | cell_fall | +4.8 | +2.0 | -2.1 | +1.0 |
| mux2_1 | S->X positive_unate | cell_rise | +6.4 | +5.1 | -0.4 | +6.4 |
| mux2_1 | S->X positive_unate | fall_transition | +4.8 | +4.4 | -6.6 | +0.4 |
| mux2_1 | S->X positive_unate | rise_transition | **+10.9** | **+10.9** | -1.3 | +7.9 |
| nand2_4 | A->Y | cell_fall | -4.3 | +8.0 | **-16.5** | +0.9 |
| nand2_4 | A->Y | cell_rise | -4.1 | +0.6 | -8.1 | +0.3 |
| nand2_4 | A->Y | fall_transition | -5.5 | +7.8 | **-18.8** | +0.8 |
| nand2_4 | A->Y | rise_transition | -2.8 | +1.9 | **-10.1** | +0.5 |
| nand2_4 | B->Y | cell_fall | -3.8 | +8.1 | **-14.8** | +0.6 |
| nand2_4 | B->Y | cell_rise | -2.7 | +1.2 | -7.3 | +0.8 |
| nand2_4 | B->Y | fall_transition | -6.9 | +7.9 | **-22.8** | +0.6 |
| nand2_4 | B->Y | rise_transition | -3.2 | +2.2 | **-13.7** | +0.3 |
| nor3_1 | A->Y | cell_fall | +1.8 | +8.5 | -7.0 | +1.8 |
| nor3_1 | A->Y | cell_rise | +4.1 | +2.2 | -1.0 | +2.8 |
| nor3_1 | A->Y | fall_transition | +0.5 | +6.8 | -8.0 | +1.4 |
| nor3_1 | A->Y | rise_transition | **+13.0** | +8.6 | +3.0 | +7.9 |
| nor3_1 | B->Y | cell_fall | +3.9 | +9.1 | -5.5 | +2.5 |
| nor3_1 | B->Y | cell_rise | +8.2 | +4.5 | +1.5 | +5.1 |
| nor3_1 | B->Y | fall_transition | +1.6 | +6.1 | -7.1 | +0.6 |
| nor3_1 | B->Y | rise_transition | **+12.6** | +7.1 | +2.6 | +6.4 |
| nor3_1 | C->Y | cell_fall | +2.8 | +7.5 | -6.8 | +0.5 |
| nor3_1 | C->Y | cell_rise | **+10.5** | +6.4 | +3.5 | +6.4 |
| nor3_1 | C->Y | fall_transition | +1.0 | +5.9 | -6.2 | +0.1 |
| nor3_1 | C->Y | rise_transition | **+11.9** | +7.1 | +2.5 | +6.3 |

Per cell: the median of the signed medians of its rising tables (`cell_rise`,
`rise_transition`, PMOS-driven) and of its falling ones, and in brackets how
many of its tables miss 10 %:

| cell | continuous+c: rise / fall (over 10 %) | continuous+rc: rise / fall (over 10 %) | binned+c: rise / fall (over 10 %) | binned+rc: rise / fall (over 10 %) |
|---|---:|---:|---:|---:|
| a2bb2oi_1 | -2.6 / +8.3 (3) | +5.6 / +7.9 (3) | -10.9 / -5.2 (5) | +4.3 / +1.7 (0) |
| buf_8 | -9.9 / -6.4 (2) | +0.5 / +0.4 (0) | -20.0 / -14.4 (4) | -2.3 / -0.7 (0) |
| ebufn_4 | -16.3 / -5.9 (5) | -1.1 / +5.3 (0) | -19.1 / -17.7 (8) | -0.7 / +1.6 (0) |
| fa_2 | +1.8 / +2.6 (0) | +3.9 / +3.2 (1) | -7.0 / -5.2 (5) | +4.2 / +2.6 (0) |
| inv_1 | +11.0 / +2.4 (1) | +11.6 / +4.1 (2) | +1.2 / -7.0 (0) | +9.3 / -2.4 (0) |
| mux2_1 | +9.7 / +5.1 (4) | +8.6 / +3.8 (4) | -1.0 / -3.0 (0) | +7.3 / +1.5 (0) |
| nand2_4 | -3.0 / -4.9 (0) | +1.5 / +7.9 (0) | -9.1 / -17.7 (6) | +0.4 / +0.7 (0) |
| nor3_1 | +11.2 / +1.7 (4) | +6.7 / +7.2 (0) | +2.5 / -6.9 (0) | +6.3 / +1.0 (0) |

| flow | tables over 10 % | worst median \|error\| | median of the rise tables' signed medians | median of the fall tables' signed medians | spread of the signed medians (interquartile) |
|---|---:|---:|---:|---:|---:|
| continuous+c | 19 of 106 | 25.6 % (ebufn_4 TE_B->Z three_state_disable cell_fall) | +1.8 % | +2.7 % | 6.8 points |
| continuous+rc | 10 of 106 | 12.9 % (inv_1 A->Y rise_transition) | +5.1 % | +5.3 % | 4.5 points |
| binned+c | 28 of 106 | 28.0 % (ebufn_4 TE_B->Z three_state_disable cell_fall) | -7.0 % | -6.2 % | 8.3 points |
| binned+rc | 0 of 106 | 9.4 % (inv_1 A->Y rise_transition) | +4.4 % | +1.5 % | 4.1 points |

## The argument

1. **The continuous cards with C-only extraction (the old default).** They
   miss 19 tables. Two patterns show:
   - single-finger cells with a PMOS stack are slow on rising tables:
     inv_1, nor3_1 and mux2_1 are +9.7 to +11.2 % on rising tables;
   - multi-finger cells are fast: buf_8 -9.9 %, ebufn_4 -16.3 %.

   One flat correction cannot fix both patterns.
2. **Binned cards alone.** The binned cards are what the kit's
   `sky130.lib.spice` loads at tt, ss and ff. Their size bins sit at the hd
   device sizes, and they carry no source/drain resistance. With C-only
   extraction they fix the single-finger PMOS edges: inv_1 rise +1.2 % and
   nor3_1 +2.5 %. Everything else becomes fast: 28 misses, and buf_8 reaches
   -20 %. The cards expect the resistance to come from the layout.
3. **Layout resistance alone** (continuous cards, nrd = nrs = 0). This
   fixes buf_8 and ebufn_4. inv_1 rise_transition stays at 12.9 %, and
   mux2_1 and a2bb2oi_1 still miss: 10 misses.
4. **Both** (binned cards and RC extraction): 0 misses. The worst table is
   inv_1 A->Y rise_transition at 9.4 %.

**Not two errors cancelling.** Going from binned + c to binned + rc adds
the layout's resistance. If the resistance only cancelled a general
speed-up of the cards, it would move every cell by about the same amount.
It does not. It moves the single-finger cells by 4 to 8 points (inv_1 rise
+1.2 to +9.3, nor3_1 +2.5 to +6.3, mux2_1 -1.0 to +7.3). It moves the
multi-finger cells by 9 to 18 points (nand2_4 rise -9.1 to +0.4, buf_8 -20.0
to -2.3, ebufn_4 -19.1 to -0.7).

That is the trend the kit's own tables imply. Issue 15's scratch study
found an output-stage R·W that grows with finger count, from inv_1 to
buf_8, in the kit's tt, ss and ff libraries alike; that was not measured
again here. A C-only extraction cannot give that trend, while the rail and
strap resistance of the layout can. So the per-table spread of the signed
errors shrinks: from 8.3 points (binned + c) and 6.8 points (continuous +
c) to 4.1 points.

A cancellation would move the centre and leave the spread. Here the
centre moves by less (rise -7.0 to +4.4 %) than the multi-finger cells
move.

The flow was chosen on tt_025C_1v80's kit medians; the study also ran the
other corners (issue 15's text names inv_1's ff and ss), and they have no
gate. With
the adopted flow, 3 of 106 tables miss 10 % at ss_100C_1v60 and 15 at
ff_n40C_1v95 (next section). The ff misses sit in two cells' state groups
(a2bb2oi_1 A1_N/A2_N, fa_2's positive_unate SUM arcs); the other six cells
are within 10 % there. Issue 15's scratch study had found that the kit's ff
rise tables follow the binned ff cards, and that the continuous cards' hvt
PMOS corner leaves mobility, vsat and tox unchanged. Only the binned half
of that was run again here.

**The adopted default** is the same for every cell and corner: no per-cell
or per-table setting.
- `--models binned`: the corner's own binned card files.
- `--extract rc`: extresist tolerance 10, with the capacitance from the
  C-only extraction at one anchor node per net.
- Body nets as one node, LOD on, and `nrd = nrs = 0` on every device.

tests/spec.rs pins all of these, per corner.

## Before and after, per table

`continuous + c` is the flow before issue 15 and `binned + rc` the flow
after; both columns are in the study table above. The CI gates measure the
same 106 tables again. The kit-median gates (median |error| <= 10 % per table, default groups)
printed these for the adopted flow at commit 46676ea. They came from
tests/spine.rs, tests/cells.rs and tests/cells/ebufn.rs, run one after
another on 8 cores. Two earlier runs printed them to the last digit:
tests/cells.rs at 11a1580 on 2 cores, and tests/spine.rs at bf7bf5e on
6 cores. The clean-clone CI run below printed them too.

All 106 tables are within the bound. The worst is inv_1 A->Y
`rise_transition` at 9.4 %; next come its `cell_rise` at 9.1 % and mux2_1
S->X negative_unate `rise_transition` at 8.6 %.

<details><summary>All 106 tables (median |error|, signed median)</summary>

| cell | arc | table | median \|error\| | signed median |
|---|---|---|---:|---:|
| nor3_1 | A->Y | cell_rise | 2.8 % | 2.8 % |
| nor3_1 | A->Y | cell_fall | 1.8 % | 1.8 % |
| nor3_1 | A->Y | rise_transition | 7.9 % | 7.9 % |
| nor3_1 | A->Y | fall_transition | 1.4 % | 1.4 % |
| nor3_1 | B->Y | cell_rise | 5.1 % | 5.1 % |
| nor3_1 | B->Y | cell_fall | 2.5 % | 2.5 % |
| nor3_1 | B->Y | rise_transition | 6.4 % | 6.4 % |
| nor3_1 | B->Y | fall_transition | 1.1 % | 0.6 % |
| nor3_1 | C->Y | cell_rise | 6.4 % | 6.4 % |
| nor3_1 | C->Y | cell_fall | 1.2 % | 0.5 % |
| nor3_1 | C->Y | rise_transition | 6.3 % | 6.3 % |
| nor3_1 | C->Y | fall_transition | 1.4 % | 0.1 % |
| a2bb2oi_1 | A1_N->Y | cell_rise | 4.0 % | 4.0 % |
| a2bb2oi_1 | A1_N->Y | cell_fall | 4.0 % | 4.0 % |
| a2bb2oi_1 | A1_N->Y | rise_transition | 5.3 % | 5.3 % |
| a2bb2oi_1 | A1_N->Y | fall_transition | 1.8 % | 1.8 % |
| a2bb2oi_1 | A2_N->Y | cell_rise | 4.6 % | 4.6 % |
| a2bb2oi_1 | A2_N->Y | cell_fall | 5.0 % | 5.0 % |
| a2bb2oi_1 | A2_N->Y | rise_transition | 5.2 % | 5.2 % |
| a2bb2oi_1 | A2_N->Y | fall_transition | 1.7 % | 1.7 % |
| a2bb2oi_1 | B1->Y | cell_rise | 2.2 % | 2.2 % |
| a2bb2oi_1 | B1->Y | cell_fall | 0.6 % | 0.4 % |
| a2bb2oi_1 | B1->Y | rise_transition | 4.9 % | 4.9 % |
| a2bb2oi_1 | B1->Y | fall_transition | 0.8 % | 0.8 % |
| a2bb2oi_1 | B2->Y | cell_rise | 1.3 % | 0.6 % |
| a2bb2oi_1 | B2->Y | cell_fall | 2.1 % | 2.1 % |
| a2bb2oi_1 | B2->Y | rise_transition | 3.9 % | 3.9 % |
| a2bb2oi_1 | B2->Y | fall_transition | 0.9 % | 0.7 % |
| mux2_1 | A0->X | cell_rise | 7.0 % | 7.0 % |
| mux2_1 | A0->X | cell_fall | 1.5 % | 1.5 % |
| mux2_1 | A0->X | rise_transition | 7.6 % | 7.6 % |
| mux2_1 | A0->X | fall_transition | 4.5 % | 4.5 % |
| mux2_1 | A1->X | cell_rise | 7.0 % | 7.0 % |
| mux2_1 | A1->X | cell_fall | 1.5 % | 1.5 % |
| mux2_1 | A1->X | rise_transition | 7.5 % | 7.5 % |
| mux2_1 | A1->X | fall_transition | 4.2 % | 4.2 % |
| mux2_1 | S->X positive_unate | cell_rise | 6.4 % | 6.4 % |
| mux2_1 | S->X positive_unate | cell_fall | 1.0 % | 1.0 % |
| mux2_1 | S->X positive_unate | rise_transition | 7.9 % | 7.9 % |
| mux2_1 | S->X positive_unate | fall_transition | 2.2 % | 0.4 % |
| mux2_1 | S->X negative_unate | cell_rise | 5.6 % | 5.6 % |
| mux2_1 | S->X negative_unate | cell_fall | 1.5 % | 1.5 % |
| mux2_1 | S->X negative_unate | rise_transition | 8.6 % | 8.6 % |
| mux2_1 | S->X negative_unate | fall_transition | 2.2 % | -0.4 % |
| fa_2 | A->COUT | cell_rise | 4.2 % | 4.2 % |
| fa_2 | A->COUT | cell_fall | 2.2 % | 2.2 % |
| fa_2 | A->COUT | rise_transition | 4.0 % | 4.0 % |
| fa_2 | A->COUT | fall_transition | 2.0 % | 2.0 % |
| fa_2 | B->COUT | cell_rise | 4.9 % | 4.9 % |
| fa_2 | B->COUT | cell_fall | 2.6 % | 2.6 % |
| fa_2 | B->COUT | rise_transition | 3.8 % | 3.8 % |
| fa_2 | B->COUT | fall_transition | 4.5 % | 4.5 % |
| fa_2 | CIN->COUT | cell_rise | 4.1 % | 4.1 % |
| fa_2 | CIN->COUT | cell_fall | 3.2 % | 3.2 % |
| fa_2 | CIN->COUT | rise_transition | 3.7 % | 3.7 % |
| fa_2 | CIN->COUT | fall_transition | 6.3 % | 6.3 % |
| fa_2 | A->SUM positive_unate | cell_rise | 4.7 % | 4.7 % |
| fa_2 | A->SUM positive_unate | cell_fall | 0.3 % | -0.2 % |
| fa_2 | A->SUM positive_unate | rise_transition | 4.4 % | 4.4 % |
| fa_2 | A->SUM positive_unate | fall_transition | 1.3 % | 1.3 % |
| fa_2 | A->SUM negative_unate | cell_rise | 4.9 % | 4.9 % |
| fa_2 | A->SUM negative_unate | cell_fall | 4.7 % | 4.7 % |
| fa_2 | A->SUM negative_unate | rise_transition | 2.6 % | 2.6 % |
| fa_2 | A->SUM negative_unate | fall_transition | 5.7 % | 5.7 % |
| fa_2 | B->SUM positive_unate | cell_rise | 5.1 % | 5.1 % |
| fa_2 | B->SUM positive_unate | cell_fall | 0.5 % | 0.5 % |
| fa_2 | B->SUM positive_unate | rise_transition | 4.1 % | 4.1 % |
| fa_2 | B->SUM positive_unate | fall_transition | 0.8 % | 0.8 % |
| fa_2 | B->SUM negative_unate | cell_rise | 5.3 % | 5.3 % |
| fa_2 | B->SUM negative_unate | cell_fall | 3.3 % | 3.3 % |
| fa_2 | B->SUM negative_unate | rise_transition | 2.7 % | 2.7 % |
| fa_2 | B->SUM negative_unate | fall_transition | 4.0 % | 4.0 % |
| fa_2 | CIN->SUM positive_unate | cell_rise | 5.5 % | 5.5 % |
| fa_2 | CIN->SUM positive_unate | cell_fall | 2.6 % | 2.6 % |
| fa_2 | CIN->SUM positive_unate | rise_transition | 3.7 % | 3.7 % |
| fa_2 | CIN->SUM positive_unate | fall_transition | 1.2 % | 1.2 % |
| fa_2 | CIN->SUM negative_unate | cell_rise | 4.8 % | 4.8 % |
| fa_2 | CIN->SUM negative_unate | cell_fall | 3.4 % | 3.4 % |
| fa_2 | CIN->SUM negative_unate | rise_transition | 3.2 % | 3.2 % |
| fa_2 | CIN->SUM negative_unate | fall_transition | 0.7 % | 0.1 % |
| ebufn_4 | A->Z | cell_rise | 0.8 % | -0.5 % |
| ebufn_4 | A->Z | cell_fall | 4.3 % | 4.3 % |
| ebufn_4 | A->Z | rise_transition | 1.5 % | -0.8 % |
| ebufn_4 | A->Z | fall_transition | 2.8 % | 1.6 % |
| ebufn_4 | TE_B->Z three_state_enable | cell_rise | 1.4 % | -1.3 % |
| ebufn_4 | TE_B->Z three_state_enable | cell_fall | 4.2 % | 4.2 % |
| ebufn_4 | TE_B->Z three_state_enable | rise_transition | 1.0 % | -0.7 % |
| ebufn_4 | TE_B->Z three_state_enable | fall_transition | 1.6 % | -0.9 % |
| ebufn_4 | TE_B->Z three_state_disable | cell_rise | 2.7 % | 1.7 % |
| ebufn_4 | TE_B->Z three_state_disable | cell_fall | 3.8 % | 0.7 % |
| inv_1 | A->Y | cell_rise | 9.1 % | 9.1 % |
| inv_1 | A->Y | cell_fall | 2.4 % | -2.4 % |
| inv_1 | A->Y | rise_transition | 9.4 % | 9.4 % |
| inv_1 | A->Y | fall_transition | 2.7 % | -2.4 % |
| nand2_4 | A->Y | cell_rise | 1.5 % | 0.3 % |
| nand2_4 | A->Y | cell_fall | 1.3 % | 0.9 % |
| nand2_4 | A->Y | rise_transition | 2.1 % | 0.5 % |
| nand2_4 | A->Y | fall_transition | 1.3 % | 0.8 % |
| nand2_4 | B->Y | cell_rise | 1.1 % | 0.8 % |
| nand2_4 | B->Y | cell_fall | 1.2 % | 0.6 % |
| nand2_4 | B->Y | rise_transition | 1.3 % | 0.3 % |
| nand2_4 | B->Y | fall_transition | 1.2 % | 0.6 % |
| buf_8 | A->X | cell_rise | 3.4 % | -0.5 % |
| buf_8 | A->X | cell_fall | 1.7 % | 0.8 % |
| buf_8 | A->X | rise_transition | 4.5 % | -4.0 % |
| buf_8 | A->X | fall_transition | 3.7 % | -2.1 % |

</details>

Misses of the 10 % kit median: **19 before** (the 14 rows of issue 15's
list and the 5 ebufn_4 rows of issue 9), **0 after**.

## Corners with the adopted flow (no gate)

`scripts/fidelity.sh` (same run, commit 11a1580) characterised the eight
cells fresh with the adopted flow at `ss_100C_1v60` and `ff_n40C_1v95`,
each corner's own binned cards (`__ss.pm3`, `__ff.pm3`), temperature and
supply from the kit's Liberty header, and compared each library with the
kit's library of the same corner. There is no gate on these corners: they
are the starting point of the corners issue. Tables whose median |error| is
over 10 % are listed with their signed medians.

### ss_100C_1v60

| flow | tables over 10 % | worst median \|error\| | median of the rise tables' signed medians | median of the fall tables' signed medians | spread of the signed medians (interquartile) |
|---|---:|---:|---:|---:|---:|
| binned+rc | 3 of 106 | 16.7 % (ebufn_4 TE_B->Z three_state_disable cell_fall) | +3.7 % | +0.7 % | 4.9 points |

Per cell (rise / fall signed medians, tables over 10 %):

| cell | binned+rc: rise / fall (over 10 %) |
|---|---:|
| a2bb2oi_1 | +3.7 / +0.9 (0) |
| buf_8 | -2.0 / -0.7 (0) |
| ebufn_4 | -1.2 / +4.2 (1) |
| fa_2 | +3.6 / +2.0 (0) |
| inv_1 | +14.8 / -3.8 (2) |
| mux2_1 | +7.5 / +0.9 (0) |
| nand2_4 | -0.1 / +0.1 (0) |
| nor3_1 | +5.5 / -0.7 (0) |

Tables over 10 %:

| cell | arc | table | signed median |
|---|---|---|---:|
| ebufn_4 | TE_B->Z three_state_disable | cell_fall | **+8.4** |
| inv_1 | A->Y | cell_rise | **+14.2** |
| inv_1 | A->Y | rise_transition | **+15.4** |

### ff_n40C_1v95

| flow | tables over 10 % | worst median \|error\| | median of the rise tables' signed medians | median of the fall tables' signed medians | spread of the signed medians (interquartile) |
|---|---:|---:|---:|---:|---:|
| binned+rc | 15 of 106 | 51.4 % (a2bb2oi_1 A1_N->Y rise_transition) | +5.8 % | +2.5 % | 6.6 points |

Per cell (rise / fall signed medians, tables over 10 %):

| cell | binned+rc: rise / fall (over 10 %) |
|---|---:|
| a2bb2oi_1 | +24.6 / +3.6 (6) |
| buf_8 | -2.4 / -0.4 (0) |
| ebufn_4 | -0.6 / +2.2 (0) |
| fa_2 | +6.6 / +7.8 (9) |
| inv_1 | +8.3 / -0.2 (0) |
| mux2_1 | +7.0 / +1.3 (0) |
| nand2_4 | +0.3 / +0.6 (0) |
| nor3_1 | +5.5 / +2.2 (0) |

Tables over 10 %:

| cell | arc | table | signed median |
|---|---|---|---:|
| a2bb2oi_1 | A1_N->Y | cell_rise | **+44.6** |
| a2bb2oi_1 | A1_N->Y | fall_transition | **+13.1** |
| a2bb2oi_1 | A1_N->Y | rise_transition | **+51.4** |
| a2bb2oi_1 | A2_N->Y | cell_rise | **+47.8** |
| a2bb2oi_1 | A2_N->Y | fall_transition | **+12.6** |
| a2bb2oi_1 | A2_N->Y | rise_transition | **+50.5** |
| fa_2 | A->SUM positive_unate | cell_fall | **+18.8** |
| fa_2 | A->SUM positive_unate | fall_transition | **+20.6** |
| fa_2 | B->SUM positive_unate | cell_fall | **+31.4** |
| fa_2 | B->SUM positive_unate | cell_rise | **+13.4** |
| fa_2 | B->SUM positive_unate | fall_transition | **+29.3** |
| fa_2 | CIN->SUM negative_unate | cell_fall | **+11.0** |
| fa_2 | CIN->SUM positive_unate | cell_fall | **+31.3** |
| fa_2 | CIN->SUM positive_unate | cell_rise | **+21.1** |
| fa_2 | CIN->SUM positive_unate | fall_transition | **+25.2** |

Not examined here, left for the corners issue: why a2bb2oi_1's A1_N/A2_N
rising tables and fa_2's positive_unate SUM groups are 13 to 51 % above
the kit's at ff_n40C_1v95 while the other cells are within 10 %. These
are default groups, the worst of their states, so a state the kit did not
characterise may set them. At ss_100C_1v60 inv_1's rising tables stay 14
to 15 % slow, as issue 15's scratch study had found with binned cards (9
to 16 %).

## What else the re-measurement found

Every check of tests/spine.rs, tests/cells.rs (tests/cells/ebufn.rs and
tests/cells/ebufn_drive.rs among them) and tests/hci.rs ran on the adopted
flow at commit 46676ea, on 8 cores (`cargo test --release --test cells`,
then `hci`, then `spine`, each with `--nocapture`). The clean-clone CI run
below repeats them on 2 cores.

- **Met now, taken off UNMET.md.** 19 kit-median rows: the 3 spine rows
  (inv_1 `rise_transition`, now 9.4 %; buf_8 `cell_rise` 3.4 % and
  `rise_transition` 4.5 %), the 11 rows of issue 8's cells, and the 5
  ebufn_4 rows (issue 9). This includes the disable `cell_fall`, now
  3.8 %, which had been 25.6 %.
- **Still passing.** The direct `ngspice -b` checks at unseen points, the
  aged and drive-case samples, the paths, and the pin capacitances against
  independent runs. These now run on the same RC netlist and binned cards
  as the session.
- **Re-measured, still missed.** These rows keep their reason, with new
  values:
  - playback-worst buf_8 A->X `cell_rise` 6.0 % (was 5.8 %);
  - playback-worst nand2_4 A->Y `cell_fall` 5.9 % (was 5.5 %);
  - new: playback-worst inv_1 A->Y `cell_fall` 5.1 %. The fresh table alone
    is -4.7 % off at that point, so this is the grid's interpolation, which
    is issue 17's;
  - hci-direct-worst nand2_4 `rise_transition` 5.5 % (was 5.4 %);
  - hci-signature buf_8 -10.20 ps and -3.76 ps (were -9.34 and -2.13);
  - derate-file-drive 2.1 % (was 1.9 %), against a flat median of +1.94 %.
- **New row: tristate-kit-netlist.** tests/tristate_direct.rs used to run on
  the kit's reference netlist, which has no LOD and no parasitics. With the
  binned cards, that netlist's 0->Z disable delay falls from 55.0 ps at
  122 ps slew to 44.0 ps at 1.5 ns. The direct checks now run on the
  session's RC netlist, as the issue asks, and there the delay grows with
  slew. The kit-netlist case stays in as a listed miss (-10.98 ps).
- **Pin capacitance against the kit** (printed, not gated). It moved away
  from the kit: inv_1 A is 2.575 fF (2.451 fF before, kit 2.302), and
  nand2_4 A is 9.89 fF (kit 8.54). The binned cards' gate capacitance is
  higher. The gate, our value against an independent run, holds within
  0.07 %.
- **A slowdown found and mended.** Drive-case points start their pulse from
  the output's resistance, which is read from the PMOS width on the output
  net. On the RC netlist, terminals sit on nodes such as `X.t3`, so the
  width read 0 and the pulse fell back to 10 kohm. buf_8's drive rows then
  simulated up to 20 times longer. The width is now read by net. It is the
  same from either netlist on every mission cell (tests/stages.rs).

Commits after 11a1580 changed no fresh result. The drive fix touches only
the drive-case pulse start and the unit cost order, so the study and corner
figures above stand.

## CI time

`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` ran on a clean
clone of commit 46676ea on 2026-12-17, with 2 cores and an empty HOME.
Set-up installed Debian's Rust 1.85.1. The run was green: **308 passed, 0
failed, in 2510 s (41 min 50 s)**, under the 60-minute bound. It printed
every figure of this report's gates the same, to the last digit, as the
8-core run at that commit.

The commits after 46676ea change only doc comments, this report, the
README and the samples. A second clean-clone run, at 970cd40 on the same
day and with the same command, was also green: 308 passed in 2978 s (49
min 38 s). Every test binary ran about 20 % slower on it: tests/cells.rs
1411 s, tests/hci.rs 766 s, tests/spine.rs 308 s. It printed the same
figures. That leaves about 10 minutes of margin on a slow day.

| test binary | s (this run) | s (issue 9's final run, old flow: commit 209b873, 2026-12-17) |
|---|---:|---:|
| tests/cells.rs (its `riage run`: 1038 s, 532 units, 2 workers) | 1179 | 1363 |
| tests/hci.rs (BTI-only run 177 s; drive run 366 s, seeded with 48 units of tests/cells.rs) | 646 | 534 |
| tests/spine.rs (its run 159 s, seeded with 40 units) | 248 | 251 |
| all other test binaries | 206 | 176 |

On the RC netlists a session row of buf_8 costs about 1.8 times what it
did, and of fa_2 about 1.3 times. Three things keep CI inside its bound:
- KLU, which takes about 30 % off an RC row;
- one capacitor node per net, 15 % less;
- tests/hci.rs and tests/spine.rs reusing tests/cells.rs' units at the
  offsets they share.

Mending the drive-case pulse start (above) took buf_8's drive rows from
minutes to seconds.
