# ----------------------------------------------------------------------------
# unknown_layer.toml: layer name missing from the kit's layer map
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "poly.8"
check   = "relaxed_drc"
rule    = "poly.8"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "diff.nokit"
window    = [0.0, 0.0, 1.44, 1.64]
count     = 1
operation = "delete"
