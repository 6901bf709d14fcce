# POST_SYNTH hook: keep every inverter and net as written (no removal, resizing,
# buffering). A dont_touch instance is skipped by later global connections, so
# connect its supply pins first (same rules as the platform's pdn.tcl).
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_dont_touch [get_cells *]
# signal nets only: a dont_touch supply net could not get its pins or taps
foreach n [get_nets *] {
  if { [[sta::sta_to_db_net $n] getSigType] == "SIGNAL" } { set_dont_touch $n }
}
