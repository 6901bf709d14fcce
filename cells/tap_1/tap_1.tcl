# sky130_ufsar_rh__tap_1: ties both P-well bands to VGND and the N-well band to VPWR.
set ::ufsar::lefclass "CORE WELLTAP"
set w [::ufsar::frame_draw 0.92 0]
set cx [expr {$w / 2.0}]
set h [::ufsar::t cell_h]
# ptaps inside the P-well bands on li1 to the VGND li1 rails; ntap under VPWR through an mcon
set pb [::ufsar::ptap_draw {} $cx 0.34]
::ufsar::rect locali [dict get $pb cx0] 0.0 [dict get $pb cx1] 0.52
set pt [::ufsar::ptap_draw {} $cx [expr {$h - 0.34}]]
::ufsar::rect locali [dict get $pt cx0] [expr {$h - 0.52}] [dict get $pt cx1] $h
::ufsar::ntap_draw {} $cx [::ufsar::t vpwr_y]
::ufsar::mcon_draw {dir v} $cx [::ufsar::t vpwr_y]
