# Front-end layouts whose SUMP run loses its grounded neighbour line
#
# Run from the project root with
#   LEMUR_MAG=build/mag/frontend.mag LEMUR_OUT=DIR magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_frontend_cases.tcl
# It writes two flat copies of the built front end into DIR and prints the
# box of the line it changed: frontend_sump_unlined.mag lacks the metal4
# ground line right of SUMP's run, and in frontend_sump_floating.mag that
# line is still drawn but has lost its vias to the ground plane.

proc case_fail {message} {
    puts stderr "case: $message"
    exit 1
}

set mag [file normalize $::env(LEMUR_MAG)]
set out [file normalize $::env(LEMUR_OUT)]
if {![file readable $mag]} {
    case_fail "no layout at $mag"
}
file mkdir $out
cd $out
load $mag -silent
set unit [cif scale out]

# Flatten a copy, whose top-level labels keep their names, and find the
# metal4 line 0.8 um right of the SUMP label over its whole length
proc case_copy {mag name unit} {
    load $mag -silent
    flatten $name
    load $name
    select clear
    if {[catch {goto SUMP}]} {
        case_fail "$mag has no label SUMP"
    }
    lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0 + 0.8}]
    set y [expr {($y0 + $y1) / 2.0}]
    box [expr {$x - 0.01}]um [expr {$y - 0.01}]um [expr {$x + 0.01}]um [expr {$y + 0.01}]um
    select chunk metal4
    set line [select bbox]
    select clear
    if {[llength $line] != 4} {
        case_fail "no metal4 line right of SUMP at ($x, $y)"
    }
    return [lmap v $line {expr {$v * $unit}}]
}

# erase the line
set line [case_copy $mag frontend_sump_unlined $unit]
box {*}[lmap v $line {string cat $v um}]
erase metal4
puts [format "case: frontend_sump_unlined lacks the metal4 from (%.3f, %.3f) to (%.3f, %.3f)" {*}$line]
save frontend_sump_unlined

# keep the line, less the vias of its pads at both ends
set line [case_copy $mag frontend_sump_floating $unit]
lassign $line x0 y0 x1 y1
set y0 [expr {$y0 - 1.0}]
set y1 [expr {$y1 + 1.0}]
box ${x0}um ${y0}um ${x1}um ${y1}um
erase via3
puts [format "case: frontend_sump_floating has no via3 from (%.3f, %.3f) to (%.3f, %.3f)" $x0 $y0 $x1 $y1]
save frontend_sump_floating
quit -noprompt
