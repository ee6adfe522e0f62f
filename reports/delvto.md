# `delvto` against a gate source (issue 6, part B)

> **Flow before issue 15.** The figures in this report were measured with
> the kit's continuous model cards (`libs.tech/combined/continuous`) and
> the C-only extraction, riage's flow until issue 15. Since then riage
> characterises with the kit's binned cards and the resistive extraction
> (`--models binned --extract rc`, the defaults); the same tests print this
> report's figures for that flow, and [fidelity.md](fidelity.md) gives the
> kit medians of every table, the run that measured them and the rows of
> UNMET.md they leave. The old flow remains available as `--models
> continuous --extract c`.

> **As of one earlier run, not re-measured.** Every figure below is the
> output of one run of `cargo run --release --example
> delvto_vs_gate_source`, committed with this report (and the example's
> last change) in 5267c11 on 2026-12-16 (20:57 UTC), with the continuous
> cards and the C-only extraction. It was not re-measured on the current
> flow.

What riage's threshold shift does in the kit's models, measured with
`cargo run --release --example delvto_vs_gate_source` (358 s on 4 cores of
this machine; every run a separate `ngspice -b`, measured by ngspice's own
`.meas`). sky130A sky130_fd_sc_hd at tt_025C_1v80, ngspice-45, dVth = 50 mV on
every PMOS:

- (a) `delvto` more negative by dVth: riage's form (the direct check's
  model-copy wrappers; the session's `alter @m...[delvto]` sets the same
  instance value);
- (b) a DC source of dVth in series with every PMOS gate (the gate sits dVth
  above the net that drives it; `src/check/gate_source.rs`).

The mechanism is explained in README.md, "Ageing". The output of the run
follows as it was printed (the first line, the run folder, left out).

dVth = 50 mV, corner tt_025C_1v80

## One PMOS at DC (|Vgs| = VDD)

| device | mobility | form | abs Id sat (uA) | abs Id lin (uA) | vth (V) | vgsteff (V) | vgsteff+2vth (V) | Id sat / fresh - 1 | Id lin / fresh - 1 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | Kit | fresh | 133.73 | 11.64 | 0.8436 | 0.9217 | 2.6089 | +0.00 % | +0.00 % |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | Kit | delvto50.0mV | 122.81 | 11.01 | 0.8930 | 0.8752 | 2.6611 | -8.17 % | -5.38 % |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | Kit | gatesrc50.0mV | 124.73 | 11.24 | 0.8431 | 0.8746 | 2.5607 | -6.74 % | -3.43 % |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | NoFieldTerms | fresh | 42.63 | 3.75 | 0.8380 | 0.9509 | 2.6270 | +0.00 % | +0.00 % |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | NoFieldTerms | delvto50.0mV | 38.92 | 3.56 | 0.8878 | 0.9021 | 2.6777 | -8.70 % | -5.20 % |
| sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 | NoFieldTerms | gatesrc50.0mV | 38.92 | 3.56 | 0.8378 | 0.9021 | 2.5777 | -8.70 % | -5.20 % |

108 transient runs on 4 threads (one ngspice -b each)
done in 358 s

## Per point: (aged - fresh) / |fresh| (%), (a) delvto, (b) gate source; (a) - (b) in points and ps

