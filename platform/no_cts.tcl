# PRE_CTS hook: the library has no flip-flop and no buffer, so there is no clock
# tree to build (clock_tree_synthesis stops with RSZ-0110 "no clock buffer").
source $::env(PLATFORM_DIR)/no_repair.tcl
rename clock_tree_synthesis ufsar_orig_clock_tree_synthesis
proc clock_tree_synthesis { args } { puts "sky130_ufsar_rh: clock_tree_synthesis skipped (no flip-flop, no buffer)" }
