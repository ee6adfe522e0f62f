* riage direct check: a chain of cells in a separate `ngspice -b` (rendered from templates/direct/chain.sp)
* chain {{CHAIN}}, corner {{CORNER}}
* input slew {{SLEW}} s, load {{LOAD}} F, offset {{OFFSET}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
* input: rises over {{TR}} s from {{T1}} s, falls over {{TF}} s from {{T2}} s
Vin in 0 PWL(0 0 {{T1}} 0 {{T1_END}} {{VDD}} {{T2}} {{VDD}} {{T2_END}} 0 {{TSTOP}} 0)
{{STAGES}}
Cload out 0 {{LOAD}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
* delays from the input threshold to the first crossing of each output
* threshold (either direction) after each input edge
.meas tran d_rise_at_orise TRIG v(in) VAL={{VIN_RISE}} RISE=1 TARG v(out) VAL={{VOUT_RISE}} CROSS=1
.meas tran d_rise_at_ofall TRIG v(in) VAL={{VIN_RISE}} RISE=1 TARG v(out) VAL={{VOUT_FALL}} CROSS=1
.meas tran d_fall_at_orise TRIG v(in) VAL={{VIN_FALL}} TD={{T2}} FALL=1 TARG v(out) VAL={{VOUT_RISE}} TD={{T2}} CROSS=1
.meas tran d_fall_at_ofall TRIG v(in) VAL={{VIN_FALL}} TD={{T2}} FALL=1 TARG v(out) VAL={{VOUT_FALL}} TD={{T2}} CROSS=1
* settling and edge direction: output before each input edge and at the end
* of the hold after the second (the run goes on for one more step)
.meas tran v_out_0 FIND v(out) AT={{T1}}
.meas tran v_out_1 FIND v(out) AT={{T2}}
.meas tran v_out_2 FIND v(out) AT={{T_END}}
.control
set num_threads=1
.endc
.end
