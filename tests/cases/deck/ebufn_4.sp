* riage characterisation deck (rendered from templates/deck/cell.sp)
* cell sky130_fd_sc_hd__ebufn_4, corner tt_025C_1v80, process tt
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include models/models_fet.spice
.include models/parameters_fet_tt.spice
.include run/sky130_fd_sc_hd__ebufn_4.spice
.temp 2.5e1
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear klu
Vvpwr VPWR 0 1.8e0
Vvgnd VGND 0 0
vin_a A 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)
vin_te_b TE_B 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)
cload_z Z 0 1e-15
rhold_z Z hold_z 1e12
vhold_z hold_z 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)
Xdut A TE_B VGND VGND VPWR VPWR Z sky130_fd_sc_hd__ebufn_4
.end
