# sky130_ufsar_rh__inv_2: Y = !A, 1 gate(s) over both NMOS bands and the PMOS band
# (pcells/stage.tcl); drive 2 × inv_1 in NMOS width.
set ::ufsar::lefclass CORE
::ufsar::inv_draw 1
