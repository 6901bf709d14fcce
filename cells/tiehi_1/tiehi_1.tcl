# sky130_ufsar_rh__tiehi_1: HI = 1 through a PMOS held on by a cross-coupled NMOS (pcells/tie.tcl).
set ::ufsar::lefclass CORE
::ufsar::tie_draw {out HI}
