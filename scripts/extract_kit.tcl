# Magic batch: R+C extraction of one kit standard cell, the same recipe as our cells
# (scripts/extract_rc.tcl), in the current folder.
# env: REPO, GDS (a GDS holding the cell, copied into the run folder), NAME (the cell).
# Writes NAME.mag and NAME_rc.spice (ports from the GDS pin labels).
proc ::ufsar_main {} {
global env
    uplevel #0 [list source $env(REPO)/scripts/extract_rc.tcl]
    set cellname $env(NAME)
    gds readonly true
    gds read $env(GDS)
    load $cellname
    select top cell
    extract path .
    ::ufsar::extract_rc $cellname
}
if {[catch {::ufsar_main} e]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
puts "ufsar: done"
exit 0
