# The one R+C extraction recipe for simulation netlists, shared by our cells
# (scripts/build_cell.tcl) and the kit cells they are compared with
# (scripts/extract_kit.tcl), so both sides are extracted the same way.
# ::ufsar::extract_rc CELLNAME: the cell must be loaded and the current edit cell;
# writes CELLNAME.ext (with resistance), .sim, .nodes, .res.ext and CELLNAME_rc.spice
# in the extract path (set by the caller).
namespace eval ::ufsar {}
proc ::ufsar::extract_rc {cellname} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cellname\_rc.spice
    extract no resistance
}
