# ----------------------------------------------------------------------------
# vanish.toml: grow of the left areaid edge past the right one
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "areaid.standardc"
check   = "template"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "areaid.standardc"
window    = [0.0, 0.0, 1.44, 3.33]
count     = 1
operation = "grow"
edge      = "left"
by        = -1.44
