# ----------------------------------------------------------------------------
# syntax.toml: unterminated string
# ----------------------------------------------------------------------------

[case]
cell    = "etm_inv_1
summary = "faulty case"
