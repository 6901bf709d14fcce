# sky130_ufsar_rh__inv_1: Y = !A. NMOS in the lower P-well band, PMOS in the
# lower half of the N-well band; input contact on the left between them.
set ::ufsar::lefclass CORE
set w [::ufsar::frame_draw 1.38]

set n [::ufsar::nfet_01v8_draw {w 0.65 l 0.15 nf 1} 0.33 0.45]
set p [::ufsar::pfet_01v8_hvt_draw {w 1.00 l 0.15 nf 1} 0.33 1.80]
lassign [lindex [dict get $n cols] 0] ns0 ns1
lassign [lindex [dict get $n cols] 1] nd0 nd1
lassign [lindex [dict get $p cols] 0] ps0 ps1
lassign [lindex [dict get $p cols] 1] pd0 pd1
lassign [lindex [dict get $n gates] 0] g0 g1

# one gate poly from the NMOS end cap to the PMOS end cap
::ufsar::rect poly $g0 [dict get $n py1] $g1 [dict get $p py0]

# sources to the rails: NMOS on li1 to the VGND li1 rail, PMOS through an mcon in VPWR
::ufsar::rect locali $ns0 0.0 $ns1 [dict get $n lcy1]
::ufsar::rect locali $ps0 [dict get $p lcy0] $ps1 2.805
::ufsar::mcon_draw {dir v} [expr {($ps0 + $ps1) / 2.0}] 2.72

# drains joined on li1: Y
::ufsar::rect locali $nd0 [dict get $n lcy0] $nd1 [dict get $p lcy1]

# input: poly contact left of the gate, between the two diffusions
set ay 1.45
set pc [::ufsar::polycon_draw {dir h} 0.465 $ay]
::ufsar::rect poly [dict get $pc px1] [dict get $pc py0] $g1 [dict get $pc py1]

# pins on met1, each covering a met2 track (x = 0.23, 1.15) by 0.13 on both sides
::ufsar::rect viali 0.38 [expr {$ay - 0.085}] 0.55 [expr {$ay + 0.085}]
::ufsar::pin A metal1 0.10 1.05 0.61 1.90 input signal
set yc [expr {($nd0 + $nd1) / 2.0}]
::ufsar::rect viali $nd0 [expr {$ay - 0.085}] $nd1 [expr {$ay + 0.085}]
::ufsar::pin Y metal1 [expr {$nd0 - 0.03}] 0.70 1.28 2.20 output signal
