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

proc ::ufsar::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} { error "ufsar: empty $layer rect $x0 $y0 $x1 $y1" }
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
