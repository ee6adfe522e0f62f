# riage: extract one standard cell with Magic, in batch.
# Rendered by src/extract/mod.rs; each double-braced name is replaced by a
# braced Tcl word (a path or the full cell name).
# Magic reads the layout from the kit but writes only into the run folder:
# the .ext through `extract path`, the netlist through `ext2spice -p -o`.
addpath {{MAG_DIR}}
drc off
load {{CELL}} -dereference
select top cell
extract path {{RUN_DIR}}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {{RUN_DIR}} -o {{OUT}}
quit -noprompt
