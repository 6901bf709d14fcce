# sky130_ufsar_rh__tielo_1: LO = 0 through an NMOS held on by a cross-coupled PMOS (pcells/tie.tcl).
set ::ufsar::lefclass CORE
::ufsar::tie_draw {out LO}
