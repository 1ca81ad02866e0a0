# ----------------------------------------------------------------------------
# spec.toml: etm_xor2_1, exclusive or of the datasheet tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_xor2_1"
class = "CORE"
sites = 12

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
name      = "X"
direction = "output"
function  = "A ^ B"
