# Power grid for the sky130_ufsar_rh template.
# Rows are 5.44 high: VGND met1 rail on every row edge (y = k*5.44), VPWR met1 rail
# on every row middle (y = 2.72 + k*5.44). -followpins would alternate VPWR/VGND
# on row edges, so both nets are drawn as explicit met1 stripes instead, one
# stripe set per net, offset from the core's lower edge (a row edge).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} \
  -nets {VGND} -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {2.72} \
  -nets {VPWR} -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -pitch {27.14} -offset {13.57}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.60} -pitch {27.20} -offset {13.60}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
