# Fingered MOSFETs: sky130_fd_pr__nfet_01v8, __pfet_01v8, __pfet_01v8_hvt.
# One family (mos_*), per-device defaults/check/draw. Rules: tech/template.tcl.
# pfet_01v8_hvt: Magic has no hvtp paint type; its GDS output writes HVTP (78/44)
# over every pfethvt gate grown by 0.18 (hvtp.3), merged across fingers. The check
# computes that shape (mos_hvtp) and refuses it if it breaks hvtp.1 / hvtp.5.
namespace eval ::ufsar {}

# Magic layers of each device: diffusion, diffusion contact, gate.
set ::ufsar::mos_layers [dict create \
    nfet_01v8     {diff ndiff cont ndc gate nfet} \
    pfet_01v8     {diff pdiff cont pdc gate pfet} \
    pfet_01v8_hvt {diff pdiff cont pdc gate pfethvt} ]

proc ::ufsar::mos_defaults {} {
    # w, l per finger; contacts: one flag per source/drain column (nf+1), or a
    # pattern name (mos_contacts)
    return [dict create w 0.42 l 0.15 nf 1 contacts all]
}
proc ::ufsar::nfet_01v8_defaults {}     { dict replace [::ufsar::mos_defaults] w 0.65 }
proc ::ufsar::pfet_01v8_defaults {}     { dict replace [::ufsar::mos_defaults] w 1.00 }
proc ::ufsar::pfet_01v8_hvt_defaults {} { dict replace [::ufsar::mos_defaults] w 1.00 l 0.15 }

# Contact patterns by name, as nf+1 flags (column 0 is the left source/drain):
#   all; none; alt (1 0 1 ..); alt1 (0 1 0 ..); edge (1 0 .. 0 1); inner (0 1 .. 1 0)
set ::ufsar::mos_patterns {all none alt alt1 edge inner}
proc ::ufsar::mos_contacts {kind nf} {
    set c {}
    for {set i 0} {$i <= $nf} {incr i} {
        set edge [expr {$i == 0 || $i == $nf}]
        switch -- $kind {
            all   { lappend c 1 }
            none  { lappend c 0 }
            alt   { lappend c [expr {$i % 2 == 0}] }
            alt1  { lappend c [expr {$i % 2 == 1}] }
            edge  { lappend c $edge }
            inner { lappend c [expr {!$edge}] }
        }
    }
    return $c
}

# Check: corrects off-grid w/l (with a note), refuses what cannot be drawn.
proc ::ufsar::mos_check {device given} {
    if {![dict exists $::ufsar::mos_layers $device]} {
        error "ufsar: unknown device '$device' (known: [dict keys $::ufsar::mos_layers])"
    }
    set p [::ufsar::params [::ufsar::${device}_defaults] $given]
    dict set p w  [::ufsar::check_range "$device w" [dict get $p w] [::ufsar::t gate_w_min] [::ufsar::t gate_w_max]]
    dict set p l  [::ufsar::check_range "$device l" [dict get $p l] [::ufsar::t gate_l_min] [::ufsar::t gate_l_max]]
    set nf [::ufsar::check_int "$device nf" [dict get $p nf] 1 [::ufsar::t nf_max]]
    set c [dict get $p contacts]
    if {[llength $c] == 1 && ![string is integer -strict $c]} {
        if {$c ni $::ufsar::mos_patterns} {
            error "ufsar: $device contacts pattern '$c' unknown (known: $::ufsar::mos_patterns, or nf+1 flags)"
        }
        set c [::ufsar::mos_contacts $c $nf]
    }
    if {[llength $c] != $nf + 1} {
        error "ufsar: $device contacts needs [expr {$nf + 1}] flags (one per source/drain column), got [llength $c]: $c"
    }
    foreach f $c {
        if {$f ni {0 1}} { error "ufsar: $device contacts flags must be 0 or 1, got '$f'" }
    }
    dict set p contacts $c
    if {$device eq "pfet_01v8_hvt"} {
        lassign [::ufsar::mos_hvtp [::ufsar::mos_geometry $p 0 0]] hx0 hy0 hx1 hy1
        set hw [expr {min($hx1 - $hx0, $hy1 - $hy0)}]
        if {$hw < [::ufsar::t hvtp_w] - 1e-9} {
            error "ufsar: $device hvtp would be $hw wide, below [::ufsar::t hvtp_w] (hvtp.1)"
        }
        set ha [expr {($hx1 - $hx0) * ($hy1 - $hy0)}]
        if {$ha < [::ufsar::t hvtp_area] - 1e-9} {
            error "ufsar: $device hvtp area [format %.4f $ha] below [::ufsar::t hvtp_area] (hvtp.5)"
        }
    }
    return $p
}

