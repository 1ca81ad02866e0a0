# ----------------------------------------------------------------------------
# case.toml: pmos_diff_right, PMOS diffusion one grid right
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "PMOS diffusion moved 0.005 um right, so it encloses the left licon by 0.055 um"
departs = "licon.5, diffusion enclosure of licon, relaxed to 0.060 um"
check   = "relaxed_drc"
rule    = "licon.5"

# ---- edit ------------------------------------------------------------------

# the PMOS diffusion is the only one above the implant split
[[edit]]
layer     = "diff.drawing"
window    = [0.0, 1.64, 1.44, 3.33]
count     = 1
operation = "move"
dx        = 0.005
dy        = 0.0

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "enclosure"
outer    = "diff.drawing"
inner    = "licon1.drawing"
window   = [0.0, 1.64, 1.44, 3.33]
original = 0.060
mutant   = 0.055
