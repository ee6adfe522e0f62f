* riage direct check: stage slews of a three-state cell's enable run in a separate `ngspice -b` (rendered from templates/direct/tristate_stages.sp)
* cell {{CELL}}, enable {{EN}}->{{OUT}} then disable ({{CASE}}; {{STATES}}), corner {{CORNER}}
* input slew {{SLEW}} s, load {{LOAD}} F, hold {{HOLD}} s after each ramp, offset {{OFFSET}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
{{DATA}}
* enable pin: disabling {{EN_OFF}} V, to enabling {{EN_ON}} V over {{TR_EN}} s from {{T1}} s,
* held, back to {{EN_OFF}} V over {{TR_DIS}} s from {{T2}} s, held
Ven {{EN}} 0 PWL(0 {{EN_OFF}} {{T1}} {{EN_OFF}} {{T1_END}} {{EN_ON}} {{T2}} {{EN_ON}} {{T2_END}} {{EN_OFF}} {{TSTOP}} {{EN_OFF}})
* output: the load, and the weak pull to the rail opposite the driven one,
* where the disabled output sits at the DC operating point
Cload {{OUT}} 0 {{LOAD}}
Rpull {{OUT}} {{PULL_RAIL}} {{RPULL}}
Xdut {{PORTS}} {{CELL}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
* the enable source's own slew on each edge (seconds, not derated)
.meas tran s_in_en TRIG v({{EN}}) VAL={{SEN_FIRST}} {{EN_EDGE}}=1 TARG v({{EN}}) VAL={{SEN_SECOND}} {{EN_EDGE}}=1
.meas tran s_in_dis TRIG v({{EN}}) VAL={{SDIS_FIRST}} {{DIS_EDGE}}=1 TARG v({{EN}}) VAL={{SDIS_SECOND}} {{DIS_EDGE}}=1
* settling: output at the opposite rail before the enable edge, at the
* driven rail before the disable edge
.meas tran v_out_0 FIND v({{OUT}}) AT={{T1}}
.meas tran v_out_1 FIND v({{OUT}}) AT={{T2}}
* each stage output node: its value at the start of the enable window
* ({{T1}} s), of the disable window ({{T2}} s) and at the end ({{T_END}} s),
* and its first rising and falling transition between the slew thresholds
* after each window's start (seconds, not derated; the output's only in
* the enable window: it floats after the disable edge)
{{STAGE_MEAS}}
.control
set num_threads=1
.endc
.end
