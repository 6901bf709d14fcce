# Contacts between layers: mcon (li1 -> met1) and polycon (poly -> li1).
# dir h|v: the direction in which the larger enclosure is drawn.
namespace eval ::ufsar {}

proc ::ufsar::mcon_defaults {} { return [dict create dir v] }
proc ::ufsar::mcon_check {given} {
    set p [::ufsar::params [::ufsar::mcon_defaults] $given]
    if {[dict get $p dir] ni {h v}} { error "ufsar: mcon dir must be h or v, got '[dict get $p dir]'" }
    return $p
}
# li1 pad meets li.6 area by itself; met1 pad encloses by m1.4 / m1.5.
proc ::ufsar::mcon_draw {given cx cy} {
    set p [::ufsar::mcon_check $given]
    set h [expr {[::ufsar::t mcon] / 2.0}]
    set e1 [::ufsar::t m1_mcon_enc]; set e2 [::ufsar::t m1_mcon_enc2]
    if {[dict get $p dir] eq "v"} { set ex $e1; set ey $e2 } else { set ex $e2; set ey $e1 }
    ::ufsar::rect viali [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    ::ufsar::rect metal1 [expr {$cx - $h - $ex}] [expr {$cy - $h - $ey}] [expr {$cx + $h + $ex}] [expr {$cy + $h + $ey}]
    return [dict create mx0 [::ufsar::snap [expr {$cx - $h - $ex}]] mx1 [::ufsar::snap [expr {$cx + $h + $ex}]] \
        my0 [::ufsar::snap [expr {$cy - $h - $ey}]] my1 [::ufsar::snap [expr {$cy + $h + $ey}]]]
}

proc ::ufsar::polycon_defaults {} { return [dict create dir h] }
proc ::ufsar::polycon_check {given} {
    set p [::ufsar::params [::ufsar::polycon_defaults] $given]
    if {[dict get $p dir] ni {h v}} { error "ufsar: polycon dir must be h or v, got '[dict get $p dir]'" }
    return $p
}
# poly pad: licon.8 / licon.8a; li1 pad: li.5 in the same direction.
proc ::ufsar::polycon_draw {given cx cy} {
    set p [::ufsar::polycon_check $given]
    set h [expr {[::ufsar::t licon] / 2.0}]
    set e1 [::ufsar::t licon_poly_enc]; set e2 [::ufsar::t licon_poly_enc2]
    set le [::ufsar::t li_licon_enc2]
    if {[dict get $p dir] eq "h"} { set ex $e2; set ey $e1; set lx $le; set ly 0 } \
    else                          { set ex $e1; set ey $e2; set lx 0; set ly $le }
    ::ufsar::rect poly [expr {$cx - $h - $ex}] [expr {$cy - $h - $ey}] [expr {$cx + $h + $ex}] [expr {$cy + $h + $ey}]
    ::ufsar::rect pc [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    ::ufsar::rect locali [expr {$cx - $h - $lx}] [expr {$cy - $h - $ly}] [expr {$cx + $h + $lx}] [expr {$cy + $h + $ly}]
    return [dict create px0 [::ufsar::snap [expr {$cx - $h - $ex}]] px1 [::ufsar::snap [expr {$cx + $h + $ex}]] \
        py0 [::ufsar::snap [expr {$cy - $h - $ey}]] py1 [::ufsar::snap [expr {$cy + $h + $ey}]]]
}
