# Drawing primitives shared by every PCell and cell script (Magic Tcl).
# Coordinates are microns; everything is snapped to the manufacturing grid.
# The check procs of the PCells are pure Tcl and run in tclsh too.
namespace eval ::ufsar {}

# grid snap; refuses nothing, used only on values the checks already accepted
proc ::ufsar::snap {v} {
    set g [::ufsar::t grid]
    return [format %.3f [expr {round($v / $g) * $g}]]
}

# Merge user parameters over defaults; unknown keys are refused.
proc ::ufsar::params {defaults given} {
    dict for {k v} $given {
        if {![dict exists $defaults $k]} {
            error "ufsar: unknown parameter '$k' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $given]
}

# A number in [lo, hi] on the grid: off-grid is corrected (with a note), outside refused.
proc ::ufsar::check_range {what v lo hi} {
    if {![string is double -strict $v]} { error "ufsar: $what = '$v' is not a number" }
    if {$v < $lo - 1e-9 || $v > $hi + 1e-9} {
        error "ufsar: $what = $v is outside \[[format %g $lo], [format %g $hi]\]"
    }
    set s [::ufsar::snap $v]
    if {abs($s - $v) > 1e-9} {
        puts stderr "ufsar: $what = $v corrected to the grid: $s"
    }
    return $s
}

proc ::ufsar::check_int {what v lo hi} {
    if {![string is integer -strict $v]} { error "ufsar: $what = '$v' is not an integer" }
    if {$v < $lo || $v > $hi} { error "ufsar: $what = $v is outside \[[format %g $lo], [format %g $hi]\]" }
    return $v
}

# --- Magic-only primitives below ---
proc ::ufsar::iu {v} {
    # microns -> Magic internal units (0.005 um each with the sky130A rc file)
    return [expr {int(round($v / 0.005))}]
}

# diffusion rects drawn in this cell (implant hints, ::ufsar::implant_hints)
set ::ufsar::diffs {}
proc ::ufsar::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} { error "ufsar: empty $layer rect $x0 $y0 $x1 $y1" }
    if {$layer in {ndiff pdiff nsd psd}} { lappend ::ufsar::diffs [list $layer $x0 $y0 $x1 $y1] }
    magic::box values [::ufsar::iu $x0] [::ufsar::iu $y0] [::ufsar::iu $x1] [::ufsar::iu $y1]
    magic::paint $layer
}

proc ::ufsar::erase {layer x0 y0 x1 y1} {
    magic::box values [::ufsar::iu $x0] [::ufsar::iu $y0] [::ufsar::iu $x1] [::ufsar::iu $y1]
    magic::erase $layer
}

# A named label on a layer (no port): names a node for extraction.
proc ::ufsar::label {name layer x0 y0 x1 y1} {
    magic::box values [::ufsar::iu $x0] [::ufsar::iu $y0] [::ufsar::iu $x1] [::ufsar::iu $y1]
    magic::label $name FreeSans 0.1um 0 0 0 c $layer
}

# A pin: shape, label and port with class/use for LEF.
proc ::ufsar::pin {name layer x0 y0 x1 y1 {class input} {use signal}} {
    ::ufsar::rect $layer $x0 $y0 $x1 $y1
    ::ufsar::label $name $layer $x0 $y0 $x1 $y1
    magic::select area label
    magic::port make
    magic::port class $class
    magic::port use $use
    magic::select clear
}

# A pin on a shape already drawn (wells): label and port only.
proc ::ufsar::wellpin {name layer x0 y0 x1 y1 use} {
    ::ufsar::label $name $layer $x0 $y0 $x1 $y1
    magic::select area label
    magic::port make
    magic::port class inout
    magic::port use $use
    magic::select clear
}

# Implant (NSDM/PSDM) mask hints of a w x h cell, so that abutting cells' implants merge
# instead of leaving gaps under implant_s (nsdm.1/psdm.1): each diffusion grown by
# implant_enc; a device diffusion (ndiff/pdiff) carried to the left/right cell edge when
# it ends nearer to it than implant_s (a neighbour in the row meets it there); a tap
# (nsd/psd) carried to the bottom/top edge the same way (the taps of two rows, e.g. the
# endcaps, meet there); gaps under implant_s between two hints of one kind bridged.
# Never carried to the other edges: rows are flipped, so shapes there would meet a
# different band at a corner. Returns {NSDM {x0 y0 x1 y1 ...} PSDM {...}} in Magic
# internal units, for the MASKHINTS_ properties.
proc ::ufsar::implant_hints {w h} {
    set e [::ufsar::t implant_enc]; set s [::ufsar::t implant_s]
    set r [dict create NSDM {} PSDM {}]
    foreach d $::ufsar::diffs {
        lassign $d layer x0 y0 x1 y1
        set m [expr {$layer in {ndiff nsd} ? "NSDM" : "PSDM"}]
        set x0 [expr {$x0 - $e}]; set y0 [expr {$y0 - $e}]
        set x1 [expr {$x1 + $e}]; set y1 [expr {$y1 + $e}]
        if {$layer in {ndiff pdiff}} {
            if {$x0 < $s} { set x0 0 }
            if {$w - $x1 < $s} { set x1 $w }
        } else {
            if {$y0 < $s} { set y0 0 }
            if {$h - $y1 < $s} { set y1 $h }
        }
        dict lappend r $m [list $x0 $y0 $x1 $y1]
    }
    set res [dict create NSDM {} PSDM {}]
    dict for {m rects} $r {
        set all $rects
        foreach a $rects {
            lassign $a ax0 ay0 ax1 ay1
            foreach b $rects {
                lassign $b bx0 by0 bx1 by1
                set ox0 [expr {max($ax0, $bx0)}]; set ox1 [expr {min($ax1, $bx1)}]
                set oy0 [expr {max($ay0, $by0)}]; set oy1 [expr {min($ay1, $by1)}]
                if {$ox1 > $ox0 && $by0 > $ay1 && $by0 - $ay1 < $s} { lappend all [list $ox0 $ay1 $ox1 $by0] }
                if {$oy1 > $oy0 && $bx0 > $ax1 && $bx0 - $ax1 < $s} { lappend all [list $ax1 $oy0 $bx0 $oy1] }
            }
        }
        foreach a $all {
            foreach v $a { dict lappend res $m [::ufsar::iu $v] }
        }
    }
    return $res
}
