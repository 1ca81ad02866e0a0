# ----------------------------------------------------------------------------
# spec.toml: etm_fa_1, full adder for the arc tests
# ----------------------------------------------------------------------------

[cell]
name  = "etm_fa_1"
class = "CORE"
sites = 16

# ---- pins ------------------------------------------------------------------

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "B"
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

# SUM is listed ahead of COUT to check that arcs follow pin order and not
# the alphabet.
[[pin]]
name      = "SUM"
direction = "output"
function  = "A ^ B ^ CIN"

[[pin]]
name      = "COUT"
direction = "output"
function  = "(A & B) | (A & CIN) | (B & CIN)"
