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

# ---- spare cells -------------------------------------------------------------

# One spare group of each platform's cells, tied low by its own tie cell
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/spares.tcl
ifeq ($(PLATFORM),sky130hs)
export SPARE_TIE   = sky130_fd_sc_hs__conb_1 LO
export SPARE_CELLS = sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_4 \
                     sky130_fd_sc_hs__xor2_1 sky130_fd_sc_hs__ha_1 sky130_fd_sc_hs__fa_1
else
export SPARE_TIE   = etm_conb_1 LO
export SPARE_CELLS = etm_inv_1 etm_inv_4 etm_xor2_1 etm_ha_1 etm_fa_1
endif
