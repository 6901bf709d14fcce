# PCell check procs: defaults pass, off-grid values are corrected, bad values refused
# with a clear message. Pure Tcl (no Magic needed).
if {![info exists ::env(PDK_ROOT)] || ([info exists ::env(PDK)] && $::env(PDK) ne "sky130A") || ![file exists $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]} {
    puts "nokit"; exit 1
}
source tech/template.tcl
foreach f [lsort [glob pcells/*.tcl]] { source $f }
set fails 0
proc expect_ok {what script check} {
    if {[catch {uplevel #0 $script} r]} { puts "FAIL $what: refused: $r"; incr ::fails; return }
    if {![uplevel #0 [list apply [list r $check] $r]]} { puts "FAIL $what: got $r"; incr ::fails; return }
    puts "ok   $what"
}
proc expect_err {what script pattern} {
    if {![catch {uplevel #0 $script} r]} { puts "FAIL $what: accepted: $r"; incr ::fails; return }
    if {![string match $pattern $r]} { puts "FAIL $what: message '$r' !~ $pattern"; incr ::fails; return }
    puts "ok   $what: $r"
}
foreach dev {nfet_01v8 pfet_01v8 pfet_01v8_hvt} {
    expect_ok "$dev defaults" [list ::ufsar::${dev}_check {}] {expr {[dict get $r nf] == 1}}
    expect_ok "$dev off-grid w corrected" [list ::ufsar::${dev}_check {w 0.6512}] {expr {[dict get $r w] == 0.650}}
    expect_err "$dev w too small" [list ::ufsar::${dev}_check {w 0.30}] "*w = 0.30 is outside*"
    expect_err "$dev l too short" [list ::ufsar::${dev}_check {l 0.10}] "*l = 0.10 is outside*"
    expect_err "$dev nf zero" [list ::ufsar::${dev}_check {nf 0}] "*nf = 0 is outside*"
    expect_err "$dev nf not integer" [list ::ufsar::${dev}_check {nf 1.5}] "*not an integer*"
    expect_err "$dev contacts count" [list ::ufsar::${dev}_check {nf 2 contacts {1 1}}] "*needs 3 flags*"
    expect_err "$dev unknown key" [list ::ufsar::${dev}_check {width 1}] "*unknown parameter 'width'*"
}
expect_err "unknown device" {::ufsar::mos_check nfet_05v0 {}} "*unknown device*"
expect_ok "mos geometry nf=2, middle uncontacted" {::ufsar::mos_geometry [::ufsar::nfet_01v8_check {nf 2 contacts {1 0 1}}] 0 0} \
    {expr {abs([lindex [dict get $r cols] 1 1] - [lindex [dict get $r cols] 1 0] - 0.21) < 1e-6}}
foreach tap {ptap ntap} {
    expect_ok "$tap defaults" [list ::ufsar::${tap}_check {}] {expr {[dict get $r nx] == 1}}
    expect_err "$tap too short" [list ::ufsar::${tap}_check {h 0.2}] "*h = 0.2 is outside*"
    expect_err "$tap nx zero" [list ::ufsar::${tap}_check {nx 0}] "*nx = 0 is outside*"
}
expect_ok  "mcon defaults" {::ufsar::mcon_check {}} {expr {[dict get $r dir] eq "v"}}
expect_err "mcon bad dir" {::ufsar::mcon_check {dir x}} "*dir must be h or v*"
expect_err "polycon bad dir" {::ufsar::polycon_check {dir d}} "*dir must be h or v*"
expect_err "frame width off site" {::ufsar::frame_check 1.0} "*not a positive multiple*"
if {$fails} { puts "$fails PCell check cases failed"; exit 1 }
puts "PCell checks: all cases corrected or refused as expected"
