# ----------------------------------------------------------------------------
# constraint.sdc: timing constraints of csd_mult
# ----------------------------------------------------------------------------

current_design csd_mult

# ---- virtual clock -----------------------------------------------------------

# The block has no register; both ports are timed against a clock that
# exists only outside it.
set period   5.0
set io_share 0.2

create_clock -name virtual_clock -period $period

# ---- ports -------------------------------------------------------------------

set_input_delay  [expr {$period * $io_share}] -clock virtual_clock [all_inputs]
set_output_delay [expr {$period * $io_share}] -clock virtual_clock [all_outputs]
set_load 0.005 [all_outputs]
