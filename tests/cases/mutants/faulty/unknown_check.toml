# ----------------------------------------------------------------------------
# unknown_check.toml: check that is neither relaxed_drc nor template
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "poly.8"
check   = "drc"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "diff.drawing"
window    = [0.0, 0.0, 1.44, 1.64]
count     = 1
operation = "delete"
