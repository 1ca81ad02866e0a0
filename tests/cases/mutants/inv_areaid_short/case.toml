# ----------------------------------------------------------------------------
# case.toml: inv_areaid_short, areaid one grid in from the left
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "areaid.standardc shrunk 0.005 um at the left edge, so it starts at x = 0.005 um"
departs = "areaid.standardc covers the cell box (Row template of the etm_ cells, section 2)"
check   = "template"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "areaid.standardc"
window    = [0.0, 0.0, 1.44, 3.33]
count     = 1
operation = "grow"
edge      = "left"
by        = -0.005

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "extent"
layer    = "areaid.standardc"
edge     = "left"
original = 0.0
mutant   = 0.005
