# ----------------------------------------------------------------------------
# Makefile: build, check and sign off the etm_ library
# ----------------------------------------------------------------------------

SHELL        := /bin/bash
.SHELLFLAGS  := -eo pipefail -c

export PDK_ROOT  ?= /opt/pdk
export PDK       ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR    ?= /tmp

HOST_PYTHON  ?= python3.11
VENV         := .venv
PYTHON       := $(VENV)/bin/python
ETM          := $(PYTHON) -m etchmargin

CELLS        := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/spec.toml)))))
SOURCES      := $(wildcard etchmargin/*.py)
KIT          := $(PDK_ROOT)/$(PDK)/libs.tech
KIT_FILES    := $(KIT)/klayout/drc/sky130A_mr.drc $(KIT)/klayout/drc/sky130A.lydrc \
                $(KIT)/klayout/tech/sky130A.lyp $(KIT)/magic/sky130A.tech
TECH         := build/tech/rules.csv
STAMP         = printf '%s  %-9s %s\n' "$$(date -u +%H:%M:%S)"

JOBS         ?= $(or $(patsubst -j%,%,$(filter -j%,$(filter-out -j,$(MAKEFLAGS)))),$(if $(filter -j,$(MAKEFLAGS)),$(shell nproc),1))

GDS          := $(CELLS:%=build/gds/%.gds)
CDL          := $(CELLS:%=build/cdl/%.cdl)
LEF          := $(CELLS:%=build/lef/%.lef) build/lef/etm_site.lef
EXTRACTED    := $(CELLS:%=build/extracted/%.spice)
LIBERTY      := build/lib/characterised
VERILOG      := $(CELLS:%=build/verilog/%.v)
MAG          := $(CELLS:%=build/mag/%.mag)

.PHONY: all venv tech layout netlist abstract extract characterise verilog mag views test signoff check pending clean \
        check-relaxed check-contacts check-template own-checks datasheets datasheets-commit restore-decks \
        hold-deck
.DELETE_ON_ERROR:
.SECONDARY: $(GDS)

# Each stage names the stages it reads, so that make -j runs them in order.
all: tech layout netlist abstract extract characterise verilog mag

# ---- environment -----------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(STAMP) venv start
	test -x $(PYTHON) || $(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@
	@$(STAMP) venv end

# ---- stages ----------------------------------------------------------------

tech: venv
	@$(STAMP) tech start
	$(MAKE) --no-print-directory $(TECH)
	@$(STAMP) tech end

# The resolved table holds each kit value with the deck line it came from.
# A kit deck or a table row that fails stops the build here.
$(TECH): rules/relaxed_rules.csv etchmargin/rules.py etchmargin/tech.py $(KIT_FILES)
	$(PYTHON) -m etchmargin.rules --resolved $@

layout: venv tech
	@$(STAMP) layout start
	$(MAKE) --no-print-directory $(GDS)
	@$(STAMP) layout end

netlist: venv
	@$(STAMP) netlist start
	$(MAKE) --no-print-directory $(CDL)
	@$(STAMP) netlist end

abstract: venv layout
	@$(STAMP) abstract start
	$(MAKE) --no-print-directory $(LEF)
	@$(STAMP) abstract end

extract: venv layout netlist
	@$(STAMP) extract start
	$(MAKE) --no-print-directory $(EXTRACTED)
	@$(STAMP) extract end

characterise: venv extract abstract
	@$(STAMP) character start
	$(MAKE) --no-print-directory $(LIBERTY)
	@$(STAMP) character end

verilog: venv characterise
	@$(STAMP) verilog start
	$(MAKE) --no-print-directory $(VERILOG)
	@$(STAMP) verilog end

mag: venv layout
	@$(STAMP) mag start
	$(MAKE) --no-print-directory $(MAG)
	@$(STAMP) mag end

build/gds/%.gds: cells/%/spec.toml cells/%/layout.py $(SOURCES) $(TECH)
	$(ETM) layout $*

build/cdl/%.cdl: cells/%/spec.toml $(SOURCES)
	$(ETM) netlist $*

build/lef/%.lef: build/gds/%.gds cells/%/spec.toml $(SOURCES) $(TECH)
	$(ETM) abstract $*

build/lef/etm_site.lef: $(SOURCES)
	$(ETM) abstract --site

# signoff extract writes the netlist that signoff simulates again, so the
# tables are made on exactly that netlist. The configuration sets each cell's
# parasitics, so a change there extracts again.
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl signoff/etchmargin.toml
	signoff extract signoff/etchmargin.toml $*

# One run makes the Liberty of every corner of the limits file.
$(LIBERTY): $(EXTRACTED) $(LEF) $(SOURCES) $(wildcard etchmargin/templates/*) \
            $(CELLS:%=cells/%/spec.toml) signoff/etchmargin.limits.toml
	$(ETM) characterise --jobs $(JOBS)
	touch $@

build/verilog/%.v: cells/%/spec.toml $(LIBERTY) $(SOURCES)
	$(ETM) verilog $*

build/mag/%.mag: build/gds/%.gds
	$(ETM) mag $*

# The committed views are copied from build/ here only. CI never runs this,
# so a view left stale after a source change fails signoff's rebuilt check.
views: all
	$(ETM) views

# ---- checks ----------------------------------------------------------------

include flow/pin_access/pin_access.mk
include block/csd_mult/block.mk
include benches/review/review.mk

# ---- own checks -------------------------------------------------------------

# Every run reports before the target fails, so one fault does not hide
# another.
check-relaxed: venv layout
	@$(STAMP) relaxed start
	status=0; $(PYTHON) -m etchmargin.relaxed || status=1; \
	$(PYTHON) -m etchmargin.relaxed --abutted || status=1; \
	$(PYTHON) -m etchmargin.relaxed --stacked || status=1; exit $$status
	@$(STAMP) relaxed end

check-contacts: venv layout
	@$(STAMP) contacts start
	$(PYTHON) -m etchmargin.contacts
	@$(STAMP) contacts end

check-template: venv layout
	@$(STAMP) template start
	$(PYTHON) -m etchmargin.templatecheck
	@$(STAMP) template end

own-checks: check-relaxed check-contacts check-template

test: venv
	@$(STAMP) pytest start
	$(PYTHON) -m pytest -q
	@$(STAMP) pytest end

# The pending list is printed whether signoff passes or not. The routed
# block's pin access is judged first.
signoff: all block-access
	@$(STAMP) signoff start
	status=0; signoff run signoff/etchmargin.toml || status=$$?; \
	$(STAMP) signoff end; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# ---- restore proof decks -----------------------------------------------------

# The decks under benches/restore/ are committed. This target writes them
# again from the cell specs, and pytest fails while a committed deck differs
# from what the generator writes.
restore-decks: venv
	$(PYTHON) benches/restore/generate.py

# ---- hold bench deck ---------------------------------------------------------

# benches/hold/hold.sp is committed and written again here from the cell
# specs, and pytest fails while it differs from what the generator writes.
hold-deck: venv
	$(PYTHON) benches/hold/generate.py

# ---- datasheets --------------------------------------------------------------

# Pages read the committed views, build/gds/ and the spec/values.csv of the
# last signoff run, so run make signoff first. Without that file each page
# says that the figures of its sign-off rows are not available.
datasheets: venv layout
	@$(STAMP) datasheet start
	$(PYTHON) -m etchmargin.datasheet
	@$(STAMP) datasheet end

# Copies the pages into doc/datasheets/; the pictures stay in build/.
datasheets-commit: datasheets
	$(PYTHON) -m etchmargin.datasheet --commit

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# The steps run in this order whatever make's -j, which sets the workers of
# each step, so that a failed test or own check stops CI before signoff.
check:
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory pin-access
	$(MAKE) --no-print-directory own-checks
	$(MAKE) --no-print-directory block-sim
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
