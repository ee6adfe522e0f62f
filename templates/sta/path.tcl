# riage: time a netlist in OpenSTA and print the arrival at one output for
# one edge at one input (no clock: unconstrained paths, input arrival 0).
# Placeholders: LIB, NETLIST, TOP, IN, OUT (Tcl words), EDGE (rise|fall),
# SLEW_NS (input transition, ns), LOAD_PF (output load, pF), CONSTRAINTS
# (Tcl lines after the loads, e.g. sourcing a derate file; may be empty).
read_liberty {{LIB}}
read_verilog {{NETLIST}}
link_design {{TOP}}
set_cmd_units -time ns -capacitance pF
set_input_transition {{SLEW_NS}} [all_inputs]
set_load {{LOAD_PF}} [all_outputs]
{{CONSTRAINTS}}
set riage_ends [find_timing_paths -unconstrained -path_delay max \
  -{{EDGE}}_from [get_ports {{IN}}] -to [get_ports {{OUT}}] \
  -group_path_count 8 -endpoint_path_count 8]
puts "RIAGE_PATHS [llength $riage_ends]"
foreach riage_end $riage_ends {
  set riage_path [$riage_end path]
  # Arrival in seconds (OpenSTA's internal SI units), output edge ^ or v.
  puts "RIAGE_ARRIVAL [$riage_path edge] [format %.12e [$riage_path arrival]]"
}
