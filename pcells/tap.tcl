# Well taps: ptap (psd in P-well, to VGND) and ntap (nsd in N-well, to VPWR).
# One family (tap_*), per-device defaults/check/draw. Centred on (cx, cy).
namespace eval ::ufsar {}
set ::ufsar::tap_layers [dict create ptap {diff psd cont psc} ntap {diff nsd cont nsc}]

proc ::ufsar::tap_defaults {} {
    # nx: licons in a row along x; h: tap diffusion height
    return [dict create nx 1 h 0.41]
}
proc ::ufsar::ptap_defaults {} { ::ufsar::tap_defaults }
proc ::ufsar::ntap_defaults {} { ::ufsar::tap_defaults }

proc ::ufsar::tap_check {device given} {
    if {![dict exists $::ufsar::tap_layers $device]} {
        error "ufsar: unknown tap '$device' (known: [dict keys $::ufsar::tap_layers])"
    }
    set p [::ufsar::params [::ufsar::${device}_defaults] $given]
    dict set p nx [::ufsar::check_int "$device nx" [dict get $p nx] 1 64]
    # the licon needs tap_licon_enc2 above and below inside the tap
    set hmin [expr {[::ufsar::t licon] + 2 * [::ufsar::t tap_licon_enc2]}]
    dict set p h [::ufsar::check_range "$device h" [dict get $p h] $hmin 10.0]
    return $p
}
proc ::ufsar::ptap_check {p} { ::ufsar::tap_check ptap $p }
proc ::ufsar::ntap_check {p} { ::ufsar::tap_check ntap $p }

proc ::ufsar::tap_geometry {p cx cy} {
    set lc [::ufsar::t licon]; set s [::ufsar::t licon_s]
    set e [::ufsar::t tap_licon_enc]
    set nx [dict get $p nx]; set h [dict get $p h]
    set cw [expr {$nx * $lc + ($nx - 1) * $s}]
    set w [expr {$cw + 2 * $e}]
    return [dict create \
        x0 [::ufsar::snap [expr {$cx - $w/2.0}]] x1 [::ufsar::snap [expr {$cx + $w/2.0}]] \
        y0 [::ufsar::snap [expr {$cy - $h/2.0}]] y1 [::ufsar::snap [expr {$cy + $h/2.0}]] \
        cx0 [::ufsar::snap [expr {$cx - $cw/2.0}]] cx1 [::ufsar::snap [expr {$cx + $cw/2.0}]] \
        cy0 [::ufsar::snap [expr {$cy - $lc/2.0}]] cy1 [::ufsar::snap [expr {$cy + $lc/2.0}]]]
}

# Draw: tap diffusion, its contact, and li1 over the contact (li.5 in y).
proc ::ufsar::tap_draw {device given cx cy} {
    set p [::ufsar::tap_check $device $given]
    set L [dict get $::ufsar::tap_layers $device]
    set g [::ufsar::tap_geometry $p $cx $cy]
    dict with g {}
    ::ufsar::rect [dict get $L diff] $x0 $y0 $x1 $y1
    ::ufsar::rect [dict get $L cont] $cx0 $cy0 $cx1 $cy1
    set e [::ufsar::t li_licon_enc2]
    ::ufsar::rect locali $cx0 [expr {$cy0 - $e}] $cx1 [expr {$cy1 + $e}]
    return $g
}
proc ::ufsar::ptap_draw {p cx cy} { ::ufsar::tap_draw ptap $p $cx $cy }
proc ::ufsar::ntap_draw {p cx cy} { ::ufsar::tap_draw ntap $p $cx $cy }
