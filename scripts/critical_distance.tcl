# Magic batch: minimum NMOS diffusion-to-diffusion distance between the critical
# components of a cell, for Q=0 and Q=1 (cells/<cell>/critical_pairs.txt).
# env: REPO; MAGDIR (folder of the .mag); CELL (full cell name); COMPONENTS (file:
#      "NAME net net ..." per line, the nets whose NMOS drains belong to a component);
#      PAIRS (file: "COMP_A COMP_B Q0|Q1|both" per line, '#' comments); OUT (report);
#      FLOOR (um, the gate: every critical pair at least this far apart).
# Method (all from the layout, through Magic's own mask generation and connectivity):
#  1. `cif see DIFF`, `cif see POLY`, `cif see NWELL` (the masks as the GDS writer makes
#     them) give the diffusion, poly and N-well as rectangles;
#  2. diffusion minus poly = the source/drain pieces; a piece outside the N-well is NMOS;
#  3. each NMOS piece's net is Magic's `getnode` on its ndiff: a piece belongs to a
#     component when its net is one of the component's nets (the charge a strike leaves
#     in that diffusion lands on that net);
#  4. for each critical pair and data value: the smallest edge-to-edge distance between
#     a piece of one component and a piece of the other; a component paired with itself
#     (both its storage nodes struck): between the pieces of its first two nets.
# Writes OUT: one line per pair and data value, "Q0 ML0 ML1 3.220", then "min Q0 ...",
# and OUT.pieces (every NMOS piece: net, component, rectangle in um).
# "ufsar: short ..." lines name the pairs below FLOOR; the caller judges the report.

