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
SOURCES      := $(wildcard etchmargin/*.py) rules/relaxed_rules.csv
STAMP         = printf '%s  %-9s %s\n' "$$(date -u +%H:%M:%S)"

GDS          := $(CELLS:%=build/gds/%.gds)
CDL          := $(CELLS:%=build/cdl/%.cdl)
LEF          := $(CELLS:%=build/lef/%.lef) build/lef/etm_site.lef
VERILOG      := $(CELLS:%=build/verilog/%.v)
MAG          := $(CELLS:%=build/mag/%.mag)

.PHONY: all venv tech layout netlist abstract verilog mag views test signoff check pending clean
.DELETE_ON_ERROR:

all: tech layout netlist abstract verilog mag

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
	$(PYTHON) -m etchmargin.rules > /dev/null
	@$(STAMP) tech end

layout: venv
	@$(STAMP) layout start
	$(MAKE) --no-print-directory $(GDS)
	@$(STAMP) layout end

netlist: venv
	@$(STAMP) netlist start
	$(MAKE) --no-print-directory $(CDL)
	@$(STAMP) netlist end

abstract: venv
	@$(STAMP) abstract start
	$(MAKE) --no-print-directory $(LEF)
	@$(STAMP) abstract end

verilog: venv
	@$(STAMP) verilog start
	$(MAKE) --no-print-directory $(VERILOG)
	@$(STAMP) verilog end

mag: venv
	@$(STAMP) mag start
	$(MAKE) --no-print-directory $(MAG)
	@$(STAMP) mag end

build/gds/%.gds: cells/%/spec.toml cells/%/layout.py $(SOURCES)
	$(ETM) layout $*

build/cdl/%.cdl: cells/%/spec.toml $(SOURCES)
	$(ETM) netlist $*

build/lef/%.lef: build/gds/%.gds cells/%/spec.toml $(SOURCES)
	$(ETM) abstract $*

build/lef/etm_site.lef: $(SOURCES)
	$(ETM) abstract --site

build/verilog/%.v: cells/%/spec.toml $(SOURCES)
	$(ETM) verilog $*

build/mag/%.mag: build/gds/%.gds
	$(ETM) mag $*

# The committed views are copied from build/ here only. CI never runs this,
# so a view left stale after a source change fails signoff's rebuilt check.
views: all
	$(ETM) views

# ---- checks ----------------------------------------------------------------

test: venv
	@$(STAMP) pytest start
	$(PYTHON) -m pytest -q
	@$(STAMP) pytest end

# The pending list is printed whether signoff passes or not.
signoff: all
	@$(STAMP) signoff start
	status=0; signoff run signoff/etchmargin.toml || status=$$?; \
	$(STAMP) signoff end; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
