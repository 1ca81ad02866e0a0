# ----------------------------------------------------------------------------
# spec.toml: case with a TOML syntax error
# ----------------------------------------------------------------------------

[cell]
name  = "syntax"
class = "CORE"
sites = 3

[[pin]]
name      = "A"
direction = "input
