# sky130_ufsar_rh__fill_1: rails and wells only.
set ::ufsar::lefclass "CORE SPACER"
::ufsar::frame_draw 0.46
