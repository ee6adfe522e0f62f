* riage characterisation deck (rendered from templates/deck/cell.sp)
* cell {{CELL}}, corner {{CORNER}}, process {{PROCESS}}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{{INCLUDES}}
.temp {{TEMP}}
.options {{OPTIONS}}
Vvpwr VPWR 0 {{VDD}}
Vvgnd VGND 0 0
{{SOURCES}}
{{LOADS}}
Xdut {{PORTS}} {{CELL}}
.end
