* riage direct check: three-state enable in a separate `ngspice -b` (rendered from templates/direct/tristate_enable.sp)
* cell {{CELL}}, enable {{EN}}->{{OUT}} ({{CASE}}; {{STATES}}), corner {{CORNER}}
* input slew {{SLEW}} s, load {{LOAD}} F, offset {{OFFSET}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
{{DATA}}
* enable pin: disabling {{EN_OFF}} V, then to enabling {{EN_ON}} V over {{TR}} s from {{T1}} s, then held
Ven {{EN}} 0 PWL(0 {{EN_OFF}} {{T1}} {{EN_OFF}} {{T1_END}} {{EN_ON}} {{TSTOP}} {{EN_ON}})
* output: the load, and the weak pull to the rail opposite the driven one,
* where the disabled output sits at the DC operating point
Cload {{OUT}} 0 {{LOAD}}
Rpull {{OUT}} {{PULL_RAIL}} {{RPULL}}
Xdut {{PORTS}} {{CELL}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
* delay: enable pin at its input threshold to the output at its output threshold
.meas tran d_en TRIG v({{EN}}) VAL={{VIN}} {{EN_EDGE}}=1 TARG v({{OUT}}) VAL={{VOUT}} {{OUT_EDGE}}=1
* output transition between the slew thresholds (seconds, not derated)
.meas tran s_out TRIG v({{OUT}}) VAL={{S_FIRST}} {{OUT_EDGE}}=1 TARG v({{OUT}}) VAL={{S_SECOND}} {{OUT_EDGE}}=1
* the enable source's own slew
.meas tran s_in TRIG v({{EN}}) VAL={{SIN_FIRST}} {{EN_EDGE}}=1 TARG v({{EN}}) VAL={{SIN_SECOND}} {{EN_EDGE}}=1
* charge (C) through the enable source over its edge and the hold after it;
* ngspice's branch current flows into the source's + node
.meas tran q_en INTEG i(Ven) FROM={{T1}} TO={{T_END}}
* settling: output at the opposite rail before the edge, at the driven rail
* at the end of the hold (the run goes on for one more step)
.meas tran v_out_0 FIND v({{OUT}}) AT={{T1}}
.meas tran v_out_1 FIND v({{OUT}}) AT={{T_END}}
.control
set num_threads=1
.endc
.end
