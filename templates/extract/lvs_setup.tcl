# riage: netgen set-up for LVS of one extracted cell.
# Rendered by src/extract/lvs.rs; the double-braced name is replaced by a
# braced Tcl word (the kit's netgen set-up file).
#
# 1. The kit's own set-up: device classes, pin permutations, parallel
#    merging, and the L/W tolerances. For every MOS model it already deletes
#    the properties "as ad ps pd mult sa sb sd nf nrd nrs", so the sa/sb/sd
#    that riage appends for length-of-diffusion are not compared, while L and
#    W are.
source {{KIT_SETUP}}
# 2. riage itself adds sa/sb/sd to the FETs of the layout netlist; delete
#    exactly these three for FET classes, in case a kit set-up does not
#    (with sky130A this repeats what step 1 did). L and W are left alone.
foreach riage_circuit {-circuit1 -circuit2} {
    foreach riage_dev [cells list -all $riage_circuit] {
        if {[string match *fet* $riage_dev]} {
            catch {property "$riage_circuit $riage_dev" delete sa sb sd}
        }
    }
}
# 3. Extracted parasitic capacitors have no counterpart in the reference.
ignore class c
