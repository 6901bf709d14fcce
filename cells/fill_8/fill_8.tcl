# sky130_ufsar_rh__fill_8: rails and wells only.
set ::ufsar::lefclass "CORE SPACER"
::ufsar::frame_draw 3.68
