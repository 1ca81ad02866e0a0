# ----------------------------------------------------------------------------
# spec.toml: case with one pin name given twice
# ----------------------------------------------------------------------------

[cell]
name  = "duplicate_pin"
class = "CORE"
sites = 3

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "Y"
direction = "output"
function  = "!A"

[[pin]]
name      = "A"
direction = "input"
