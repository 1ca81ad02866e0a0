# ----------------------------------------------------------------------------
# no_buffer.tcl: resize step without a buffer cell
# ----------------------------------------------------------------------------

# ORFS calls repair_design in the resize step with no switch to skip it, and
# the resizer stops with RSZ-0022 when the library has no buffer. This hook
# replaces the helper for that step until etm_buf_2 is in lef/.
proc repair_design_helper { } {
  puts "etm: no buffer cell in the library, repair_design left out"
}
