# Guard rings: ptap_ring (psd in P-well, to VGND) and ntap_ring (nsd in N-well, to VPWR)
# around an inner rectangle w x h whose lower-left corner is (x0, y0).
# One family (ring_*), per-device defaults/check/draw. Rules: tech/template.tcl.
# The ring: a tap band of licon + 2 * licon.5a, licons along each side at licon_pitch,
# li1 strap (li.1) on the band's centre line, mcons along it at mcon_pitch, met1
# strap (m1.4 each side) over them. Corners carry no contact: a corner licon or mcon
# lacks the one-direction enclosure (licon.7, m1.5); contacts keep >= one pitch from
# the corner centre, so contacts of two sides meeting at a corner stay apart.
namespace eval ::ufsar {}
set ::ufsar::ring_layers [dict create \
    ptap_ring {diff psd cont psc well pwell} \
    ntap_ring {diff nsd cont nsc well nwell} ]

proc ::ufsar::ring_defaults {} {
    # w h: inner clear rectangle; well: 1 draws the well under ring and inside
    return [dict create w 2.0 h 2.0 licon_pitch 0.34 mcon_pitch 0.36 well 1]
}
proc ::ufsar::ptap_ring_defaults {} { ::ufsar::ring_defaults }
proc ::ufsar::ntap_ring_defaults {} { dict replace [::ufsar::ring_defaults] licon_pitch 0.51 mcon_pitch 0.54 }

# tap band width: licon plus licon.5a on both sides
proc ::ufsar::ring_band {} { expr {[::ufsar::t licon] + 2 * [::ufsar::t tap_licon_enc]} }

# Check: pitches off the grid are corrected (with a note); a ring that cannot close
# (inner side off the grid, too small for the rules or for one contact per side) is refused.
proc ::ufsar::ring_check {device given} {
    if {![dict exists $::ufsar::ring_layers $device]} {
        error "ufsar: unknown ring '$device' (known: [dict keys $::ufsar::ring_layers])"
    }
    set p [::ufsar::params [::ufsar::${device}_defaults] $given]
    set lp_min [expr {[::ufsar::t licon] + [::ufsar::t licon_s]}]
    set mp_min [expr {[::ufsar::t mcon] + [::ufsar::t mcon_s]}]
    foreach {k lo why} [list licon_pitch $lp_min "licon.1 + licon.2" mcon_pitch $mp_min "ct.1 + ct.2"] {
        set v [dict get $p $k]
        if {[string is double -strict $v] && $v < $lo - 1e-9} {
            error "ufsar: $device $k = $v is below [format %g $lo] ($why)"
        }
        dict set p $k [::ufsar::check_range "$device $k" $v $lo [::ufsar::t ring_pitch_max]]
    }
    if {[dict get $p well] ni {0 1}} { error "ufsar: $device well must be 0 or 1, got '[dict get $p well]'" }
    set tw [::ufsar::ring_band]
    set pmax [expr {max([dict get $p licon_pitch], [dict get $p mcon_pitch])}]
    foreach k {w h} {
        set v [dict get $p $k]
        if {![string is double -strict $v]} { error "ufsar: $device $k = '$v' is not a number" }
        if {abs([::ufsar::snap $v] - $v) > 1e-9} {
            error "ufsar: $device $k = $v is off the [::ufsar::t grid] grid: the ring cannot close on the grid"
        }
        # difftap.3 across the hole
        if {$v < [::ufsar::t diff_s] - 1e-9} {
            error "ufsar: $device $k = $v is too small: the ring closes on itself below [::ufsar::t diff_s] (difftap.3)"
        }
        # one licon and one mcon per side, each a pitch from the corner centres
        set need [::ufsar::snap [expr {2 * $pmax - $tw}]]
        if {$v < $need - 1e-9} {
            error "ufsar: $device $k = $v is too small for one contact per side at pitch $pmax (needs >= $need)"
        }
        if {$v > [::ufsar::t ring_size_max] + 1e-9} {
            error "ufsar: $device $k = $v is above [::ufsar::t ring_size_max]"
        }
        dict set p $k [::ufsar::snap $v]
    }
    # m1.7: the hole in the met1 strap
    set mw [expr {[::ufsar::t mcon] + 2 * [::ufsar::t m1_mcon_enc]}]
    set hole [expr {([dict get $p w] + $tw - $mw) * ([dict get $p h] + $tw - $mw)}]
    if {$hole < [::ufsar::t m1_hole_area] - 1e-9} {
        error "ufsar: $device [dict get $p w] x [dict get $p h] is too small: met1 hole [format %.4f $hole] < [::ufsar::t m1_hole_area] (m1.7)"
    }
    return $p
}
proc ::ufsar::ptap_ring_check {p} { ::ufsar::ring_check ptap_ring $p }
proc ::ufsar::ntap_ring_check {p} { ::ufsar::ring_check ntap_ring $p }

