* riage direct check: is a three-state output in high impedance? in a separate `ngspice -b` (rendered from templates/direct/tristate_highz.sp)
* cell {{CELL}}, output {{OUT}} ({{STATES}}), corner {{CORNER}}
* output held at {{VHOLD}} V through {{RHOLD}} ohm, offset {{OFFSET}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
* enable pin held
Ven {{EN}} 0 {{EN_LEVEL}}
* data inputs: the first state, then the second over {{TDATA}} s from {{T_SW}} s
{{DATA}}
Rhold {{OUT}} zhold {{RHOLD}}
Vhold zhold 0 {{VHOLD}}
Xdut {{PORTS}} {{CELL}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
* extremes of the current (A) through the hold source in the steady part of
* each data state (the data edge and its settling left out)
.meas tran i_max_0 MAX i(Vhold) FROM={{W0_FROM}} TO={{W0_TO}}
.meas tran i_min_0 MIN i(Vhold) FROM={{W0_FROM}} TO={{W0_TO}}
.meas tran i_max_1 MAX i(Vhold) FROM={{W1_FROM}} TO={{W1_TO}}
.meas tran i_min_1 MIN i(Vhold) FROM={{W1_FROM}} TO={{W1_TO}}
.control
set num_threads=1
.endc
.end
