# ----------------------------------------------------------------------------
# case.toml: inv_nsdm_over_split, nsdm one grid past the split
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "nsdm grown 0.005 um up, across the implant split at y = 1.64 um"
departs = "nsdm and psdm split at y = 1.64 (Row template of the etm_ cells, section 2)"
check   = "template"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "nsdm.drawing"
window    = [0.0, -0.19, 1.44, 1.64]
count     = 1
operation = "grow"
edge      = "top"
by        = 0.005

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "extent"
layer    = "nsdm.drawing"
edge     = "top"
original = 1.640
mutant   = 1.645
