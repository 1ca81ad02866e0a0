# ----------------------------------------------------------------------------
# spec.toml: case with an output that has no function
# ----------------------------------------------------------------------------

[cell]
name  = "missing_function"
class = "CORE"
sites = 3

[[pin]]
name      = "A"
direction = "input"

[[pin]]
name      = "Y"
direction = "output"
