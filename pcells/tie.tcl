# Tie cells (tiehi_1, tielo_1): the output is a transistor's drain, never a rail.
# One NMOS (lower band) and one PMOS (N-well, below the VPWR rail) cross-coupled:
#   NMOS S=VGND, D=nd, G=pd;  PMOS S=VPWR, D=pd, G=nd.
# tiehi: HI = pd (PMOS on, held by the NMOS keeping nd low); tielo: LO = nd.
# nd climbs the left column to a poly contact on the PMOS gate above the PMOS;
# pd comes down to a poly contact on the NMOS gate in the lower gap.
namespace eval ::ufsar {}

proc ::ufsar::tie_check {given} {
    set p [::ufsar::params [dict create out HI] $given]
    if {[dict get $p out] ni {HI LO}} { error "ufsar: tie out must be HI or LO, got '[dict get $p out]'" }
    return $p
}

proc ::ufsar::tie_draw {given} {
    set p [::ufsar::tie_check $given]
    set w [::ufsar::frame_draw 1.84]
    set n  [::ufsar::nfet_01v8_draw {w 0.65 l 0.15 nf 1} 0.135 0.53]
    set pm [::ufsar::pfet_01v8_hvt_draw {w 1.00 l 0.15 nf 1} 0.985 1.80]
    lassign [lindex [dict get $n cols] 0] nd0 nd1
    lassign [lindex [dict get $n cols] 1] ns0 ns1
    lassign [lindex [dict get $pm cols] 0] pd0 pd1
    lassign [lindex [dict get $pm cols] 1] ps0 ps1
    lassign [lindex [dict get $n gates] 0] ng0 ng1
    lassign [lindex [dict get $pm gates] 0] pg0 pg1
    # rails
    ::ufsar::rect locali $ns0 0.0 $ns1 [dict get $n lcy1]
    ::ufsar::rect locali $ps0 [dict get $pm lcy0] $ps1 2.805
    ::ufsar::mcon_draw {dir v} [expr {($ps0 + $ps1) / 2.0}] [::ufsar::t vpwr_y]
    # nd: left column up to the PMOS gate's poly contact above the PMOS
    set yp 3.12
    set xp [expr {($pg0 + $pg1) / 2.0}]
    ::ufsar::rect poly $pg0 [dict get $pm py1] $pg1 [expr {$yp - 0.085}]
    ::ufsar::polycon_draw {dir h} $xp $yp
    ::ufsar::rect locali $nd0 [dict get $n lcy0] $nd1 [expr {$yp + 0.085}]
    ::ufsar::rect locali $nd0 [expr {$yp - 0.085}] $xp [expr {$yp + 0.085}]
    # pd: PMOS drain column down into the lower gap, to the NMOS gate's poly contact
    set yn 1.48
    set xn 0.70
    ::ufsar::rect poly $ng0 [dict get $n py1] $ng1 [expr {$yn + 0.085}]
    ::ufsar::polycon_draw {dir h} $xn $yn
    ::ufsar::rect locali $pd0 [expr {$yn - 0.085}] $pd1 [dict get $pm lcy0]
    ::ufsar::rect locali $xn [expr {$yn - 0.085}] $pd1 [expr {$yn + 0.085}]
    # the output pin on met1
    if {[dict get $p out] eq "HI"} { set x [expr {($pd0 + $pd1) / 2.0}] } else { set x [expr {($nd0 + $nd1) / 2.0}] }
    set ym 1.95
    ::ufsar::rect viali [expr {$x - 0.085}] [expr {$ym - 0.085}] [expr {$x + 0.085}] [expr {$ym + 0.085}]
    ::ufsar::track_pin [dict get $p out] [expr {$x - 0.115}] 1.00 [expr {$x + 0.115}] 2.20 output 0.07 [expr {$w - 0.07}]
    return $w
}

# decap: NMOS (lower band) gate to VPWR, PMOS gate to VGND, long gates; no signal pins.
proc ::ufsar::decap_draw {w l} {
    set w [::ufsar::frame_draw $w]
    set nf [::ufsar::nfet_01v8_draw [list w 0.65 l $l nf 1] 0.135 0.53]
    set pf [::ufsar::pfet_01v8_hvt_draw [list w 0.80 l $l nf 1] 0.135 2.00]
    foreach c [dict get $nf cols] {
        lassign $c cx0 cx1
        ::ufsar::rect locali $cx0 0.0 $cx1 [dict get $nf lcy1]
    }
    foreach c [dict get $pf cols] {
        lassign $c cx0 cx1
        ::ufsar::rect locali $cx0 [dict get $pf lcy0] $cx1 2.805
        ::ufsar::mcon_draw {dir v} [expr {($cx0 + $cx1) / 2.0}] [::ufsar::t vpwr_y]
    }
    lassign [lindex [dict get $nf gates] 0] g0 g1
    set xg [expr {($g0 + $g1) / 2.0}]
    # NMOS gate: poly contact in the lower gap, li to the PMOS's left (VPWR) column
    set yn 1.48
    ::ufsar::rect poly $g0 [dict get $nf py1] $g1 [expr {$yn + 0.085}]
    ::ufsar::polycon_draw {dir h} $xg $yn
    lassign [lindex [dict get $pf cols] 0] c0 c1
    ::ufsar::rect locali $c0 [expr {$yn - 0.085}] $xg [expr {$yn + 0.085}]
    ::ufsar::rect locali $c0 [expr {$yn - 0.085}] $c1 [dict get $pf lcy0]
    # PMOS gate: poly contact above the PMOS, li up to the upper VGND li rail
    set yp 3.12
    ::ufsar::rect poly $g0 [dict get $pf py1] $g1 [expr {$yp - 0.085}]
    ::ufsar::polycon_draw {dir h} $xg $yp
    ::ufsar::rect locali [expr {$xg - 0.085}] [expr {$yp - 0.085}] [expr {$xg + 0.085}] [::ufsar::t cell_h]
    return $w
}
