# PRE_FLOORPLAN_TCL, PRE_RESIZE_TCL and PRE_CTS_TCL. The resizer never takes an always-on cell as a buffer
# and the library holds no other yet, so its repairs and clock_tree_synthesis stop with RSZ-0022, while
# remove_buffers would delete the always-on buffers a design asks for. ORFS has no switch to leave these
# out, so each is replaced by a note; clock nets are routed as they are.
proc repair_timing_helper { args } {
  puts "ignis: repair_timing left out, the library has no buffer for the resizer"
}

proc repair_design_helper { } {
  puts "ignis: repair_design left out, the library has no buffer for the resizer"
}

proc clock_tree_synthesis { args } {
  puts "ignis: clock_tree_synthesis left out, the library has no buffer for the resizer"
}