proc ::cd_read_lines {f} {
    set fp [open $f]; set t [read $fp]; close $fp
    set res {}
    foreach line [split $t \n] {
        # a comment starts with '#' at the line start or after a blank (Magic's
        # unlabelled nets end in '#')
        regsub {(^|\s)#.*$} $line "" line
        set line [string trim $line]
        if {$line ne ""} { lappend res $line }
    }
    return $res
}

# distance between two rectangles {x0 y0 x1 y1} (0 when they touch or overlap)
proc ::cd_rdist {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

# rectangles minus one rectangle (axis-aligned): the parts of each not under cut
proc ::cd_subtract {rects cut} {
    lassign $cut cx0 cy0 cx1 cy1
    set res {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$cx1 <= $x0 || $cx0 >= $x1 || $cy1 <= $y0 || $cy0 >= $y1} { lappend res $r; continue }
        if {$cy0 > $y0} { lappend res [list $x0 $y0 $x1 $cy0] }
        if {$cy1 < $y1} { lappend res [list $x0 $cy1 $x1 $y1] }
        set my0 [expr {max($y0, $cy0)}]; set my1 [expr {min($y1, $cy1)}]
        if {$cx0 > $x0} { lappend res [list $x0 $my0 $cx0 $my1] }
        if {$cx1 < $x1} { lappend res [list $cx1 $my0 $x1 $my1] }
    }
    return $res
}

proc ::cd_main {} {
    global env
    set cell $env(CELL); set out $env(OUT); set floor $env(FLOOR)
    set um [expr {0.005}]   ;# microns per internal unit (sky130A magicrc, as pcells/base.tcl)
    set comps [dict create]
    foreach line [::cd_read_lines $env(COMPONENTS)] {
        dict set comps [lindex $line 0] [lrange $line 1 end]
    }
    set pairs {}
    foreach line [::cd_read_lines $env(PAIRS)] {
        lassign $line a b when
        foreach c [list $a $b] {
            if {![dict exists $comps $c]} { error "critical pair '$line': no component $c in $env(COMPONENTS)" }
        }
        if {$when ni {Q0 Q1 both}} { error "critical pair '$line': data value must be Q0, Q1 or both" }
        lappend pairs [list $a $b $when]
    }
    if {![llength $pairs]} { error "no critical pair in $env(PAIRS)" }

    set wd [file dirname [file normalize $out]]
    cd $env(MAGDIR)
    load $cell -silent
    select top cell
    expand
    snap internal
    # 1. masks as rectangles
    foreach m {DIFF POLY NWELL} {
        feedback clear
        cif see $m
        feedback save $wd/feedback_$m.txt
        feedback clear
        set R($m) {}
        foreach line [::cd_read_lines $wd/feedback_$m.txt] {
            if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
                lappend R($m) [list $x0 $y0 $x1 $y1]
            }
        }
    }
    if {![llength $R(DIFF)]} { error "no diffusion in $cell" }
    # 2. source/drain pieces: diffusion minus poly, outside the N-well
    set pieces {}
    foreach d $R(DIFF) {
        set parts [list $d]
        foreach p $R(POLY) { set parts [::cd_subtract $parts $p] }
        foreach q $parts {
            lassign $q x0 y0 x1 y1
            set cx [expr {($x0 + $x1) / 2}]; set cy [expr {($y0 + $y1) / 2}]
            set inwell 0
            foreach w $R(NWELL) {
                lassign $w wx0 wy0 wx1 wy1
                if {$cx >= $wx0 && $cx <= $wx1 && $cy >= $wy0 && $cy <= $wy1} { set inwell 1 }
            }
            if {!$inwell} { lappend pieces $q }
        }
    }
    # 3. the net of each piece, and its components
    set members [dict create]
    set pieces_of [dict create]
    set pf [open $out.pieces w]
    foreach q $pieces {
        lassign $q x0 y0 x1 y1
        set cx [expr {($x0 + $x1) / 2}]; set cy [expr {($y0 + $y1) / 2}]
        box values $cx $cy [expr {$cx + 1}] [expr {$cy + 1}]
        select clear
        select area ndiff,ndiffc
        set net [lindex [getnode] 0]
        select clear
        if {$net eq ""} { error "NMOS diffusion piece $q carries no ndiff net" }
        dict lappend pieces_of $net $q
        set cs {}
        dict for {c nets} $comps {
            if {$net in $nets} { dict lappend members $c $q; lappend cs $c }
        }
        puts $pf "$net [expr {[llength $cs] ? [join $cs ,] : "-"}] [format "%.3f %.3f %.3f %.3f" \
            [expr {$x0 * $um}] [expr {$y0 * $um}] [expr {$x1 * $um}] [expr {$y1 * $um}]]"
    }
    close $pf
    dict for {c nets} $comps {
        if {![dict exists $members $c]} { error "component $c ($nets): no NMOS diffusion on its nets" }
    }
    # 4. distances
    set fp [open $out w]
    puts $fp "# $cell: minimum NMOS diffusion distance (um) between critical components (scripts/critical_distance.tcl)"
    puts $fp "# floor $floor um; components [file tail $env(COMPONENTS)], pairs [file tail $env(PAIRS)]"
    foreach c [lsort [dict keys $members]] {
        puts $fp "# component $c: [llength [dict get $members $c]] NMOS diffusion piece(s)"
    }
    set mins [dict create Q0 {} Q1 {}]
    foreach p $pairs {
        lassign $p a b when
        set best 1e9
        set pa [dict get $members $a]; set pb [dict get $members $b]
        if {$a eq $b} {
            # both storage nodes of one component (e.g. the two sides of a keeper): the
            # pieces of its first net against the pieces of its second net
            lassign [dict get $comps $a] n0 n1
            set pa [expr {[dict exists $pieces_of $n0] ? [dict get $pieces_of $n0] : {}}]
            set pb [expr {[dict exists $pieces_of $n1] ? [dict get $pieces_of $n1] : {}}]
        }
        foreach ra $pa {
            foreach rb $pb {
                set d [::cd_rdist $ra $rb]
                if {$d < $best} { set best $d }
            }
        }
        # no diffusion on one side (a net lost in a damaged copy): "none", never a pass
        if {$best < 1e9} { set d [format %.3f [expr {$best * $um}]] } else { set d none }
        foreach q [expr {$when eq "both" ? {Q0 Q1} : [list $when]}] {
            puts $fp "$q $a $b $d"
            dict lappend mins $q [list [string map {none -1} $d] $a $b]
            if {$d eq "none" || $d < $floor - 1e-9} { puts "ufsar: short $q $a $b $d < $floor" }
        }
    }
    foreach q {Q0 Q1} {
        set l [lsort -real -index 0 [dict get $mins $q]]
        if {[llength $l]} {
            set m [lindex $l 0 0]
            if {$m < 0} { set m none }
            puts $fp "min $q $m [lindex $l 0 1] [lindex $l 0 2]"
        }
    }
    close $fp
}
if {[catch {::cd_main} e]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
puts "ufsar: done"
exit 0
