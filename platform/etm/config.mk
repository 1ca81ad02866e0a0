# ----------------------------------------------------------------------------
# config.mk: ORFS platform of the etm_ library
# ----------------------------------------------------------------------------

export PROCESS = 130

ETM_ROOT      := $(abspath $(PLATFORM_DIR)/../..)
ETM_BUILD     ?= $(ETM_ROOT)/build/platform
KIT_PLATFORM  := $(FLOW_HOME)/platforms/sky130hs

# ---- technology and cells ----------------------------------------------------

# Both LEFs are written by the platform rules of block.mk: the kit's
# technology LEF with well layers and relaxed spacing, and one LEF of the
# site and every cell of lef/.
export TECH_LEF  = $(ETM_BUILD)/etm.tlef
export SC_LEF    = $(ETM_BUILD)/etm_merged.lef
export LIB_FILES = $(ETM_ROOT)/lib/etm_tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(ETM_ROOT)/build/gds/etm_*.gds) $(ADDITIONAL_GDS)

# ---- row cells -----------------------------------------------------------------

export FILL_CELLS             = etm_fill_1
export MIN_BUF_CELL_AND_PORTS = etm_buf_2 A X
export ABC_DRIVER_CELL        = etm_buf_2
export TIEHI_CELL_AND_PORT    = etm_conb_1 HI
export TIELO_CELL_AND_PORT    = etm_conb_1 LO
export DONT_USE_CELLS        += etm_tap_1

# ---- synthesis ---------------------------------------------------------------

# The adder maps join synth's own techmap, so that no $alu or $fa is ever
# broken into AND and OR gates, which the library cannot build.
export SYNTH_OPERATIONS_ARGS = -extra-map $(PLATFORM_DIR)/cells_adders_etm.v
export ADDER_MAP_FILE       ?= $(PLATFORM_DIR)/cells_adders_etm.v

# ORFS runs the latch map as the last techmap before ABC. The library has no
# latch, so that step carries the map of the remaining inverters and XORs,
# and ABC is left with nothing to map unless another gate survived.
export LATCH_MAP_FILE        = $(PLATFORM_DIR)/cells_gates_etm.v
export ABC_LOAD_IN_FF        = 5

# Synth's own ABC pass is left out. It has no cell of this library to aim
# at, and it reorders the XOR pair of an adder's top bit so that the late
# carry passes both gates.
export SYNTH_ARGS += -noabc

# ---- floorplan ---------------------------------------------------------------

export PLACE_SITE      = etm_core
export IO_PLACER_H    ?= met3
export IO_PLACER_V    ?= met2
export PDN_TCL        ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME   = etm_tap_1
export TAPCELL_TCL    ?= $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS     = $(PLATFORM_DIR)/make_tracks.tcl

# ---- placement and routing ---------------------------------------------------

export PLACE_DENSITY        ?= 0.50
export MIN_ROUTING_LAYER     = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER     = met5
export FASTROUTE_TCL        ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES             = $(KIT_PLATFORM)/rcx_patterns.rules

# ---- streaming ---------------------------------------------------------------

# Without the kit's LEF/DEF layer map, KLayout numbers the routing and via
# layers of the DEF itself (5/0, 7/0, ...), and the GDS loses every wire.
export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sky130hs.lyt
export GDS_LAYER_MAP     = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/klayout/tech/sky130A.map
export FILL_CONFIG       = $(KIT_PLATFORM)/fill.json

# ---- reports -----------------------------------------------------------------

# IR drop of the power grid at tt, as sky130hs names its nets
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1

export REMOVE_CELLS_FOR_LEC = etm_tap_1
