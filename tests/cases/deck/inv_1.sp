* riage characterisation deck (rendered from templates/deck/cell.sp)
* cell sky130_fd_sc_hd__inv_1, corner tt_025C_1v80, process tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include models/models_fet.spice
.include models/parameters_fet_tt.spice
.include run/sky130_fd_sc_hd__inv_1.spice
.temp 2.5e1
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear klu
Vvpwr VPWR 0 1.8e0
Vvgnd VGND 0 0
vin_a A 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)
cload_y Y 0 1e-15
Xdut A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1
.end
