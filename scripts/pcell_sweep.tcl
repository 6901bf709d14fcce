# Magic batch: every PCell drawn alone over a grid of parameters (tests/03_pcell_sweep.sh).
# Each instance is its own cell (MOS inside its own guard ring), placed on a grid in
# sweep_h; sweep_h is flattened to pcell_sweep for one DRC and one GDS. Writes, in the
# current folder:
#   instances.tsv   name kind device bad rule x0 y0 x1 y1 nf w l params (um, top coords)
#   pcell_sweep.gds the flat top cell pcell_sweep
#   magic_drc.tsv   rule x0 y0 x1 y1, drc(full) of pcell_sweep
#   <name>.spice    ext2spice of every MOS instance
# env: REPO
proc ::ufsar_main {} {
    global env
    uplevel #0 [list source $env(REPO)/tech/template.tcl]
    foreach f [lsort [glob $env(REPO)/pcells/*.tcl]] { uplevel #0 [list source $f] }

    # --- the grid of instances: {name kind device bad rule params}
    set list {}; set n 0
    # MOS: every W x L x nf (1..6) with every distinct contacts pattern of that nf
    foreach dev {nfet_01v8 pfet_01v8 pfet_01v8_hvt} {
        foreach w {0.42 1.00 5.00} { foreach l {0.15 0.50 1.00} { foreach nf {1 2 3 4 5 6} {
            set seen {}
            foreach pat $::ufsar::mos_patterns {
                set c [::ufsar::mos_contacts $pat $nf]
                if {$c in $seen} continue
                lappend seen $c
                lappend list [list m[incr n] mos $dev 0 - [list w $w l $l nf $nf contacts $pat]]
            }
        } } }
    }
    # rings: the smallest accepted, a default, a large one with wide pitches
    foreach dev {ptap_ring ntap_ring} {
        set d [::ufsar::${dev}_defaults]
        set pmax [expr {max([dict get $d licon_pitch], [dict get $d mcon_pitch])}]
        set small [::ufsar::snap [expr {2 * $pmax - [::ufsar::ring_band]}]]
        foreach p [list [list w $small h $small] {w 2.0 h 1.0} {w 6.0 h 4.0 licon_pitch 0.5 mcon_pitch 0.72}] {
            lappend list [list r[incr n] ring $dev 0 - $p]
        }
    }
    # via stacks: 1x1 .. 3x3 to met1, met2, met3
    foreach top {met1 met2 met3} {
        foreach r {1 2 3} { foreach c {1 2 3} {
            lappend list [list v[incr n] stack viastack 0 - [list rows $r cols $c top $top]]
        } }
    }
    # past the limits, painted without the check: both DRCs must flag the named rule
    lappend list [list bad_ring[incr n] ring ptap_ring 1 licon.2 {w 2.0 h 1.0 licon_pitch 0.335 mcon_pitch 0.36 well 1}]
    lappend list [list bad_stack[incr n] stack viastack 1 via2.2 {rows 2 cols 2 top met3 pitch 0.395 w 0 h 0}]

    # --- draw each instance in its own cell, origin inside it; record its box
    snap internal
    set bbox [dict create]
    foreach it $list {
        lassign $it name kind dev bad rule p
        file delete -force $name.mag
        load $name -force
        switch $kind {
            mos {
                set g [::ufsar::mos_draw $dev $p 0 0]
                set ylo [expr {min([dict get $g py0], [dict get $g lcy0])}]
                set yhi [expr {max([dict get $g py1], [dict get $g lcy1])}]
                set ring [expr {$dev eq "nfet_01v8" ? "ptap_ring" : "ntap_ring"}]
                set rg [::ufsar::ring_around $ring {} [dict get $g x0] $ylo [dict get $g x1] $yhi 0.35]
                set b [list [dict get $rg wx0] [dict get $rg wy0] [dict get $rg wx1] [dict get $rg wy1]]
            }
            ring {
                if {$bad} {
                    set rg [::ufsar::ring_paint $dev $p [::ufsar::ring_geometry $dev $p 0 0]]
                } else {
                    set rg [::ufsar::ring_draw $dev $p 0 0]
                }
                set b [list [dict get $rg wx0] [dict get $rg wy0] [dict get $rg wx1] [dict get $rg wy1]]
            }
            stack {
                if {$bad} {
                    set sg [::ufsar::viastack_paint [::ufsar::viastack_geometry $p 0 0]]
                } else {
                    set sg [::ufsar::viastack_draw $p 0 0]
                }
                set b {1e9 1e9 -1e9 -1e9}
                dict for {pad r} [dict get $sg pads] {
                    set b [list [expr {min([lindex $b 0], [lindex $r 0])}] [expr {min([lindex $b 1], [lindex $r 1])}] \
                                [expr {max([lindex $b 2], [lindex $r 2])}] [expr {max([lindex $b 3], [lindex $r 3])}]]
                }
            }
        }
        dict set bbox $name $b
        save $name
    }

    # --- place on rows (shelf packing), 2.5 um apart (nwell.2a 1.27 with room)
    set gap 2.5; set rowmax 300.0
    file delete -force sweep_h.mag
    load sweep_h -force
    set x 0.0; set y 0.0; set rowh 0.0
    set fp [open instances.tsv w]
    puts $fp "name\tkind\tdevice\tbad\trule\tx0\ty0\tx1\ty1\tnf\tw\tl\tparams"
    foreach it $list {
        lassign $it name kind dev bad rule p
        lassign [dict get $bbox $name] bx0 by0 bx1 by1
        set bw [expr {$bx1 - $bx0}]; set bh [expr {$by1 - $by0}]
        if {$x > 0 && $x + $bw > $rowmax} { set x 0.0; set y [expr {$y + $rowh + $gap}]; set rowh 0.0 }
        # child origin goes where its box's lower-left lands on (x, y)
        set ox [::ufsar::snap [expr {$x - $bx0}]]; set oy [::ufsar::snap [expr {$y - $by0}]]
        getcell $name child 0 0 parent [::ufsar::iu $ox] [::ufsar::iu $oy]
        select clear
        set tb [list [::ufsar::snap [expr {$ox + $bx0}]] [::ufsar::snap [expr {$oy + $by0}]] \
                     [::ufsar::snap [expr {$ox + $bx1}]] [::ufsar::snap [expr {$oy + $by1}]]]
        if {$kind eq "mos"} {
            set q [::ufsar::mos_check $dev $p]
            set e [list [dict get $q nf] [dict get $q w] [dict get $q l]]
        } else { set e {- - -} }
        puts $fp [join [concat [list $name $kind $dev $bad $rule] $tb $e [list $p]] \t]
        set x [expr {$x + $bw + $gap}]; set rowh [expr {max($rowh, $bh)}]
    }
    close $fp
    select top cell
    save sweep_h

    # --- extraction of every cell (hierarchical), ext2spice of each MOS instance
    extract path .
    extract all
    foreach it $list {
        lassign $it name kind
        if {$kind ne "mos"} continue
        load $name
        ext2spice lvs
        ext2spice cthresh infinite
        ext2spice -o $name.spice
    }

    # --- flat copy: one GDS, one drc(full)
    load sweep_h
    select top cell
    flatten -nolabels pcell_sweep
    load pcell_sweep
    select top cell
    gds write pcell_sweep.gds
    drc style drc(full)
    drc check
    drc catchup
    set s [cif scale out]
    set fp [open magic_drc.tsv w]; set nerr 0
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            incr nerr
            puts $fp "$why\t[join [lmap v $b {format %.3f [expr {$v * $s}]}] \t]"
        }
    }
    close $fp
    puts "ufsar: [llength $list] instances, magic drc(full) errors: $nerr"
}
if {[catch {::ufsar_main} e]} { puts stderr "ERROR: $::errorInfo"; exit 1 }
puts "ufsar: done"
exit 0
