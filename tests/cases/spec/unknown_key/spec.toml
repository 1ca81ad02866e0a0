# ----------------------------------------------------------------------------
# spec.toml: case with a key the schema does not have
# ----------------------------------------------------------------------------

[cell]
name  = "unknown_key"
class = "CORE"
sites = 3

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "Y"
direction = "output"
function  = "!A"
drive     = 2
