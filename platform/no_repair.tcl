# PRE_RESIZE / PRE_CTS hook: the library has no buffer, so the resizer's
# repair_design / repair_timing cannot run (RSZ-0022 "no buffers found").
# Blocks are structural and dont_touch: turn the repair helpers into no-ops.
proc repair_design_helper { } { puts "sky130_ufsar_rh: repair_design skipped (no buffer cell)" }
proc repair_timing_helper { args } { puts "sky130_ufsar_rh: repair_timing skipped (no buffer cell)" }
