# sky130_ufsar_rh: `make` builds every view of every cell; `make check` runs every test.
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK
LIB      := sky130_ufsar_rh
CELLS    := inv_1 tap_1 fill_1 fill_2
LOGIC    := inv_1
CORNERS  := tt_025C_1v80 ss_n40C_1v60
B        := build
KIT      := $(PDK_ROOT)/$(PDK)
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/sky130A.magicrc
PY       ?= $(or $(PYTHON_EXE),python3)
NPROC    := $(shell nproc)
MAKEFLAGS += -j$(NPROC)

.PHONY: all views install check kit clean
all: install

kit:
	@test "$(PDK)" = sky130A -a -f $(KIT)/libs.tech/magic/sky130A.magicrc || { echo "nokit: $(KIT)"; exit 1; }

# ---- per cell: layout (Magic Tcl) -> .mag .gds, extraction (C for LVS, R+C for sim), LEF
$(B)/%/layout.done: cells/%/%.tcl $(wildcard pcells/*.tcl) tech/template.tcl scripts/build_cell.tcl | kit
	@mkdir -p $(B)/$*
	cd $(B)/$* && CELL=$* SRC=$(CURDIR)/cells/$*/$*.tcl REPO=$(CURDIR) $(MAGIC) $(CURDIR)/scripts/build_cell.tcl > build_cell.log 2>&1 \
	  || { tail -20 build_cell.log; exit 1; }
	@touch $@

# ---- per cell: schematic netlist from xschem (source of truth for LVS)
$(B)/%/schematic.spice: cells/%/%.sch scripts/xschem_netlist.sh | kit
	@mkdir -p $(B)/$*
	bash scripts/xschem_netlist.sh cells/$*/$*.sch $@

$(B)/views/$(LIB).lef: $(foreach c,$(CELLS),$(B)/$(c)/layout.done)
	@mkdir -p $(B)/views
	$(PY) scripts/merge_lef.py $@ $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).lef)

$(B)/views/$(LIB).tlef: tech/site.tlef
	@mkdir -p $(B)/views; cp $< $@

-include char/char.mk

VIEWS := $(B)/views/$(LIB).lef $(B)/views/$(LIB).tlef \
         $(foreach k,$(CORNERS),$(B)/views/$(LIB)__$(k).lib) $(B)/views/$(LIB).v
views: $(VIEWS) $(foreach c,$(CELLS),$(B)/$(c)/schematic.spice)

install: views
	cp $(B)/views/$(LIB).lef $(B)/views/$(LIB).tlef lef/
	cp $(foreach k,$(CORNERS),$(B)/views/$(LIB)__$(k).lib) lib/
	cp $(B)/views/$(LIB).v verilog/

check: views
	bash tests/run.sh

clean:
	rm -rf $(B)
