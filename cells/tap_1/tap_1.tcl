# sky130_ufsar_rh__tap_1: ties both P-well bands to VGND and the N-well band to VPWR.
set ::ufsar::lefclass "CORE WELLTAP"
set w [::ufsar::frame_draw 0.92 0]
set cx [expr {$w / 2.0}]
set h [::ufsar::t cell_h]
# ptaps inside the P-well bands, ntap under the VPWR rail; li1 up/down to an mcon in each rail
set pb [::ufsar::ptap_draw {} $cx 0.34]
::ufsar::rect locali [dict get $pb cx0] 0.0 [dict get $pb cx1] 0.52
::ufsar::mcon_draw {dir v} $cx 0.085
set pt [::ufsar::ptap_draw {} $cx [expr {$h - 0.34}]]
::ufsar::rect locali [dict get $pt cx0] [expr {$h - 0.52}] [dict get $pt cx1] $h
::ufsar::mcon_draw {dir v} $cx [expr {$h - 0.085}]
::ufsar::ntap_draw {} $cx [::ufsar::t vpwr_y]
::ufsar::mcon_draw {dir v} $cx [::ufsar::t vpwr_y]
