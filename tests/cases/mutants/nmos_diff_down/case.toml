# ----------------------------------------------------------------------------
# case.toml: nmos_diff_down, NMOS diffusion one grid down
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "NMOS diffusion moved 0.005 um down, so the poly end cap below it is 0.145 um"
departs = "poly.8, poly extension past diffusion, relaxed to 0.150 um"
check   = "relaxed_drc"
rule    = "poly.8"

# ---- edit ------------------------------------------------------------------

# the NMOS diffusion is the only one below the implant split
[[edit]]
layer     = "diff.drawing"
window    = [0.0, 0.0, 1.44, 1.64]
count     = 1
operation = "move"
dx        = 0.0
dy        = -0.005

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "end_cap"
layer    = "poly.drawing"
over     = "diff.drawing"
window   = [0.0, 0.0, 1.44, 1.64]
edge     = "bottom"
original = 0.150
mutant   = 0.145
