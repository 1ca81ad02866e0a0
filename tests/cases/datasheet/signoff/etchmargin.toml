# ----------------------------------------------------------------------------
# etchmargin.toml: spec rows of the datasheet tests
# ----------------------------------------------------------------------------

[[spec]]
name   = "xor2_settle"
figure = "settle.settle_ns"
cell   = "etm_xor2_1"
max    = 0.5
unit   = "ns"
about  = "settling of X"

[[spec]]
name    = "xor2_flip"
figure  = "flip.margin_mv"
cell    = "etm_xor2_1"
min     = 50
unit    = "mV"
samples = 3

[[spec]]
name   = "xor2_area"
figure = "etm_xor2_1.area_um2"
max    = 6
unit   = "um2"

[[spec]]
name   = "ha_settle"
figure = "settle.settle_ns"
cell   = "etm_ha_1"
max    = 0.5
unit   = "ns"