| cell | arc | slew (ns) | load (fF) | table | fresh (ps) | (a) delvto | (b) gate source | (a)-(b) (points) | (a)-(b) (ps) |
|---|---|---|---|---|---|---|---|---|---|
| buf_8 | A->X | 0.0100 | 0.5000 | cell_rise | 56.24 | +2.74 % | +2.84 % | -0.09 | -0.05 |
| buf_8 | A->X | 0.0100 | 0.5000 | cell_fall | 85.12 | +6.25 % | +5.00 % | +1.25 | +1.06 |
| buf_8 | A->X | 0.0100 | 0.5000 | rise_transition | 15.76 | +4.78 % | +3.82 % | +0.97 | +0.15 |
| buf_8 | A->X | 0.0100 | 0.5000 | fall_transition | 17.26 | +5.39 % | +3.92 % | +1.47 | +0.25 |
| buf_8 | A->X | 0.0100 | 50.0000 | cell_rise | 108.02 | +5.42 % | +4.70 % | +0.72 | +0.78 |
| buf_8 | A->X | 0.0100 | 50.0000 | cell_fall | 120.95 | +5.17 % | +4.05 % | +1.11 | +1.35 |
| buf_8 | A->X | 0.0100 | 50.0000 | rise_transition | 79.34 | +8.35 % | +6.55 % | +1.80 | +1.43 |
| buf_8 | A->X | 0.0100 | 50.0000 | fall_transition | 44.03 | +2.47 % | +1.70 % | +0.76 | +0.34 |
| buf_8 | A->X | 0.0100 | 5000.0000 | cell_rise | 4735.24 | +9.08 % | +7.25 % | +1.83 | +86.42 |
| buf_8 | A->X | 0.0100 | 5000.0000 | cell_fall | 2119.77 | +0.33 % | +0.25 % | +0.08 | +1.65 |
| buf_8 | A->X | 0.0100 | 5000.0000 | rise_transition | 6665.30 | +8.74 % | +6.76 % | +1.98 | +131.93 |
| buf_8 | A->X | 0.0100 | 5000.0000 | fall_transition | 2654.73 | +0.01 % | +0.01 % | +0.00 | +0.10 |
| buf_8 | A->X | 0.2236 | 0.5000 | cell_rise | 119.47 | +1.65 % | +1.83 % | -0.18 | -0.21 |
| buf_8 | A->X | 0.2236 | 0.5000 | cell_fall | 180.35 | +5.09 % | +5.32 % | -0.23 | -0.42 |
| buf_8 | A->X | 0.2236 | 0.5000 | rise_transition | 20.72 | +1.05 % | +0.54 % | +0.50 | +0.10 |
| buf_8 | A->X | 0.2236 | 0.5000 | fall_transition | 19.64 | +0.76 % | -0.65 % | +1.41 | +0.28 |
| buf_8 | A->X | 0.2236 | 50.0000 | cell_rise | 172.36 | +3.48 % | +3.14 % | +0.34 | +0.58 |
| buf_8 | A->X | 0.2236 | 50.0000 | cell_fall | 216.86 | +4.44 % | +4.49 % | -0.05 | -0.11 |
| buf_8 | A->X | 0.2236 | 50.0000 | rise_transition | 80.69 | +8.03 % | +6.33 % | +1.70 | +1.37 |
| buf_8 | A->X | 0.2236 | 50.0000 | fall_transition | 45.34 | +1.59 % | +0.77 % | +0.83 | +0.38 |
| buf_8 | A->X | 0.2236 | 5000.0000 | cell_rise | 4800.63 | +8.96 % | +7.16 % | +1.80 | +86.23 |
| buf_8 | A->X | 0.2236 | 5000.0000 | cell_fall | 2216.04 | +0.46 % | +0.46 % | +0.01 | +0.18 |
| buf_8 | A->X | 0.2236 | 5000.0000 | rise_transition | 6665.31 | +8.74 % | +6.76 % | +1.98 | +131.93 |
| buf_8 | A->X | 0.2236 | 5000.0000 | fall_transition | 2654.75 | +0.01 % | +0.01 % | +0.00 | +0.10 |
| buf_8 | A->X | 5.0000 | 0.5000 | cell_rise | 78.04 | -35.63 % | -37.63 % | +2.00 | +1.56 |
| buf_8 | A->X | 5.0000 | 0.5000 | cell_fall | 1013.43 | +13.42 % | +15.31 % | -1.90 | -19.22 |
| buf_8 | A->X | 5.0000 | 0.5000 | rise_transition | 89.61 | +3.54 % | +3.91 % | -0.38 | -0.34 |
| buf_8 | A->X | 5.0000 | 0.5000 | fall_transition | 96.20 | +4.94 % | +5.70 % | -0.77 | -0.74 |
| buf_8 | A->X | 5.0000 | 50.0000 | cell_rise | 197.57 | -11.67 % | -12.43 % | +0.76 | +1.51 |
| buf_8 | A->X | 5.0000 | 50.0000 | cell_fall | 1108.20 | +12.71 % | +14.51 % | -1.79 | -19.89 |
| buf_8 | A->X | 5.0000 | 50.0000 | rise_transition | 157.93 | +2.36 % | +1.76 % | +0.60 | +0.95 |
| buf_8 | A->X | 5.0000 | 50.0000 | fall_transition | 140.10 | +3.21 % | +3.76 % | -0.55 | -0.77 |
| buf_8 | A->X | 5.0000 | 5000.0000 | cell_rise | 4843.98 | +8.17 % | +6.37 % | +1.79 | +86.83 |
| buf_8 | A->X | 5.0000 | 5000.0000 | cell_fall | 3186.46 | +4.55 % | +5.20 % | -0.65 | -20.66 |
| buf_8 | A->X | 5.0000 | 5000.0000 | rise_transition | 6666.23 | +8.74 % | +6.76 % | +1.98 | +131.88 |
| buf_8 | A->X | 5.0000 | 5000.0000 | fall_transition | 2658.65 | +0.00 % | -0.00 % | +0.00 | +0.09 |
| inv_1 | A->Y | 0.0100 | 0.5000 | cell_rise | 22.09 | +6.43 % | +5.96 % | +0.47 | +0.10 |
| inv_1 | A->Y | 0.0100 | 0.5000 | cell_fall | 14.53 | -0.28 % | -0.20 % | -0.08 | -0.01 |
| inv_1 | A->Y | 0.0100 | 0.5000 | rise_transition | 17.77 | +6.66 % | +5.50 % | +1.16 | +0.21 |
| inv_1 | A->Y | 0.0100 | 0.5000 | fall_transition | 8.58 | +0.01 % | +0.00 % | +0.00 | +0.00 |
| inv_1 | A->Y | 0.0100 | 9.5206 | cell_rise | 81.03 | +7.43 % | +6.55 % | +0.88 | +0.71 |
| inv_1 | A->Y | 0.0100 | 9.5206 | cell_fall | 46.11 | -0.20 % | -0.19 % | -0.00 | -0.00 |
| inv_1 | A->Y | 0.0100 | 9.5206 | rise_transition | 100.13 | +7.20 % | +6.05 % | +1.16 | +1.16 |
| inv_1 | A->Y | 0.0100 | 9.5206 | fall_transition | 49.07 | +0.00 % | -0.00 % | +0.00 | +0.00 |
| inv_1 | A->Y | 0.0100 | 181.2840 | cell_rise | 1169.92 | +7.81 % | +6.78 % | +1.03 | +12.04 |
| inv_1 | A->Y | 0.0100 | 181.2840 | cell_fall | 633.49 | -0.02 % | -0.02 % | +0.00 | +0.00 |
| inv_1 | A->Y | 0.0100 | 181.2840 | rise_transition | 1667.95 | +7.31 % | +6.16 % | +1.16 | +19.31 |
| inv_1 | A->Y | 0.0100 | 181.2840 | fall_transition | 820.57 | +0.00 % | -0.00 % | +0.00 | +0.00 |
| inv_1 | A->Y | 0.1225 | 0.5000 | cell_rise | 59.53 | +7.77 % | +9.27 % | -1.51 | -0.90 |
| inv_1 | A->Y | 0.1225 | 0.5000 | cell_fall | 36.76 | -0.51 % | -0.41 % | -0.10 | -0.04 |
| inv_1 | A->Y | 0.1225 | 0.5000 | rise_transition | 37.18 | +0.94 % | +0.50 % | +0.44 | +0.16 |
| inv_1 | A->Y | 0.1225 | 0.5000 | fall_transition | 26.48 | +0.24 % | +0.08 % | +0.16 | +0.04 |
| inv_1 | A->Y | 0.1225 | 9.5206 | cell_rise | 129.19 | +5.68 % | +5.80 % | -0.12 | -0.16 |
| inv_1 | A->Y | 0.1225 | 9.5206 | cell_fall | 89.28 | -0.04 % | -0.01 % | -0.03 | -0.03 |
| inv_1 | A->Y | 0.1225 | 9.5206 | rise_transition | 102.95 | +6.00 % | +4.76 % | +1.24 | +1.28 |
| inv_1 | A->Y | 0.1225 | 9.5206 | fall_transition | 60.53 | +0.15 % | +0.20 % | -0.05 | -0.03 |
| inv_1 | A->Y | 0.1225 | 181.2840 | cell_rise | 1219.47 | +7.62 % | +6.70 % | +0.92 | +11.16 |
| inv_1 | A->Y | 0.1225 | 181.2840 | cell_fall | 677.91 | -0.01 % | -0.01 % | -0.00 | -0.00 |
| inv_1 | A->Y | 0.1225 | 181.2840 | rise_transition | 1667.95 | +7.31 % | +6.16 % | +1.16 | +19.31 |
| inv_1 | A->Y | 0.1225 | 181.2840 | fall_transition | 820.59 | +0.00 % | +0.00 % | +0.00 | +0.00 |
| inv_1 | A->Y | 1.5000 | 0.5000 | cell_rise | 206.31 | +18.46 % | +21.87 % | -3.42 | -7.05 |
| inv_1 | A->Y | 1.5000 | 0.5000 | cell_fall | 42.25 | -30.55 % | -34.26 % | +3.71 | +1.57 |
| inv_1 | A->Y | 1.5000 | 0.5000 | rise_transition | 162.66 | +3.60 % | +4.70 % | -1.10 | -1.79 |
| inv_1 | A->Y | 1.5000 | 0.5000 | fall_transition | 141.57 | +1.08 % | +1.38 % | -0.31 | -0.44 |
| inv_1 | A->Y | 1.5000 | 9.5206 | cell_rise | 466.68 | +10.87 % | +13.10 % | -2.23 | -10.40 |
| inv_1 | A->Y | 1.5000 | 9.5206 | cell_fall | 243.99 | -2.05 % | -2.24 % | +0.20 | +0.48 |
| inv_1 | A->Y | 1.5000 | 9.5206 | rise_transition | 342.36 | +1.89 % | +2.37 % | -0.48 | -1.63 |
| inv_1 | A->Y | 1.5000 | 9.5206 | fall_transition | 262.98 | +1.07 % | +1.19 % | -0.13 | -0.34 |
| inv_1 | A->Y | 1.5000 | 181.2840 | cell_rise | 1832.13 | +6.06 % | +6.03 % | +0.03 | +0.51 |
| inv_1 | A->Y | 1.5000 | 181.2840 | cell_fall | 1229.63 | -0.02 % | -0.02 % | +0.00 | +0.01 |
| inv_1 | A->Y | 1.5000 | 181.2840 | rise_transition | 1678.77 | +6.86 % | +5.68 % | +1.18 | +19.83 |
| inv_1 | A->Y | 1.5000 | 181.2840 | fall_transition | 927.45 | +0.02 % | +0.02 % | -0.00 | -0.00 |
| nand2_4 | A->Y | 0.0100 | 0.5000 | cell_rise | 22.54 | +7.23 % | +6.15 % | +1.07 | +0.24 |
| nand2_4 | A->Y | 0.0100 | 0.5000 | cell_fall | 18.24 | -0.29 % | -0.23 % | -0.06 | -0.01 |
| nand2_4 | A->Y | 0.0100 | 0.5000 | rise_transition | 16.74 | +7.77 % | +5.91 % | +1.86 | +0.31 |
| nand2_4 | A->Y | 0.0100 | 0.5000 | fall_transition | 12.38 | +0.00 % | -0.01 % | +0.01 | +0.00 |
| nand2_4 | A->Y | 0.0100 | 16.2804 | cell_rise | 53.84 | +8.23 % | +6.77 % | +1.46 | +0.78 |
| nand2_4 | A->Y | 0.0100 | 16.2804 | cell_fall | 40.54 | -0.30 % | -0.30 % | -0.01 | -0.00 |
| nand2_4 | A->Y | 0.0100 | 16.2804 | rise_transition | 57.93 | +8.33 % | +6.45 % | +1.88 | +1.09 |
| nand2_4 | A->Y | 0.0100 | 16.2804 | fall_transition | 40.97 | -0.00 % | -0.00 % | +0.00 | +0.00 |
| nand2_4 | A->Y | 0.0100 | 530.1000 | cell_rise | 995.53 | +8.95 % | +7.22 % | +1.74 | +17.29 |
| nand2_4 | A->Y | 0.0100 | 530.1000 | cell_fall | 735.09 | -0.02 % | -0.02 % | +0.00 | +0.00 |
| nand2_4 | A->Y | 0.0100 | 530.1000 | rise_transition | 1398.84 | +8.55 % | +6.67 % | +1.88 | +26.32 |
| nand2_4 | A->Y | 0.0100 | 530.1000 | fall_transition | 968.39 | +0.00 % | -0.00 % | +0.00 | +0.00 |
| nand2_4 | A->Y | 0.1225 | 0.5000 | cell_rise | 63.06 | +7.94 % | +8.84 % | -0.90 | -0.57 |
| nand2_4 | A->Y | 0.1225 | 0.5000 | cell_fall | 38.05 | -0.41 % | -0.31 % | -0.10 | -0.04 |
| nand2_4 | A->Y | 0.1225 | 0.5000 | rise_transition | 34.77 | +1.10 % | +0.18 % | +0.92 | +0.32 |
| nand2_4 | A->Y | 0.1225 | 0.5000 | fall_transition | 28.73 | +0.15 % | -0.02 % | +0.17 | +0.05 |
| nand2_4 | A->Y | 0.1225 | 16.2804 | cell_rise | 103.59 | +5.52 % | +5.52 % | -0.00 | -0.00 |
| nand2_4 | A->Y | 0.1225 | 16.2804 | cell_fall | 76.01 | -0.03 % | +0.03 % | -0.05 | -0.04 |
| nand2_4 | A->Y | 0.1225 | 16.2804 | rise_transition | 65.19 | +4.61 % | +2.84 % | +1.77 | +1.15 |
| nand2_4 | A->Y | 0.1225 | 16.2804 | fall_transition | 55.78 | -0.03 % | -0.03 % | +0.01 | +0.00 |
| nand2_4 | A->Y | 0.1225 | 530.1000 | cell_rise | 1047.67 | +8.67 % | +7.09 % | +1.58 | +16.53 |
| nand2_4 | A->Y | 0.1225 | 530.1000 | cell_fall | 774.97 | -0.02 % | -0.02 % | -0.00 | -0.00 |
| nand2_4 | A->Y | 0.1225 | 530.1000 | rise_transition | 1398.85 | +8.55 % | +6.67 % | +1.88 | +26.32 |
| nand2_4 | A->Y | 0.1225 | 530.1000 | fall_transition | 968.41 | +0.00 % | -0.00 % | +0.00 | +0.00 |
| nand2_4 | A->Y | 1.5000 | 0.5000 | cell_rise | 267.06 | +15.89 % | +17.98 % | -2.10 | -5.60 |
| nand2_4 | A->Y | 1.5000 | 0.5000 | cell_fall | -5.52 | -257.40 % | -279.30 % | +21.90 | +1.21 |
| nand2_4 | A->Y | 1.5000 | 0.5000 | rise_transition | 159.64 | +3.93 % | +4.56 % | -0.63 | -1.00 |
| nand2_4 | A->Y | 1.5000 | 0.5000 | fall_transition | 143.36 | +1.86 % | +2.06 % | -0.19 | -0.28 |
| nand2_4 | A->Y | 1.5000 | 16.2804 | cell_rise | 424.32 | +12.22 % | +13.92 % | -1.70 | -7.22 |
| nand2_4 | A->Y | 1.5000 | 16.2804 | cell_fall | 134.14 | -5.53 % | -5.94 % | +0.41 | +0.55 |
| nand2_4 | A->Y | 1.5000 | 16.2804 | rise_transition | 265.12 | +2.85 % | +3.21 % | -0.36 | -0.95 |
| nand2_4 | A->Y | 1.5000 | 16.2804 | fall_transition | 232.60 | +1.65 % | +1.80 % | -0.15 | -0.35 |
| nand2_4 | A->Y | 1.5000 | 530.1000 | cell_rise | 1690.68 | +6.53 % | +6.10 % | +0.43 | +7.28 |
| nand2_4 | A->Y | 1.5000 | 530.1000 | cell_fall | 1272.11 | -0.02 % | -0.02 % | +0.00 | +0.01 |
| nand2_4 | A->Y | 1.5000 | 530.1000 | rise_transition | 1416.89 | +7.75 % | +5.88 % | +1.87 | +26.52 |
| nand2_4 | A->Y | 1.5000 | 530.1000 | fall_transition | 1064.30 | +0.02 % | +0.02 % | -0.00 | -0.00 |
| nand2_4 | B->Y | 0.0100 | 0.5000 | cell_rise | 33.77 | +8.19 % | +6.82 % | +1.36 | +0.46 |
| nand2_4 | B->Y | 0.0100 | 0.5000 | cell_fall | 23.84 | -0.30 % | -0.26 % | -0.04 | -0.01 |
| nand2_4 | B->Y | 0.0100 | 0.5000 | rise_transition | 25.35 | +8.01 % | +6.15 % | +1.86 | +0.47 |
| nand2_4 | B->Y | 0.0100 | 0.5000 | fall_transition | 12.42 | +0.02 % | +0.01 % | +0.01 | +0.00 |
| nand2_4 | B->Y | 0.0100 | 16.2804 | cell_rise | 64.18 | +8.46 % | +6.93 % | +1.53 | +0.98 |
| nand2_4 | B->Y | 0.0100 | 16.2804 | cell_fall | 45.88 | -0.29 % | -0.29 % | -0.00 | -0.00 |
| nand2_4 | B->Y | 0.0100 | 16.2804 | rise_transition | 66.76 | +8.41 % | +6.53 % | +1.88 | +1.25 |
| nand2_4 | B->Y | 0.0100 | 16.2804 | fall_transition | 40.97 | -0.00 % | -0.00 % | +0.00 | +0.00 |
| nand2_4 | B->Y | 0.0100 | 530.1000 | cell_rise | 1006.08 | +8.96 % | +7.22 % | +1.74 | +17.48 |
| nand2_4 | B->Y | 0.0100 | 530.1000 | cell_fall | 740.30 | -0.02 % | -0.02 % | +0.00 | +0.00 |
| nand2_4 | B->Y | 0.0100 | 530.1000 | rise_transition | 1408.64 | +8.56 % | +6.68 % | +1.88 | +26.51 |
| nand2_4 | B->Y | 0.0100 | 530.1000 | fall_transition | 968.39 | +0.00 % | -0.00 % | +0.00 | +0.00 |
| nand2_4 | B->Y | 0.1225 | 0.5000 | cell_rise | 81.33 | +6.62 % | +7.06 % | -0.44 | -0.36 |
| nand2_4 | B->Y | 0.1225 | 0.5000 | cell_fall | 46.97 | +0.04 % | +0.10 % | -0.06 | -0.03 |
| nand2_4 | B->Y | 0.1225 | 0.5000 | rise_transition | 38.15 | +1.14 % | -0.34 % | +1.48 | +0.56 |
| nand2_4 | B->Y | 0.1225 | 0.5000 | fall_transition | 23.36 | -0.17 % | -0.28 % | +0.11 | +0.03 |
| nand2_4 | B->Y | 0.1225 | 16.2804 | cell_rise | 114.75 | +5.96 % | +5.78 % | +0.17 | +0.20 |
| nand2_4 | B->Y | 0.1225 | 16.2804 | cell_fall | 78.02 | -0.00 % | +0.02 % | -0.03 | -0.02 |
| nand2_4 | B->Y | 0.1225 | 16.2804 | rise_transition | 71.14 | +5.90 % | +4.04 % | +1.87 | +1.33 |
| nand2_4 | B->Y | 0.1225 | 16.2804 | fall_transition | 48.96 | +0.07 % | +0.04 % | +0.03 | +0.02 |
| nand2_4 | B->Y | 0.1225 | 530.1000 | cell_rise | 1058.03 | +8.67 % | +7.09 % | +1.58 | +16.72 |
| nand2_4 | B->Y | 0.1225 | 530.1000 | cell_fall | 776.29 | -0.02 % | -0.02 % | +0.00 | +0.00 |
| nand2_4 | B->Y | 0.1225 | 530.1000 | rise_transition | 1408.64 | +8.56 % | +6.68 % | +1.88 | +26.50 |
| nand2_4 | B->Y | 0.1225 | 530.1000 | fall_transition | 968.41 | -0.00 % | -0.00 % | +0.00 | +0.00 |
| nand2_4 | B->Y | 1.5000 | 0.5000 | cell_rise | 342.61 | +13.91 % | +15.81 % | -1.90 | -6.51 |
| nand2_4 | B->Y | 1.5000 | 0.5000 | cell_fall | 18.55 | -42.14 % | -44.91 % | +2.77 | +0.51 |
| nand2_4 | B->Y | 1.5000 | 0.5000 | rise_transition | 170.34 | +4.16 % | +4.86 % | -0.70 | -1.19 |
| nand2_4 | B->Y | 1.5000 | 0.5000 | fall_transition | 138.58 | +0.26 % | +0.23 % | +0.03 | +0.05 |
| nand2_4 | B->Y | 1.5000 | 16.2804 | cell_rise | 471.12 | +11.35 % | +12.93 % | -1.58 | -7.42 |
| nand2_4 | B->Y | 1.5000 | 16.2804 | cell_fall | 147.55 | -2.70 % | -2.85 % | +0.15 | +0.22 |
| nand2_4 | B->Y | 1.5000 | 16.2804 | rise_transition | 271.28 | +2.53 % | +2.74 % | -0.21 | -0.58 |
| nand2_4 | B->Y | 1.5000 | 16.2804 | fall_transition | 198.80 | +0.77 % | +0.80 % | -0.03 | -0.05 |
| nand2_4 | B->Y | 1.5000 | 530.1000 | cell_rise | 1702.38 | +6.55 % | +6.11 % | +0.44 | +7.48 |
| nand2_4 | B->Y | 1.5000 | 530.1000 | cell_fall | 1192.30 | -0.02 % | -0.02 % | -0.00 | -0.00 |
| nand2_4 | B->Y | 1.5000 | 530.1000 | rise_transition | 1425.73 | +7.79 % | +5.91 % | +1.87 | +26.71 |
| nand2_4 | B->Y | 1.5000 | 530.1000 | fall_transition | 1027.90 | +0.01 % | +0.01 % | +0.00 | +0.00 |