# Centres of contacts along a segment a..b (corner centres excluded), at pitch p:
# floor(D/p) - 1 contacts, centred, each end gap in [p, 1.5p).
proc ::ufsar::ring_centres {a b p} {
    set d [expr {$b - $a}]
    set k [expr {int(floor($d / $p + 1e-9)) - 1}]
    set r {}
    if {$k < 1} { return $r }
    set s [::ufsar::snap [expr {$a + ($d - ($k - 1) * $p) / 2.0}]]
    for {set i 0} {$i < $k} {incr i} { lappend r [::ufsar::snap [expr {$s + $i * $p}]] }
    return $r
}

# Geometry (no drawing) of a checked ring: a dict
#   ix0 iy0 ix1 iy1 inner edge, ox0 oy0 ox1 oy1 outer edge of the tap band,
#   c0 c1: band centre line box, wx0 wy0 wx1 wy1 the well, licons, mcons {{cx cy} ...}
# Contacts are given by centre; the paint is done by ring_paint.
proc ::ufsar::ring_geometry {device p x0 y0} {
    set tw [::ufsar::ring_band]; set h2 [expr {$tw / 2.0}]
    set ix0 [::ufsar::snap $x0]; set iy0 [::ufsar::snap $y0]
    set ix1 [::ufsar::snap [expr {$x0 + [dict get $p w]}]]; set iy1 [::ufsar::snap [expr {$y0 + [dict get $p h]}]]
    set ox0 [::ufsar::snap [expr {$ix0 - $tw}]]; set oy0 [::ufsar::snap [expr {$iy0 - $tw}]]
    set ox1 [::ufsar::snap [expr {$ix1 + $tw}]]; set oy1 [::ufsar::snap [expr {$iy1 + $tw}]]
    # band centre lines (on the grid when tw/2 is: 0.125)
    set cx0 [expr {$ix0 - $h2}]; set cx1 [expr {$ix1 + $h2}]
    set cy0 [expr {$iy0 - $h2}]; set cy1 [expr {$iy1 + $h2}]
    set g [dict create ix0 $ix0 iy0 $iy0 ix1 $ix1 iy1 $iy1 ox0 $ox0 oy0 $oy0 ox1 $ox1 oy1 $oy1 \
        cx0 $cx0 cy0 $cy0 cx1 $cx1 cy1 $cy1]
    foreach {kind key} {licons licon_pitch mcons mcon_pitch} {
        set pp [dict get $p $key]; set l {}
        foreach x [::ufsar::ring_centres $cx0 $cx1 $pp] { lappend l [list $x $cy0] [list $x $cy1] }
        foreach y [::ufsar::ring_centres $cy0 $cy1 $pp] { lappend l [list $cx0 $y] [list $cx1 $y] }
        dict set g $kind $l
    }
    set e [expr {$device eq "ntap_ring" ? [::ufsar::t nwell_ntap_enc] : 0.0}]
    dict set g wx0 [::ufsar::snap [expr {$ox0 - $e}]]; dict set g wy0 [::ufsar::snap [expr {$oy0 - $e}]]
    dict set g wx1 [::ufsar::snap [expr {$ox1 + $e}]]; dict set g wy1 [::ufsar::snap [expr {$oy1 + $e}]]
    return $g
}

