# ----------------------------------------------------------------------------
# spec.toml: etm_cmpr42_1, 4:2 compressor for the arc tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_cmpr42_1"
class = "CORE"
sites = 30

# ---- pins ------------------------------------------------------------------

[[pin]]
name      = "X1"
direction = "input"

[[pin]]
name      = "X2"
direction = "input"

[[pin]]
name      = "X3"
direction = "input"

[[pin]]
name      = "X4"
direction = "input"

[[pin]]
name      = "CIN"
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

# COUT reads X1 to X3 only, and CIN follows X4 in pin order.
[[pin]]
name      = "COUT"
direction = "output"
function  = "(X1 & X2) | (X1 & X3) | (X2 & X3)"

[[pin]]
name      = "SUM"
direction = "output"
function  = "X1 ^ X2 ^ X3 ^ X4 ^ CIN"

[[pin]]
name      = "CARRY"
direction = "output"
function  = "((X1 ^ X2 ^ X3) & X4) | ((X1 ^ X2 ^ X3) & CIN) | (X4 & CIN)"
