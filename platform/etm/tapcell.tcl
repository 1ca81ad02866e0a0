# ----------------------------------------------------------------------------
# tapcell.tcl: well taps of the etm platform
# ----------------------------------------------------------------------------

# tapcell puts a tap every 28.80 um in a row and shifts the next row by
# 14.40 um, so the two rows that share a well have a tap every 14.40 um.
# The farthest point, at a row end, is 14.64 um from the first tap centre,
# inside the 15 um latch-up distance. 31 sites (14.88 um) would give 15.12.
# The 28.32 um between taps holds the widest cell (etm_fa_1, 18.72 um).
# In the first and last rows tapcell halves the pitch, and the 13.92 um
# between their taps holds no etm_fa_1, so the placer keeps it out of them.
tapcell \
  -distance 14.40 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
