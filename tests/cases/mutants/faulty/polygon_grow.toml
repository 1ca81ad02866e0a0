# ----------------------------------------------------------------------------
# polygon_grow.toml: grow of the VGND li1 rail, which is a polygon
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1"
summary = "faulty case"
departs = "poly.8"
check   = "relaxed_drc"
rule    = "poly.8"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "li1.drawing"
window    = [0.0, -0.1, 1.44, 1.1]
count     = 1
operation = "grow"
edge      = "bottom"
by        = 0.005
