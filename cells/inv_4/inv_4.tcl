# sky130_ufsar_rh__inv_4: Y = !A, 2 gate(s) over both NMOS bands and the PMOS band
# (pcells/stage.tcl); drive 4 × inv_1 in NMOS width.
set ::ufsar::lefclass CORE
::ufsar::inv_draw 2
