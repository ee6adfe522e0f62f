# riage: time a netlist in OpenSTA and print, for every output port, the
# latest arrival of its worst path from any input (no clock: unconstrained
# paths, input arrival 0) with the output edge.
# Placeholders: LIB, NETLIST, TOP (Tcl words), SLEW_NS (input transition,
# ns), LOAD_PF (output load, pF), CONSTRAINTS (Tcl lines after the loads,
# e.g. sourcing a derate file; may be empty).
read_liberty {{LIB}}
read_verilog {{NETLIST}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{SLEW_NS}} [all_inputs]
set_load {{LOAD_PF}} [all_outputs]
{{CONSTRAINTS}}
foreach riage_port [all_outputs] {
  set riage_name [get_full_name $riage_port]
  set riage_ends [find_timing_paths -unconstrained -path_delay max \
    -to $riage_port -group_path_count 1 -endpoint_path_count 1]
  foreach riage_end $riage_ends {
    set riage_path [$riage_end path]
    # Arrival in seconds (OpenSTA's internal SI units), output edge ^ or v.
    puts "RIAGE_ENDPOINT $riage_name [$riage_path edge] [format %.12e [$riage_path arrival]]"
  }
}
