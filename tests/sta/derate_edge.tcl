# riage: which edge OpenSTA's set_timing_derate -rise/-fall applies to. A
# one-inverter design on a riage Liberty ($env(RIAGE_LIB)), timed from each
# input edge without a derate, then with `-rise 2.0` and with `-fall 2.0`;
# prints which delays doubled. The output must equal derate_edge.ok.
read_liberty $env(RIAGE_LIB)
read_verilog $env(RIAGE_INV_V)
link_design riage_inv
set_input_transition 0.1 [all_inputs]
set_load 0.02 [all_outputs]
proc riage_delay {edge} {
  set p [find_timing_paths -unconstrained -path_delay max \
    -${edge}_from [get_ports a] -to [get_ports y]]
  return [[[lindex $p 0] path] arrival]
}
set base_rise [riage_delay rise]
set base_fall [riage_delay fall]
foreach d {rise fall} {
  set_timing_derate -cell_delay -late -$d 2.0 [get_lib_cells */sky130_fd_sc_hd__inv_1]
  set r [expr {[riage_delay rise] / $base_rise}]
  set f [expr {[riage_delay fall] / $base_fall}]
  puts "-$d 2.0: input rise x[format %.3f $r], input fall x[format %.3f $f]"
  set_timing_derate -cell_delay -late -$d 1.0 [get_lib_cells */sky130_fd_sc_hd__inv_1]
}
