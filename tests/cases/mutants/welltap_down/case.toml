# ----------------------------------------------------------------------------
# case.toml: welltap_down, well tap one grid down
# ----------------------------------------------------------------------------

[case]
cell    = "etm_tap_1"
summary = "well tap diffusion moved 0.005 um down, so nsdm encloses it by 0.145 um"
departs = "n/psdm.5b, implant enclosure of a tap, relaxed to 0.150 um"
check   = "relaxed_drc"
rule    = "n/psdm.5b"

# ---- edit ------------------------------------------------------------------

# the well tap is the only tap above the implant split
[[edit]]
layer     = "tap.drawing"
window    = [0.0, 1.64, 0.48, 3.33]
count     = 1
operation = "move"
dx        = 0.0
dy        = -0.005

# ---- effect ----------------------------------------------------------------

[effect]
measure  = "enclosure"
outer    = "nsdm.drawing"
inner    = "tap.drawing"
window   = [0.0, 1.64, 0.48, 3.52]
original = 0.150
mutant   = 0.145
