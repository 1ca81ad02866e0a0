# ----------------------------------------------------------------------------
# spec.toml: etm_nocut_1, single-finger CMOS inverter
# ----------------------------------------------------------------------------

[cell]
name  = "etm_nocut_1"
class = "CORE"
sites = 3

# ---- pins, in subcircuit order ---------------------------------------------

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

# ---- contacts --------------------------------------------------------------

# Cuts per diffusion terminal: "max" places as many as the relaxed table
# allows, which is two or more wherever two fit.
[contacts]
diffusion = 2
mcon      = "max"

# ---- devices ---------------------------------------------------------------

# PMOS at 2.67 times the NMOS width, inside the 2.6 to 3 range that puts the
# switching threshold near VDD/2 at tt. The sizing study will revisit it.
[[device]]
name    = "MN0"
type    = "nfet_01v8"
d       = "Y"
g       = "A"
s       = "VGND"
b       = "VNB"
w       = 0.42
l       = 0.15
fingers = 1

[[device]]
name    = "MP0"
type    = "pfet_01v8"
d       = "Y"
g       = "A"
s       = "VPWR"
b       = "VPB"
w       = 1.12
l       = 0.15
fingers = 1
