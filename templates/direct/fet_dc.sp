* riage: one transistor at DC (rendered from templates/direct/fet_dc.sp)
* device {{MODEL}} w={{W}} l={{L}} (um), threshold shift: {{FORM}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
* PMOS: source and bulk at VDD, gate at 0 (|Vgs| = VDD); the drain swept
* from 0 (|Vds| = VDD) up to VDD
Vs s 0 {{VDD}}
Vg g 0 0
Vd d 0 0
Xdut d g s s riage_fet_dut
.save i(vs) @{{DEV}}[vth] @{{DEV}}[vgsteff]
.dc Vd 0 {{VDD}} {{STEP}}
* drain current (A, negative: out of the supply) in saturation and at small |Vds|
.meas dc id_sat FIND i(vs) AT=0
.meas dc id_lin FIND i(vs) AT={{VD_LIN}}
* the model's own threshold and effective gate drive (V) in saturation
.meas dc vth_sat FIND @{{DEV}}[vth] AT=0
.meas dc vgsteff_sat FIND @{{DEV}}[vgsteff] AT=0
.control
set num_threads=1
.endc
.end
