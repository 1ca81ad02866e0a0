# ----------------------------------------------------------------------------
# block.mk: csd_mult through ORFS on the etm and sky130hs platforms
# ----------------------------------------------------------------------------

OPENROAD       ?= openroad
BLOCK_DIR      := block/csd_mult
BLOCK_BUILD    ?= build/block
PLATFORM_BUILD ?= build/platform
ETM_PLATFORM   := $(CURDIR)/platform/etm
# ORFS is run with -j1, because a run under the project's -j4 stopped at the
# floorplan.
ORFS_MAKE       = $(MAKE) --no-print-directory -j1 -C $(FLOW_HOME) NUM_CORES=2 \
                  DESIGN_CONFIG=$(CURDIR)/$(BLOCK_DIR)/config.mk
BLOCK_SIM      := $(BLOCK_BUILD)/sim
BLOCK_RESULTS  := $(BLOCK_BUILD)/etm/results/etm/csd_mult/base
BLOCK_LOGS     := $(BLOCK_BUILD)/etm/logs/etm/csd_mult/base
CELL_MODELS    := $(filter-out verilog/etm_tap_1.v,$(wildcard verilog/etm_*.v))
TECH_LEF_OUT   := $(PLATFORM_BUILD)/etm.tlef
MERGED_LEF_OUT := $(PLATFORM_BUILD)/etm_merged.lef

.PHONY: platform block-sim block-synth block block-access block-compare

# ---- platform ----------------------------------------------------------------

$(TECH_LEF_OUT): etchmargin/platform.py rules/relaxed_rules.csv | venv
	$(PYTHON) -m etchmargin.platform $@

$(MERGED_LEF_OUT): etchmargin/platform.py $(wildcard lef/*.lef) | venv
	$(PYTHON) -m etchmargin.platform --merge $@ $(wildcard lef/*.lef)

platform: $(TECH_LEF_OUT) $(MERGED_LEF_OUT)

# ---- simulation ----------------------------------------------------------------

$(BLOCK_SIM)/reference.hex: $(BLOCK_DIR)/reference.py | venv
	mkdir -p $(BLOCK_SIM)
	$(PYTHON) $(BLOCK_DIR)/reference.py $@

# vvp exits 0 whatever the bench prints, so the verdict line is read.
define run_bench
	iverilog -g2005 -DREFERENCE='"$(BLOCK_SIM)/reference.hex"' -o $(BLOCK_SIM)/$(1).vvp \
	    $(BLOCK_DIR)/bench/csd_mult_tb.v $(2)
	vvp -n $(BLOCK_SIM)/$(1).vvp | tee $(BLOCK_SIM)/$(1).out
	grep -q '^CSD_MULT PASS' $(BLOCK_SIM)/$(1).out
endef

block-sim: $(BLOCK_SIM)/reference.hex
	$(call run_bench,rtl,$(BLOCK_DIR)/rtl/csd_mult.v)

# ---- ORFS on the etm platform ------------------------------------------------------

block-synth: platform $(BLOCK_SIM)/reference.hex
	@$(STAMP) synth start
	rm -rf $(BLOCK_BUILD)/etm
	$(ORFS_MAKE) PLATFORM=etm PLATFORM_DIR=$(ETM_PLATFORM) \
	    ETM_BUILD=$(CURDIR)/$(PLATFORM_BUILD) WORK_HOME=$(CURDIR)/$(BLOCK_BUILD)/etm synth
	$(PYTHON) -m etchmargin.platform --cells $(BLOCK_RESULTS)/1_2_yosys.v
	$(call run_bench,mapped,$(BLOCK_RESULTS)/1_2_yosys.v $(CELL_MODELS))
	@$(STAMP) synth end

# OpenROAD must read the platform without a warning from the LEF reader,
# the floorplan or the pin placer, and the router must leave no violation.
block: block-synth layout
	@$(STAMP) block start
	$(ORFS_MAKE) PLATFORM=etm PLATFORM_DIR=$(ETM_PLATFORM) \
	    ETM_BUILD=$(CURDIR)/$(PLATFORM_BUILD) WORK_HOME=$(CURDIR)/$(BLOCK_BUILD)/etm
	! grep -H '\[WARNING \(ODB\|IFP\|PPL\)-' $(BLOCK_LOGS)/*.log
	grep 'DRT-0199' $(BLOCK_LOGS)/5_2_route.log | tail -n 1 | grep -q 'Number of violations = 0\.$$'
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_BUILD)/
	@$(STAMP) block end

# Every via that reaches a signal pin of the routed block must lie inside it.
block-access: block
	$(PYTHON) -m etchmargin.access $(BLOCK_RESULTS)/6_final.def $(TECH_LEF_OUT) lef/etm_site.lef \
	    $(filter-out lef/etm_site.lef,$(wildcard lef/etm_*.lef))

# ---- the same block on sky130hs ------------------------------------------------------

KIT_RESULTS := $(BLOCK_BUILD)/sky130hs/results/sky130hs/csd_mult/base
KIT_LIB     := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib

define measure
	MEASURE_RESULTS=$(2) MEASURE_LIBS="$(3)" $(OPENROAD) -exit -no_init -no_splash \
	    $(BLOCK_DIR)/measure.tcl > $(BLOCK_BUILD)/measure_$(1).txt 2>&1 \
	    || { tail -n 20 $(BLOCK_BUILD)/measure_$(1).txt; exit 1; }
endef

block-compare: block
	@$(STAMP) compare start
	rm -rf $(BLOCK_BUILD)/sky130hs
	$(ORFS_MAKE) PLATFORM=sky130hs WORK_HOME=$(CURDIR)/$(BLOCK_BUILD)/sky130hs
	$(call measure,etm,$(BLOCK_RESULTS),lib/etm_tt_025C_1v80.lib)
	$(call measure,sky130hs,$(KIT_RESULTS),$(KIT_LIB))
	$(PYTHON) $(BLOCK_DIR)/compare.py etm $(BLOCK_BUILD)/measure_etm.txt \
	    sky130hs $(BLOCK_BUILD)/measure_sky130hs.txt | tee $(BLOCK_BUILD)/compare.rst
	@$(STAMP) compare end
