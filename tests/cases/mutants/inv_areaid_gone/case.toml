# ----------------------------------------------------------------------------
# case.toml: inv_areaid_gone, etm_inv_1 without areaid.standardc
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "areaid.standardc deleted"
departs = "areaid.standardc covers the cell box (Row template of the etm_ cells, section 2)"
check   = "template"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "areaid.standardc"
window    = [0.0, 0.0, 1.44, 3.33]
count     = 1
operation = "delete"

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "count"
layer    = "areaid.standardc"
original = 1
mutant   = 0
