# sky130_ufsar_rh__fill_2: rails and wells only.
set ::ufsar::lefclass "CORE SPACER"
::ufsar::frame_draw 0.92
