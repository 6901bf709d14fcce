# ORFS platform for the sky130_ufsar_rh library (5.44 um rows, VPWR rail in the middle).
# PLATFORM_DIR is the folder scripts/block_platform.sh assembles under build/:
# it holds this file, the Tcl below, the tech LEF (kit layers/vias + our SITE),
# our cell LEF/Liberty/GDS and the kit's .lyt and RC rules, all copied at run time.
export PROCESS = 130

export TECH_LEF  = $(PLATFORM_DIR)/sky130_ufsar_rh_tech.lef
export SC_LEF    = $(PLATFORM_DIR)/sky130_ufsar_rh.lef
export LIB_FILES = $(PLATFORM_DIR)/sky130_ufsar_rh__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)

export PLACE_SITE    = sky130_ufsar_rh_site
export TAP_CELL_NAME = sky130_ufsar_rh__tap_1
export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS   ?= sky130_ufsar_rh__fill_8 sky130_ufsar_rh__fill_4 sky130_ufsar_rh__fill_2 sky130_ufsar_rh__fill_1
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS  ?= $(PLATFORM_DIR)/make_tracks.tcl
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# No flip-flop yet: blocks come as structural netlists (SYNTH_NETLIST_FILES),
# signed off exactly as written; nothing may be buffered, resized, cloned or tied.
export DONT_USE_CELLS ?=
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_VT_SWAP = 1
export RECOVER_POWER = 0
export SKIP_ANTENNA_REPAIR = 1

# Fixed detailed-router seed (determinism).
export OR_SEED ?= 42

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PLACE_DENSITY ?= 0.50

export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130_ufsar_rh.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1

# Structural blocks: the resizer's repair steps are stubbed out (see no_repair.tcl).
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_repair.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/no_repair.tcl
