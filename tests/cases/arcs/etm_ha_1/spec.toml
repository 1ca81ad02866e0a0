# ----------------------------------------------------------------------------
# spec.toml: etm_ha_1, half adder for the arc tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_ha_1"
class = "CORE"
sites = 8

# ---- pins ------------------------------------------------------------------

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "B"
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
name      = "COUT"
direction = "output"
function  = "A & B"

[[pin]]
name      = "SUM"
direction = "output"
function  = "A ^ B"
