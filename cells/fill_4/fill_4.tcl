# sky130_ufsar_rh__fill_4: rails and wells only.
set ::ufsar::lefclass "CORE SPACER"
::ufsar::frame_draw 1.84
