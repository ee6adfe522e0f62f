# riage: extract one standard cell with Magic, in batch.
# Rendered by src/extract/mod.rs; each double-braced name is replaced by a
# braced Tcl word (a path, the full cell name, or 0/1).
# Magic reads the layout from the kit but writes only into the run folder:
# the .ext through `extract path`, the netlists through `ext2spice -p -o`.
addpath {{MAG_DIR}}
drc off
load {{CELL}} -dereference
select top cell
extract path {{RUN_DIR}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {{RUN_DIR}} -o {{OUT}}
# The resistive extraction (riage --extract rc): the .sim and .nodes files
# extresist reads, then the .res.ext it writes, then a netlist with the
# resistor networks. riage keeps its transistors and resistors only.
set riage_rc {{RC}}
if {$riage_rc} {
    ext2sim labels on
    ext2sim -p {{RUN_DIR}}
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -p {{RUN_DIR}} -o {{RC_OUT}}
}
quit -noprompt
