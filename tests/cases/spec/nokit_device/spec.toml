# ----------------------------------------------------------------------------
# spec.toml: case with a device type the kit does not have
# ----------------------------------------------------------------------------

[cell]
name  = "nokit_device"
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
name      = "Y"
direction = "output"
function  = "!A"

[[device]]
name    = "MN0"
type    = "nfet_nokit"
d       = "Y"
g       = "A"
s       = "VGND"
b       = "VGND"
w       = 0.42
l       = 0.15
fingers = 1
