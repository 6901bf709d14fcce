# Characterisation, Liberty and Verilog views (included by the Makefile).
#   $(B)/char/<cell>/<corner>/char.json   one ngspice run per logic cell and corner
#   $(B)/views/$(LIB)__<corner>.lib      Liberty per corner
#   $(B)/views/$(LIB).v                  Verilog (specify delays from the tt Liberty)
# Cell functions: char/cells.txt. Development without extracted cells:
#   make B=build/standin CHAR_STANDIN=1 char
# uses the kit inv_1 netlist renamed, all under build/standin/ (never installed).

CHAR_PY   := char/celldesc.py char/cells.txt
CHAR_TT   := $(firstword $(filter tt_%,$(CORNERS)) $(CORNERS))

ifeq ($(CHAR_STANDIN),1)
ifeq ($(B),build)
$(error CHAR_STANDIN=1 needs its own build folder: make B=build/standin CHAR_STANDIN=1 char)
endif
char_net = $(B)/char/standin/$(LIB)__$(1)_rc.spice
char_lef = $(B)/char/standin/$(LIB)__$(1).lef
char_dep = $(B)/char/standin/done
$(B)/char/standin/done: char/standin.py
	$(PY) char/standin.py $(@D)
else
char_net = $(B)/$(1)/$(LIB)__$(1)_rc.spice
char_lef = $(B)/$(1)/$(LIB)__$(1).lef
char_dep = $(B)/$(1)/layout.done
endif

# $(1)=cell $(2)=corner
define CHAR_RULE
$(B)/char/$(1)/$(2)/char.json: $(call char_dep,$(1)) char/char.py $(CHAR_PY)
	$(PY) char/char.py --cell $(1) --corner $(2) --netlist $(call char_net,$(1)) --out $$(@D)
endef
$(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(eval $(call CHAR_RULE,$(c),$(k)))))

define LIB_RULE
$(B)/views/$(LIB)__$(1).lib: $(foreach c,$(LOGIC),$(B)/char/$(c)/$(1)/char.json) \
    $(sort $(foreach c,$(CELLS),$(call char_dep,$(c)))) char/liberty.py $(CHAR_PY)
	@mkdir -p $$(@D)
	$(PY) char/liberty.py --corner $(1) --out $$@ --cells "$(CELLS)" --char-dir $(B)/char \
	  --lef $(foreach c,$(CELLS),$(c)=$(call char_lef,$(c)))
endef
$(foreach k,$(CORNERS),$(eval $(call LIB_RULE,$(k))))

$(B)/views/$(LIB).v: $(B)/views/$(LIB)__$(CHAR_TT).lib char/verilog.py char/libparse.py $(CHAR_PY)
	@mkdir -p $(@D)
	$(PY) char/verilog.py --lib $< --cells "$(CELLS)" --out $@

.PHONY: char
char: $(foreach k,$(CORNERS),$(B)/views/$(LIB)__$(k).lib) $(B)/views/$(LIB).v
