# sky130_ufsar_rh__decap_4: VPWR-VGND decoupling, NMOS gate to VPWR and PMOS gate to VGND,
# L = 1.0 (pcells/tie.tcl).
set ::ufsar::lefclass "CORE SPACER"
::ufsar::decap_draw 1.84 1.0
