* riage independent pin capacitance: a three-state output in high impedance, in a separate `ngspice -b` (rendered from templates/direct/tristate_cap.sp)
* cell {{CELL}}, output {{OUT}} capacitance ({{STATES}}), corner {{CORNER}}
* slow full-swing ramps of {{TRAMP}} s through {{RHOLD}} ohm, offset {{OFFSET}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
{{DATA}}
* enable pin held at its disabling value
Ven {{EN}} 0 {{EN_OFF}}
* output: rises over {{TRAMP}} s from {{T1}} s, falls over {{TRAMP}} s from {{T2}} s
Vz zsrc 0 PWL(0 0 {{T1}} 0 {{T1_END}} {{VDD}} {{T2}} {{VDD}} {{T2_END}} 0 {{TSTOP}} 0)
Rhold {{OUT}} zsrc {{RHOLD}}
Xdut {{PORTS}} {{CELL}}
.tran {{TMAX}} {{TSTOP}} 0 {{TMAX}}
* charge (C) through the output source during each ramp; ngspice's branch
* current flows into the source's + node, so charge drawn on the rise is -q
.meas tran q_rise INTEG i(Vz) FROM={{T1}} TO={{T1_END}}
.meas tran q_fall INTEG i(Vz) FROM={{T2}} TO={{T2_END}}
* capacitance (F): charge drawn over the swing
.meas tran c_rise PARAM='-q_rise/{{VDD}}'
.meas tran c_fall PARAM='q_fall/{{VDD}}'
* the output stays in high impedance: the current (A) at the end of the
* hold after each ramp is leakage
.meas tran i_high FIND i(Vz) AT={{T2}}
.meas tran i_low FIND i(Vz) AT={{T_END}}
.control
set num_threads=1
.endc
.end
