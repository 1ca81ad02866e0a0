# ----------------------------------------------------------------------------
# case.toml: tap_nsdm_below_rail, nsdm strip one grid below
# ----------------------------------------------------------------------------

[case]
cell    = "etm_tap_1"
summary = "nsdm strip along the VGND rail grown 0.005 um further down, to y = -0.195 um"
departs = "implants reach from y = -0.19 to 3.52 (Row template of the etm_ cells, section 2)"
check   = "template"

# ---- edit ------------------------------------------------------------------

# only the rail strip lies in the band around the VGND rail
[[edit]]
layer     = "nsdm.drawing"
window    = [0.0, -0.25, 0.48, 0.25]
count     = 1
operation = "grow"
edge      = "bottom"
by        = 0.005

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "extent"
layer    = "nsdm.drawing"
edge     = "bottom"
original = -0.190
mutant   = -0.195
