# Contacts between layers: mcon (li1 -> met1), polycon (poly -> li1) and via stacks
# (li1 -> met1 -> met2 -> met3: mcon, via, via2).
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

# --- via stack: li1 -> met1 (mcon) -> met2 (via) -> met3 (via2), rows x cols cuts at
# one pitch on every level, centred on (cx, cy). Each pad (li1, met1, met2, met3) encloses
# the cuts below and above it by the one-direction enclosure on all four sides
# (m1.5, via.5a, m2.5, via2.5, m3.5), then grows to its width and area rules.
# Magic paints via and via2 with their enclosure (cut + 2*0.055, cut + 2*0.04) and cuts
# one square out of each painted square.
# Per level: Magic type, cut size, cut space, Magic border, cut rule ids
set ::ufsar::stack_cuts [dict create \
    mcon {type viali cut mcon space mcon_s border 0     ids "ct.1 + ct.2"} \
    via  {type via1  cut via  space via_s  border 0.055 ids "via.1a + via.2"} \
    via2 {type via2  cut via2 space via2_s border 0.04  ids "via2.1a + via2.2"} ]
# Per pad layer: Magic type, {cut enclosure-key rule-id} it meets, width key, area key
set ::ufsar::stack_pads [dict create \
    li1  {type locali cuts {mcon 0 ct.4}                                  w li_w area li_area aid li.6} \
    met1 {type metal1 cuts {mcon m1_mcon_enc2 m1.5 via m1_via_enc2 via.5a} w m1_w area m1_area aid m1.6} \
    met2 {type metal2 cuts {via m2_via_enc2 m2.5 via2 m2_via2_enc2 via2.5} w m2_w area m2_area aid m2.6} \
    met3 {type metal3 cuts {via2 m3_via2_enc2 m3.5}                       w m3_w area m3_area aid m3.6} ]
set ::ufsar::stack_tops [dict create met1 {mcon} met2 {mcon via} met3 {mcon via via2}]

proc ::ufsar::viastack_defaults {} {
    # pitch 0: the smallest pitch of the cuts used; w h 0: the smallest pads
    return [dict create rows 1 cols 1 top met2 pitch 0 w 0 h 0]
}

proc ::ufsar::viastack_check {given} {
    set p [::ufsar::params [::ufsar::viastack_defaults] $given]
    set top [dict get $p top]
    if {![dict exists $::ufsar::stack_tops $top]} {
        error "ufsar: viastack top must be met1, met2 or met3, got '$top'"
    }
    foreach k {rows cols} { dict set p $k [::ufsar::check_int "viastack $k" [dict get $p $k] 1 [::ufsar::t stack_max]] }
    # pitch: each level's cut + space
    set pmin 0; set pwhy ""
    foreach c [dict get $::ufsar::stack_tops $top] {
        set C [dict get $::ufsar::stack_cuts $c]
        set cp [expr {[::ufsar::t [dict get $C cut]] + [::ufsar::t [dict get $C space]]}]
        if {$cp > $pmin} { set pmin $cp; set pwhy "$c [dict get $C ids]" }
    }
    set pmin [::ufsar::snap $pmin]
    set pt [dict get $p pitch]
    if {![string is double -strict $pt]} { error "ufsar: viastack pitch = '$pt' is not a number" }
    if {$pt == 0} {
        dict set p pitch $pmin
    } else {
        if {$pt < $pmin - 1e-9} { error "ufsar: viastack pitch = $pt is below $pmin for $pwhy" }
        dict set p pitch [::ufsar::check_range "viastack pitch" $pt $pmin 10.0]
    }
    foreach k {w h} { dict set p $k [::ufsar::check_range "viastack $k" [dict get $p $k] 0 50.0] }
    # the pads a given w/h must hold (enclosures and widths), reported against the rule
    set g [::ufsar::viastack_geometry $p 0 0]
    set what "viastack [dict get $p rows]x[dict get $p cols] to $top"
    foreach k {w h} {
        set v [dict get $p $k]
        if {$v == 0} continue
        foreach {pad need why} [dict get $g need_$k] {
            if {$v < $need - 1e-9} {
                error "ufsar: $what: $k = $v breaks the $pad enclosure of its cuts (needs >= $need: $why)"
            }
        }
    }
    dict for {pad r} [dict get $g pads] {
        lassign $r x0 y0 x1 y1
        set ak [dict get $::ufsar::stack_pads $pad area]
        if {($x1 - $x0) * ($y1 - $y0) < [::ufsar::t $ak] - 1e-9} {
            error "ufsar: $what: $pad pad [::ufsar::snap [expr {$x1 - $x0}]] x [::ufsar::snap [expr {$y1 - $y0}]] is below the area [::ufsar::t $ak] ([dict get $::ufsar::stack_pads $pad aid])"
        }
    }
    return $p
}

