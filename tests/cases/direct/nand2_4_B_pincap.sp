* riage independent pin capacitance: one input pin in a separate `ngspice -b` (rendered from templates/direct/pincap.sp)
* cell sky130_fd_sc_hd__nand2_4, input B (A=1), corner tt_025C_1v80
* slow full-swing ramps of 2e-8 s, load 1.62804e-14 F on Y, offset fresh (dVth 0.00 mV on PMOS)
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include models/models_fet.spice
.include models/parameters_fet_tt.spice
.include run/sky130_fd_sc_hd__nand2_4.spice
.temp 2.5e1
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear klu
Vvpwr VPWR 0 1.8e0
Vvgnd VGND 0 0
Vside_a A 0 1.8e0
* input: rises over 2e-8 s from 1e-9 s, falls over 2e-8 s from 2.3953647999999998e-8 s
Vin B 0 PWL(0 0 1e-9 0 2.1e-8 1.8e0 2.3953647999999998e-8 1.8e0 4.3953648e-8 0 4.6957295999999997e-8 0)
Cload Y 0 1.62804e-14
* no other outputs
Xdut A B VGND VGND VPWR VPWR Y sky130_fd_sc_hd__nand2_4
.tran 5e-11 4.6957295999999997e-8 0 5e-11
* charge (C) through the input source during each ramp; ngspice's branch
* current flows into the source's + node, so charge drawn on the rise is -q
.meas tran q_rise INTEG i(Vin) FROM=1e-9 TO=2.1e-8
.meas tran q_fall INTEG i(Vin) FROM=2.3953647999999998e-8 TO=4.3953648e-8
* capacitance (F): charge drawn over the swing, rise_ while the input rises,
* fall_ while it falls
.meas tran c_rise PARAM='-q_rise/1.8e0'
.meas tran c_fall PARAM='q_fall/1.8e0'
* settling: output before each ramp and at the end of the hold after the
* second (the run goes on for one more step)
.meas tran v_out_0 FIND v(Y) AT=1e-9
.meas tran v_out_1 FIND v(Y) AT=2.3953647999999998e-8
.meas tran v_out_2 FIND v(Y) AT=4.6907296e-8
.control
set num_threads=1
.endc
.end
