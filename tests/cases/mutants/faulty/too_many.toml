# ----------------------------------------------------------------------------
# too_many.toml: window that holds every licon of the cell
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "poly.8"
check   = "relaxed_drc"
rule    = "poly.8"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "licon1.drawing"
window    = [0.0, 0.0, 1.44, 3.33]
count     = 8
operation = "delete"
