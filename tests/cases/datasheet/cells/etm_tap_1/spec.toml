# ----------------------------------------------------------------------------
# spec.toml: etm_tap_1, tap of the datasheet tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_tap_1"
class = "CORE WELLTAP"
sites = 1

[[pin]]
name      = "VGND"
direction = "inout"
use       = "ground"

[[pin]]
name      = "VPWR"
direction = "inout"
use       = "power"
