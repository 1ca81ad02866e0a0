# ----------------------------------------------------------------------------
# spec.toml: logic-only case for the Verilog writer
# ----------------------------------------------------------------------------

[cell]
name  = "etm_mix_1"
class = "CORE"
sites = 4

# ---- pins ------------------------------------------------------------------

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "B"
direction = "input"

[[pin]]
name      = "C"
direction = "input"

[[pin]]
name      = "VGND"
direction = "inout"
use       = "ground"

[[pin]]
name      = "VPWR"
direction = "inout"
use       = "power"

# XOR ranks above AND in Liberty and below it in Verilog.
[[pin]]
name      = "X"
direction = "output"
function  = "A&B^C"

[[pin]]
name      = "M"
direction = "output"
function  = "(A&B)|(A&C)|(B&C)"

[[pin]]
name      = "N"
direction = "output"
function  = "!(A|B)&!C"

[[pin]]
name      = "HI"
direction = "output"
function  = "1"

[[pin]]
name      = "LO"
direction = "output"
function  = "0"