# Geometry (no drawing) of a checked stack at centre (cx, cy): a dict
#   cuts {level {{x0 y0 x1 y1} ...} ...}   true cut squares
#   pads {layer {x0 y0 x1 y1} ...}         li1 .. top
#   need_w / need_h {layer size rule ...}  smallest pad sides the cuts need
proc ::ufsar::viastack_geometry {p cx cy} {
    set top [dict get $p top]; set pt [dict get $p pitch]
    set nr [dict get $p rows]; set nc [dict get $p cols]
    set cuts [dict create]
    foreach c [dict get $::ufsar::stack_tops $top] {
        set k [::ufsar::t [dict get $::ufsar::stack_cuts $c cut]]
        # lower-left cut snapped to the grid, the rest at the pitch
        set ax [::ufsar::snap [expr {$cx - (($nc - 1) * $pt + $k) / 2.0}]]
        set ay [::ufsar::snap [expr {$cy - (($nr - 1) * $pt + $k) / 2.0}]]
        set l {}
        for {set r 0} {$r < $nr} {incr r} {
            for {set i 0} {$i < $nc} {incr i} {
                set x [::ufsar::snap [expr {$ax + $i * $pt}]]; set y [::ufsar::snap [expr {$ay + $r * $pt}]]
                lappend l [list $x $y [::ufsar::snap [expr {$x + $k}]] [::ufsar::snap [expr {$y + $k}]]]
            }
        }
        dict set cuts $c $l
    }
    set layers [list li1 met1 met2 met3]
    set layers [lrange $layers 0 [lsearch $layers $top]]
    set pads [dict create]; set need_w {}; set need_h {}
    foreach pad $layers {
        set P [dict get $::ufsar::stack_pads $pad]
        set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9; set why {}
        foreach {c ek id} [dict get $P cuts] {
            if {![dict exists $cuts $c]} continue
            set e [expr {$ek eq "0" ? 0.0 : [::ufsar::t $ek]}]
            lappend why "$c [format %g $e] $id"
            foreach q [dict get $cuts $c] {
                lassign $q x0 y0 x1 y1
                set bx0 [expr {min($bx0, $x0 - $e)}]; set by0 [expr {min($by0, $y0 - $e)}]
                set bx1 [expr {max($bx1, $x1 + $e)}]; set by1 [expr {max($by1, $y1 + $e)}]
            }
        }
        set mw [::ufsar::t [dict get $P w]]
        lappend need_w $pad [::ufsar::snap [expr {max($bx1 - $bx0, $mw)}]] [join $why ", "]
        lappend need_h $pad [::ufsar::snap [expr {max($by1 - $by0, $mw)}]] [join $why ", "]
        # the smallest pad, grown around its centre to the width and area rules
        set mx [expr {($bx0 + $bx1) / 2.0}]; set my [expr {($by0 + $by1) / 2.0}]
        set pw [expr {max($bx1 - $bx0, $mw)}]; set ph [expr {max($by1 - $by0, $mw)}]
        set ar [::ufsar::t [dict get $P area]]
        # a given w/h (checked to hold the cuts) replaces the smallest pad; a side not
        # given grows (2 grids at a time, centred) until the area rule holds
        set fw [expr {[dict get $p w] > 0}]; set fh [expr {[dict get $p h] > 0}]
        if {$fw} { set pw [dict get $p w] }
        if {$fh} { set ph [dict get $p h] }
        set g2 [expr {2 * [::ufsar::t grid]}]
        while {$pw * $ph < $ar - 1e-9 && !($fw && $fh)} {
            if {$fh || (!$fw && $pw <= $ph)} { set pw [expr {$pw + $g2}] } else { set ph [expr {$ph + $g2}] }
        }
        set x0 [::ufsar::snap [expr {$mx - $pw / 2.0}]]; set y0 [::ufsar::snap [expr {$my - $ph / 2.0}]]
        dict set pads $pad [list $x0 $y0 [::ufsar::snap [expr {$x0 + $pw}]] [::ufsar::snap [expr {$y0 + $ph}]]]
    }
    return [dict create cuts $cuts pads $pads need_w $need_w need_h $need_h]
}

# Paint a stack geometry (no check: the sweep also paints stacks built past the limits).
proc ::ufsar::viastack_paint {g} {
    dict for {pad r} [dict get $g pads] {
        ::ufsar::rect [dict get $::ufsar::stack_pads $pad type] {*}$r
    }
    dict for {c l} [dict get $g cuts] {
        set C [dict get $::ufsar::stack_cuts $c]
        set b [dict get $C border]
        foreach q $l {
            lassign $q x0 y0 x1 y1
            ::ufsar::rect [dict get $C type] [expr {$x0 - $b}] [expr {$y0 - $b}] [expr {$x1 + $b}] [expr {$y1 + $b}]
        }
    }
    return $g
}

proc ::ufsar::viastack_draw {given cx cy} {
    set p [::ufsar::viastack_check $given]
    return [::ufsar::viastack_paint [::ufsar::viastack_geometry $p $cx $cy]]
}
