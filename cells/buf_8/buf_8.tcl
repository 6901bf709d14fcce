# sky130_ufsar_rh__buf_8: X = A; stage 1 two gates (lower NMOS, PMOS), stage 2 4 gate(s)
# over both NMOS bands and the PMOS band (pcells/stage.tcl).
set ::ufsar::lefclass CORE
::ufsar::buf_draw 4 2
