# ----------------------------------------------------------------------------
# setRC.tcl: wire and via parasitics of the etm platform
# ----------------------------------------------------------------------------

# The metal stack is the kit's, so the sky130hs correlation applies as is.
source $::env(FLOW_HOME)/platforms/sky130hs/setRC.tcl
