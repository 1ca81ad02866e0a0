# ----------------------------------------------------------------------------
# spec.toml: etm_conb_1, constant outputs for the arc tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_conb_1"
class = "CORE"
sites = 3

# ---- pins ------------------------------------------------------------------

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
name      = "HI"
direction = "output"
function  = "1"

[[pin]]
name      = "LO"
direction = "output"
function  = "0"
