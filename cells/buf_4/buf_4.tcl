# sky130_ufsar_rh__buf_4: X = A; stage 1 one gate (lower NMOS, PMOS), stage 2 2 gate(s)
# over both NMOS bands and the PMOS band (pcells/stage.tcl).
set ::ufsar::lefclass CORE
::ufsar::buf_draw 2
