# ----------------------------------------------------------------------------
# no_match.toml: window that holds no diffusion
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
window    = [1.3, 3.1, 1.44, 3.33]
count     = 1
operation = "move"
dx        = 0.0
dy        = -0.005
