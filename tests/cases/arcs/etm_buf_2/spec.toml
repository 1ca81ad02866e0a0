# ----------------------------------------------------------------------------
# spec.toml: etm_buf_2, buffer for the arc tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_buf_2"
class = "CORE"
sites = 4

# ---- pins ------------------------------------------------------------------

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
name      = "X"
direction = "output"
function  = "A"