# Paint a ring geometry (no check: the sweep also paints rings built past the limits).
proc ::ufsar::ring_paint {device p g} {
    set L [dict get $::ufsar::ring_layers $device]
    dict with g {}
    if {[dict get $p well]} { ::ufsar::rect [dict get $L well] $wx0 $wy0 $wx1 $wy1 }
    # tap band: four sides, the bottom and top ones spanning the corners
    foreach {a b c d} [list $ox0 $oy0 $ox1 $iy0  $ox0 $iy1 $ox1 $oy1  $ox0 $iy0 $ix0 $iy1  $ix1 $iy0 $ox1 $iy1] {
        ::ufsar::rect [dict get $L diff] $a $b $c $d
    }
    set lc [expr {[::ufsar::t licon] / 2.0}]
    foreach c $licons {
        lassign $c x y
        ::ufsar::rect [dict get $L cont] [expr {$x - $lc}] [expr {$y - $lc}] [expr {$x + $lc}] [expr {$y + $lc}]
    }
    # li1 strap: li_w on the centre line; met1 strap: mcon + m1.4 on both sides
    set lw [expr {[::ufsar::t li_w] / 2.0}]
    set mw [expr {[::ufsar::t mcon] / 2.0 + [::ufsar::t m1_mcon_enc]}]
    foreach {layer hw} [list locali $lw metal1 $mw] {
        ::ufsar::rect $layer [expr {$cx0 - $hw}] [expr {$cy0 - $hw}] [expr {$cx1 + $hw}] [expr {$cy0 + $hw}]
        ::ufsar::rect $layer [expr {$cx0 - $hw}] [expr {$cy1 - $hw}] [expr {$cx1 + $hw}] [expr {$cy1 + $hw}]
        ::ufsar::rect $layer [expr {$cx0 - $hw}] [expr {$cy0 + $hw}] [expr {$cx0 + $hw}] [expr {$cy1 - $hw}]
        ::ufsar::rect $layer [expr {$cx1 - $hw}] [expr {$cy0 + $hw}] [expr {$cx1 + $hw}] [expr {$cy1 - $hw}]
    }
    set mc [expr {[::ufsar::t mcon] / 2.0}]
    foreach c $mcons {
        lassign $c x y
        ::ufsar::rect viali [expr {$x - $mc}] [expr {$y - $mc}] [expr {$x + $mc}] [expr {$y + $mc}]
    }
    return $g
}

proc ::ufsar::ring_draw {device given x0 y0} {
    set p [::ufsar::ring_check $device $given]
    foreach v [list $x0 $y0] {
        if {abs([::ufsar::snap $v] - $v) > 1e-9} { error "ufsar: $device corner $x0 $y0 is off the [::ufsar::t grid] grid" }
    }
    return [::ufsar::ring_paint $device $p [::ufsar::ring_geometry $device $p $x0 $y0]]
}
proc ::ufsar::ptap_ring_draw {p x0 y0} { ::ufsar::ring_draw ptap_ring $p $x0 $y0 }
proc ::ufsar::ntap_ring_draw {p x0 y0} { ::ufsar::ring_draw ntap_ring $p $x0 $y0 }

# A ring around the rectangle x0 y0 x1 y1 grown by margin (w, h taken from it).
proc ::ufsar::ring_around {device given x0 y0 x1 y1 {margin 0}} {
    set a [::ufsar::snap [expr {$x0 - $margin}]]; set b [::ufsar::snap [expr {$y0 - $margin}]]
    dict set given w [::ufsar::snap [expr {$x1 + $margin - $a}]]
    dict set given h [::ufsar::snap [expr {$y1 + $margin - $b}]]
    return [::ufsar::ring_draw $device $given $a $b]
}
