# ----------------------------------------------------------------------------
# config.mk: ORFS design configuration of csd_mult
# ----------------------------------------------------------------------------

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = csd_mult
export DESIGN_NICKNAME = csd_mult
export PLATFORM       ?= etm

export VERILOG_FILES = $(BLOCK_HOME)/rtl/csd_mult.v
export SDC_FILE      = $(BLOCK_HOME)/constraint.sdc

# 151 sites by 21 rows, about 42% filled by the etm cells. Both platforms
# have a 0.48 by 3.33 site, so neither snaps the core.
export DIE_AREA        = 0 0 77.28 76.59
export CORE_AREA       = 2.40 3.33 74.88 73.26
export PLACE_DENSITY   = 0.60
export TNS_END_PERCENT = 100
