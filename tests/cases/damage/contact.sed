# cell: inv_1
# the only contact of node A removed: the poly contact under the A pad (li stays, DRC-clean)
s/^set pc \[::ufsar::polycon_draw {dir h} 0.465 \$ay\]/set pc [::ufsar::polycon_draw {dir h} 0.465 $ay]; ::ufsar::erase pc 0.38 [expr {$ay - 0.085}] 0.55 [expr {$ay + 0.085}]; ::ufsar::rect poly 0.38 [expr {$ay - 0.085}] 0.55 [expr {$ay + 0.085}]; ::ufsar::rect locali 0.385 [expr {$ay - 0.085}] 0.545 [expr {$ay + 0.085}]/
