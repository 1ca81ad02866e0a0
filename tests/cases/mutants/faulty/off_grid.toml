# ----------------------------------------------------------------------------
# off_grid.toml: move by half a database unit
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "poly.8"
check   = "relaxed_drc"
rule    = "poly.8"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "diff.drawing"
window    = [0.0, 0.0, 1.44, 1.64]
count     = 1
operation = "move"
dx        = 0.0
dy        = -0.0005
