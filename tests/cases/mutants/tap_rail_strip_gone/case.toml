# ----------------------------------------------------------------------------
# case.toml: tap_rail_strip_gone, no psdm strip along VPWR
# ----------------------------------------------------------------------------

[case]
cell    = "etm_tap_1"
summary = "psdm strip along the VPWR rail, from (0, 3.14) to (0.48, 3.52), deleted"
departs = "logic implant kept in a strip along each rail of a tap cell (Row template of the etm_ cells, section 4.2)"
check   = "template"

# ---- edit ------------------------------------------------------------------

# only the rail strip lies in the band around the VPWR rail
[[edit]]
layer     = "psdm.drawing"
window    = [0.0, 3.0, 0.48, 3.6]
count     = 1
operation = "delete"

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "area"
layer    = "psdm.drawing"
window   = [0.0, 3.14, 0.48, 3.52]
original = 0.1824
mutant   = 0.0
