* riage direct check: three-state disable in a separate `ngspice -b` (rendered from templates/direct/tristate_disable.sp)
* cell {{CELL}}, disable {{EN}}->{{OUT}} ({{CASE}}; {{STATES}}), corner {{CORNER}}
* input slew {{SLEW}} s, load {{LOAD}} F, offset {{OFFSET}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
{{DATA}}
* enable pin: enabling {{EN_ON}} V, then to disabling {{EN_OFF}} V over {{TR}} s from {{T1}} s, then held
Ven {{EN}} 0 PWL(0 {{EN_ON}} {{T1}} {{EN_ON}} {{T1_END}} {{EN_OFF}} {{TSTOP}} {{EN_OFF}})
* output: held at the output delay threshold through the hold resistor
Rhold {{OUT}} zhold {{RHOLD}}
Vhold zhold 0 {{VHOLD}}
Cload {{OUT}} 0 {{LOAD}}
Xdut {{PORTS}} {{CELL}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
* The delay's end is a level taken from another measurement (a fraction of
* the current before the edge), which a `.meas` line cannot take: the
* measurements are `meas` commands after the run, the level passed by `$&`.
* The echo marks where the measurement results start, as ngspice's own
* heading does for `.meas` lines.
.control
set num_threads=1
run
echo Measurements for Transient Analysis (riage: meas commands of the control section)
* current (A) through the hold source before the edge and at the end of the hold
meas tran i0 FIND i(vhold) AT={{T1}}
meas tran i_end FIND i(vhold) AT={{T_END}}
* the enable source's own slew (seconds, not derated)
meas tran s_in TRIG v({{EN}}) VAL={{SIN_FIRST}} {{EN_EDGE}}=1 TARG v({{EN}}) VAL={{SIN_SECOND}} {{EN_EDGE}}=1
* delay: enable pin at its input threshold to the first time after the edge
* starts that |i| falls to {{FRACTION}} of |i0|
let i_abs = abs(i(vhold))
let i_level = {{FRACTION}}*abs(i0)
meas tran d_dis TRIG v({{EN}}) VAL={{VIN}} {{EN_EDGE}}=1 TARG i_abs VAL=$&i_level FALL=1 TD={{T1}}
.endc
.end
