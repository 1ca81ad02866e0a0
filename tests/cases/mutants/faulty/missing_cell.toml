# ----------------------------------------------------------------------------
# missing_cell.toml: cell that is not in the GDS
# ----------------------------------------------------------------------------

[case]
cell    = "etm_gone_1"
summary = "faulty case"
departs = "areaid.standardc"
check   = "template"

# ---- edit ------------------------------------------------------------------

[[edit]]
layer     = "areaid.standardc"
window    = [0.0, 0.0, 1.44, 3.33]
count     = 1
operation = "delete"
