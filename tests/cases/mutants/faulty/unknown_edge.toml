# ----------------------------------------------------------------------------
# unknown_edge.toml: grow of an edge that a box does not have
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
operation = "grow"
edge      = "middle"
by        = 0.005
