# ----------------------------------------------------------------------------
# case.toml: tap_areaid_long, areaid one grid below the box
# ----------------------------------------------------------------------------

[case]
cell    = "etm_tap_1"
summary = "areaid.standardc grown 0.005 um below the cell box, to y = -0.005 um"
departs = "areaid.standardc covers the cell box (Row template of the etm_ cells, section 2)"
check   = "template"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "areaid.standardc"
window    = [0.0, 0.0, 0.48, 3.33]
count     = 1
operation = "grow"
edge      = "bottom"
by        = 0.005

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "extent"
layer    = "areaid.standardc"
edge     = "bottom"
original = 0.0
mutant   = -0.005
