* riage direct check: one arc in a separate `ngspice -b` (rendered from templates/direct/arc.sp)
* cell sky130_fd_sc_hd__inv_1, arc A->Y (-), corner tt_025C_1v80
* input slew 1e-10 s, load 1e-14 F, offset p50mV (dVth 50.00 mV on PMOS)
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include models/models_fet.spice
.include models/parameters_fet_tt.spice
.include run/riage_aged__sky130_fd_pr__pfet_01v8_hvt.spice
.include run/sky130_fd_sc_hd__inv_1.spice
.temp 2.5e1
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear klu
Vvpwr VPWR 0 1.8e0
Vvgnd VGND 0 0
* no side inputs
* input: rises over 1.6666666666666666e-10 s from 1.0333333333333333e-10 s, falls over 1.6666666666666666e-10 s from 2.636666666666667e-9 s
Vin A 0 PWL(0 0 1.0333333333333333e-10 0 2.7e-10 1.8e0 2.636666666666667e-9 1.8e0 2.8033333333333334e-9 0 5.174166666666667e-9 0)
Cload Y 0 1e-14
* no other outputs
Xdut A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1
.tran 4.166666666666667e-12 5.174166666666667e-9 0 4.166666666666667e-12
* delays: input threshold to output threshold, each input edge
.meas tran d_in_rise TRIG v(A) VAL=9e-1 RISE=1 TARG v(Y) VAL=9e-1 FALL=1
.meas tran d_in_fall TRIG v(A) VAL=9e-1 TD=2.636666666666667e-9 FALL=1 TARG v(Y) VAL=9e-1 TD=2.636666666666667e-9 RISE=1
* output transitions between the slew thresholds (seconds, not derated)
.meas tran s_out_1 TRIG v(Y) VAL=1.4400000000000002e0 FALL=1 TARG v(Y) VAL=3.6000000000000004e-1 FALL=1
.meas tran s_out_2 TRIG v(Y) VAL=3.6000000000000004e-1 TD=2.636666666666667e-9 RISE=1 TARG v(Y) VAL=1.4400000000000002e0 TD=2.636666666666667e-9 RISE=1
* the source's own slews
.meas tran s_in_rise TRIG v(A) VAL=3.6000000000000004e-1 RISE=1 TARG v(A) VAL=1.4400000000000002e0 RISE=1
.meas tran s_in_fall TRIG v(A) VAL=1.4400000000000002e0 TD=2.636666666666667e-9 FALL=1 TARG v(A) VAL=3.6000000000000004e-1 TD=2.636666666666667e-9 FALL=1
* settling: output just before each input edge and at the end of the hold
* after the second (the run goes on for one more step)
.meas tran v_out_0 FIND v(Y) AT=1.0333333333333333e-10
.meas tran v_out_1 FIND v(Y) AT=2.636666666666667e-9
.meas tran v_out_2 FIND v(Y) AT=5.17e-9
.control
set num_threads=1
.endc
.end
