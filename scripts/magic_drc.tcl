# Magic batch: full DRC (drc style drc(full)) of a GDS top cell, flattened so that
# checks across cell boundaries (taps, wells, spacing) see the whole layout.
# env: GDS, TOP; writes drc.txt (total, then count per rule) and drc_boxes.txt (every
# error box) in the current folder.
proc ::ufsar_main {} {
    global env
    gds read $env(GDS)
    load $env(TOP)
    select top cell
    flatten -nolabels $env(TOP)_flat
    load $env(TOP)_flat
    select top cell
    # drc check covers only the box: the cell's bounding box alone would drop the error
    # tiles on its right and top edges (a too-narrow shape there), so check 1 um beyond it
    box grow c 1um
    drc style drc(full)
    drc check
    drc catchup
    set n 0; set lines {}
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        set b [lindex $boxes 0]
        lappend lines "$why: [llength $boxes] (first at [lmap v $b {format %.3f [expr {$v * [cif scale out]}]}] um)"
    }
    set fp [open drc.txt w]; puts $fp $n; foreach l $lines { puts $fp $l }; close $fp
    # every error box, one a line: x0 y0 x1 y1 (um) TAB message
    set fp [open drc_boxes.txt w]
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts $fp "[join [lmap v $b {format %.3f [expr {$v * [cif scale out]}]}] { }]\t$why" }
    }
    close $fp
    puts "magic drc(full) $env(TOP): $n"
}
if {[catch {::ufsar_main} e]} { puts stderr "ERROR: $::errorInfo"; exit 1 }
puts "ufsar: done"
exit 0
