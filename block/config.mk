# ORFS design config of the sky130_ufsar_rh test block.
# Run by scripts/block_flow.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<repo>/block/config.mk
#   PLATFORM_DIR=<build/...>/platform WORK_HOME=<run folder>
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export DESIGN_NAME = ufsar_block
export PLATFORM    = sky130_ufsar_rh
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/block.v
export SDC_FILE      = $(BLOCK_DIR)/block.sdc
export POST_SYNTH_TCL = $(BLOCK_DIR)/dont_touch.tcl
# Die 49.68 x 48.96; core from (4.60, 5.44): x on the 0.46 site/met2 grid,
# y on the 5.44 row grid, so row edges (VGND) sit at y = k*5.44 and
# row middles (VPWR) at 2.72 + k*5.44. 7 rows of 88 sites.
export DIE_AREA  = 0 0 49.68 48.96
export CORE_AREA = 4.60 5.44 45.08 43.52
export PLACE_DENSITY = 0.40
