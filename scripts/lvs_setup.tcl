# netgen setup: the kit's sky130A setup, then capacitors ignored (the layout netlist is
# C-annotated; R+C extractions are for simulation only and never compared).
source $::env(PDK_ROOT)/$::env(PDK)/libs.tech/netgen/sky130A_setup.tcl
ignore class c
