# sky130_ufsar_rh__inv_8: Y = !A, 4 gate(s) over both NMOS bands and the PMOS band
# (pcells/stage.tcl); drive 8 × inv_1 in NMOS width.
set ::ufsar::lefclass CORE
::ufsar::inv_draw 4