## Per cell, arc and table, over the 9 points

| cell | arc | table | (a) delvto | (b) gate source | (a)-(b) (points) | largest abs (a)-(b) (points) at slew, load | largest abs (a)-(b) (ps) |
|---|---|---|---|---|---|---|---|
| buf_8 | A->X | cell_fall | +0.33 .. +13.42 % | +0.25 .. +15.31 % | -1.90 .. +1.25 | 1.90 at 5.0000 ns, 0.5000 fF | 20.66 |
| buf_8 | A->X | cell_rise | -35.63 .. +9.08 % | -37.63 .. +7.25 % | -0.18 .. +2.00 | 2.00 at 5.0000 ns, 0.5000 fF | 86.83 |
| buf_8 | A->X | fall_transition | +0.00 .. +5.39 % | -0.65 .. +5.70 % | -0.77 .. +1.47 | 1.47 at 0.0100 ns, 0.5000 fF | 0.77 |
| buf_8 | A->X | rise_transition | +1.05 .. +8.74 % | +0.54 .. +6.76 % | -0.38 .. +1.98 | 1.98 at 0.0100 ns, 5000.0000 fF | 131.93 |
| inv_1 | A->Y | cell_fall | -30.55 .. -0.01 % | -34.26 .. -0.01 % | -0.10 .. +3.71 | 3.71 at 1.5000 ns, 0.5000 fF | 1.57 |
| inv_1 | A->Y | cell_rise | +5.68 .. +18.46 % | +5.80 .. +21.87 % | -3.42 .. +1.03 | 3.42 at 1.5000 ns, 0.5000 fF | 12.04 |
| inv_1 | A->Y | fall_transition | +0.00 .. +1.08 % | -0.00 .. +1.38 % | -0.31 .. +0.16 | 0.31 at 1.5000 ns, 0.5000 fF | 0.44 |
| inv_1 | A->Y | rise_transition | +0.94 .. +7.31 % | +0.50 .. +6.16 % | -1.10 .. +1.24 | 1.24 at 0.1225 ns, 9.5206 fF | 19.83 |
| nand2_4 | A->Y | cell_fall | -257.40 .. -0.02 % | -279.30 .. +0.03 % | -0.10 .. +21.90 | 21.90 at 1.5000 ns, 0.5000 fF | 1.21 |
| nand2_4 | A->Y | cell_rise | +5.52 .. +15.89 % | +5.52 .. +17.98 % | -2.10 .. +1.74 | 2.10 at 1.5000 ns, 0.5000 fF | 17.29 |
| nand2_4 | A->Y | fall_transition | -0.03 .. +1.86 % | -0.03 .. +2.06 % | -0.19 .. +0.17 | 0.19 at 1.5000 ns, 0.5000 fF | 0.35 |
| nand2_4 | A->Y | rise_transition | +1.10 .. +8.55 % | +0.18 .. +6.67 % | -0.63 .. +1.88 | 1.88 at 0.0100 ns, 530.1000 fF | 26.52 |
| nand2_4 | B->Y | cell_fall | -42.14 .. +0.04 % | -44.91 .. +0.10 % | -0.06 .. +2.77 | 2.77 at 1.5000 ns, 0.5000 fF | 0.51 |
| nand2_4 | B->Y | cell_rise | +5.96 .. +13.91 % | +5.78 .. +15.81 % | -1.90 .. +1.74 | 1.90 at 1.5000 ns, 0.5000 fF | 17.48 |
| nand2_4 | B->Y | fall_transition | -0.17 .. +0.77 % | -0.28 .. +0.80 % | -0.03 .. +0.11 | 0.11 at 0.1225 ns, 0.5000 fF | 0.05 |
| nand2_4 | B->Y | rise_transition | +1.14 .. +8.56 % | -0.34 .. +6.68 % | -0.70 .. +1.88 | 1.88 at 0.0100 ns, 530.1000 fF | 26.71 |

largest |(a) - (b)| against max(4 % of |fresh|, 2 ps): 0.854 of it, inv_1 A->Y cell_rise at 1.5000 ns, 0.5000 fF
