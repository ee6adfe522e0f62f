# riage: OpenSTA reads one Liberty written by riage ($env(RIAGE_LIB)) and
# lists its cells and arcs; the output must equal read_lib.ok (no warning).
read_liberty $env(RIAGE_LIB)
set names {}
foreach cell [get_lib_cells */*] {
  lappend names [get_name $cell]
}
puts "cells [llength $names]"
foreach c [lsort $names] {
  set cell [get_lib_cells */$c]
  set arcs {}
  foreach set [$cell timing_arc_sets] {
    set edges {}
    foreach arc [$set timing_arcs] {
      lappend edges "[$arc from_edge_name]/[$arc to_edge_name]"
    }
    lappend arcs "[get_name [$set from]]->[get_name [$set to]] [$set role] [join $edges { }]"
  }
  puts "$c: [join $arcs {, }]"
}
