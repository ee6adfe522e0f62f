# riage: read one Liberty file in OpenSTA and list its cells.
# Placeholders: LIB (Tcl word).
read_liberty {{LIB}}
set riage_cells [get_lib_cells */*]
puts "RIAGE_LIB_CELLS [llength $riage_cells]"
foreach riage_cell $riage_cells {
  puts "RIAGE_LIB_CELL [get_name $riage_cell]"
}
