# riage: OpenSTA reads one Liberty written by riage ($env(RIAGE_LIB)) with
# the three-state cell ebufn_4 and lists its pins (direction, function,
# three_state) and every timing arc set with its role and edges: the
# combinational A->Z, the TE_B->Z enable (Z0, Z1) and disable (0Z, 1Z)
# arcs. The output must equal the .ok file beside this script (no warning).
read_liberty $env(RIAGE_LIB)
set cell [get_lib_cells */sky130_fd_sc_hd__ebufn_4]
puts "[get_name $cell]:"
foreach pin {A TE_B Z} {
  set p [get_lib_pins */sky130_fd_sc_hd__ebufn_4/$pin]
  puts "  pin $pin [get_property $p direction] function {[$p function]} three_state {[$p tristate_enable]}"
}
foreach set [$cell timing_arc_sets] {
  set edges {}
  foreach arc [$set timing_arcs] {
    lappend edges "[$arc from_edge_name]/[$arc to_edge_name]"
  }
  puts "  [get_name [$set from]]->[get_name [$set to]] [$set role] [join $edges { }]"
}
