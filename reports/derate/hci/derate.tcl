# riage per-cell derates for OpenSTA, to apply on top of the fresh library.
# -rise/-fall name the input edge of the arc, as OpenSTA applies them.
# Rule: per cell and input edge (OpenSTA's -rise/-fall name the arc's input edge): the largest over the cell's arcs of the grid median of the delay that edge gives (rising input: cell_rise of a positive_unate arc, cell_fall of a negative_unate one, both of a non_unate one, both of a three_state_enable arc on its active edge; falling input the other way; three_state_disable arcs left out), drive case (BTI-only when the run has no HCI), longest stress time.
# Stress time 315000000 s.
set_timing_derate -cell_delay -late -rise 1.155485386 [get_lib_cells {riage_sky130_fd_sc_hd__tt_025C_1v80__fresh/sky130_fd_sc_hd__buf_8}]
set_timing_derate -cell_delay -late -fall 1.100703048 [get_lib_cells {riage_sky130_fd_sc_hd__tt_025C_1v80__fresh/sky130_fd_sc_hd__buf_8}]
set_timing_derate -cell_delay -late -rise 1.052300192 [get_lib_cells {riage_sky130_fd_sc_hd__tt_025C_1v80__fresh/sky130_fd_sc_hd__inv_1}]
set_timing_derate -cell_delay -late -fall 1.143010627 [get_lib_cells {riage_sky130_fd_sc_hd__tt_025C_1v80__fresh/sky130_fd_sc_hd__inv_1}]
set_timing_derate -cell_delay -late -rise 1.064304002 [get_lib_cells {riage_sky130_fd_sc_hd__tt_025C_1v80__fresh/sky130_fd_sc_hd__nand2_4}]
set_timing_derate -cell_delay -late -fall 1.139325529 [get_lib_cells {riage_sky130_fd_sc_hd__tt_025C_1v80__fresh/sky130_fd_sc_hd__nand2_4}]