# The HVTP rectangle Magic writes over the gates of a pfet_01v8_hvt (geometry g):
# every gate grown by hvtp_gate_enc; the gaps between gates (<= 0.28) close, as
# they are below 2 * hvtp_gate_enc. Refused if a gap would stay open.
proc ::ufsar::mos_hvtp {g} {
    set e [::ufsar::t hvtp_gate_enc]
    set gates [dict get $g gates]
    for {set i 1} {$i < [llength $gates]} {incr i} {
        set gap [expr {[lindex $gates $i 0] - [lindex $gates [expr {$i - 1}] 1]}]
        if {$gap > 2 * $e + 1e-9} {
            error "ufsar: hvtp gap of $gap between gates would not close (hvtp.2 needs [::ufsar::t hvtp_s])"
        }
    }
    return [list [::ufsar::snap [expr {[lindex $gates 0 0] - $e}]] [::ufsar::snap [expr {[dict get $g y0] - $e}]] \
                 [::ufsar::snap [expr {[lindex $gates end 1] + $e}]] [::ufsar::snap [expr {[dict get $g y1] + $e}]]]
}
proc ::ufsar::nfet_01v8_check {p}     { ::ufsar::mos_check nfet_01v8 $p }
proc ::ufsar::pfet_01v8_check {p}     { ::ufsar::mos_check pfet_01v8 $p }
proc ::ufsar::pfet_01v8_hvt_check {p} { ::ufsar::mos_check pfet_01v8_hvt $p }

# Geometry of a checked device with its diffusion's lower-left corner at (x0, y0),
# computed without drawing: returns a dict
#   x0 x1 y0 y1  diffusion; gates {{gx0 gx1} ...}; cols {{cx0 cx1 contacted} ...}
#   cy0 cy1  the contact/li column extent; py0 py1 the gate poly extent.
proc ::ufsar::mos_geometry {p x0 y0} {
    set w [dict get $p w]; set l [dict get $p l]; set nf [dict get $p nf]
    set lc  [::ufsar::t licon]
    set gs  [::ufsar::t licon_gate_s]
    set enc2 [::ufsar::t licon_diff_enc2]
    set enc [::ufsar::t licon_diff_enc]
    set cols {}; set gates {}
    set x $x0
    for {set i 0} {$i <= $nf} {incr i} {
        if {[lindex [dict get $p contacts] $i]} {
            set lead  [expr {$i == 0   ? $enc2 : $gs}]
            set trail [expr {$i == $nf ? $enc2 : $gs}]
            set cx0 [expr {$x + $lead}]
            lappend cols [list [::ufsar::snap $cx0] [::ufsar::snap [expr {$cx0 + $lc}]] 1]
            set x [expr {$cx0 + $lc + $trail}]
        } else {
            set s [expr {($i == 0 || $i == $nf) ? [::ufsar::t diff_ext] : [::ufsar::t poly_s]}]
            lappend cols [list [::ufsar::snap $x] [::ufsar::snap [expr {$x + $s}]] 0]
            set x [expr {$x + $s}]
        }
        if {$i < $nf} {
            lappend gates [list [::ufsar::snap $x] [::ufsar::snap [expr {$x + $l}]]]
            set x [expr {$x + $l}]
        }
    }
    set pe [::ufsar::t poly_ext]
    return [dict create x0 [::ufsar::snap $x0] x1 [::ufsar::snap $x] \
        y0 [::ufsar::snap $y0] y1 [::ufsar::snap [expr {$y0 + $w}]] \
        cy0 [::ufsar::snap [expr {$y0 + $enc}]] cy1 [::ufsar::snap [expr {$y0 + $w - $enc}]] \
        py0 [::ufsar::snap [expr {$y0 - $pe}]] py1 [::ufsar::snap [expr {$y0 + $w + $pe}]] \
        gates $gates cols $cols]
}

# Draw: diffusion, gates with poly end caps, contacted columns with li1 strips
# (li1 reaches li_licon_enc2 beyond the contact vertically, rule li.5).
proc ::ufsar::mos_draw {device given x0 y0} {
    set p [::ufsar::mos_check $device $given]
    set L [dict get $::ufsar::mos_layers $device]
    set g [::ufsar::mos_geometry $p $x0 $y0]
    dict with g {}
    ::ufsar::rect [dict get $L diff] $x0 $y0 $x1 $y1
    foreach gt $gates {
        lassign $gt gx0 gx1
        ::ufsar::rect poly $gx0 $py0 $gx1 $py1
        ::ufsar::rect [dict get $L gate] $gx0 $y0 $gx1 $y1
    }
    set e [::ufsar::t li_licon_enc2]
    foreach c $cols {
        lassign $c cx0 cx1 con
        if {!$con} continue
        ::ufsar::rect [dict get $L cont] $cx0 $cy0 $cx1 $cy1
        ::ufsar::rect locali $cx0 [expr {$cy0 - $e}] $cx1 [expr {$cy1 + $e}]
    }
    dict set g lcy0 [::ufsar::snap [expr {$cy0 - $e}]]
    dict set g lcy1 [::ufsar::snap [expr {$cy1 + $e}]]
    # hvtp: written by Magic from pfethvt, reported here for checks
    if {[dict get $L gate] eq "pfethvt"} { dict set g hvtp [::ufsar::mos_hvtp $g] }
    return $g
}
proc ::ufsar::nfet_01v8_draw {p x0 y0}     { ::ufsar::mos_draw nfet_01v8 $p $x0 $y0 }
proc ::ufsar::pfet_01v8_draw {p x0 y0}     { ::ufsar::mos_draw pfet_01v8 $p $x0 $y0 }
proc ::ufsar::pfet_01v8_hvt_draw {p x0 y0} { ::ufsar::mos_draw pfet_01v8_hvt $p $x0 $y0 }
