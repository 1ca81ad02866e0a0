# ----------------------------------------------------------------------------
# absent_layer.toml: kit layer that the cell does not draw
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "poly.8"
check   = "relaxed_drc"
rule    = "poly.8"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "met2.drawing"
window    = [0.0, 0.0, 1.44, 3.33]
count     = 1
operation = "delete"
