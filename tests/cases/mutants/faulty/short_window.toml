# ----------------------------------------------------------------------------
# short_window.toml: window of three numbers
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
window    = [0.0, 0.0, 1.44]
count     = 1
operation = "delete"
