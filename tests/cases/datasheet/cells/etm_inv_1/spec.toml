# ----------------------------------------------------------------------------
# spec.toml: etm_inv_1, inverter of the datasheet tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_inv_1"
class = "CORE"
sites = 3

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "VGND"
direction = "inout"
use       = "ground"

[[pin]]
name      = "VNB"
direction = "inout"
use       = "ground"

[[pin]]
name      = "VPB"
direction = "inout"
use       = "power"

[[pin]]
name      = "VPWR"
direction = "inout"
use       = "power"

[[pin]]
name      = "Y"
direction = "output"
function  = "!A"
