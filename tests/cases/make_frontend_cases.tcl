# Front-end layout with SUMP's grounded neighbour line taken away
#
# Run from the project root with
#   LEMUR_MAG=build/mag/frontend.mag LEMUR_OUT=DIR magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_frontend_cases.tcl
# It writes DIR/frontend_sump_unlined.mag, a flat copy of the built front
# end less the metal4 ground line right of SUMP's run, and prints the box
# it erased.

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

# flatten a copy, whose top-level labels keep their names
set name frontend_sump_unlined
flatten $name
load $name

# find the metal4 line 0.8 um right of the SUMP label, over its whole length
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

# erase it and save the case
box {*}$line
erase metal4
puts [format "case: erased metal4 from (%.3f, %.3f) to (%.3f, %.3f)" {*}[lmap v $line {expr {$v * $unit}}]]
save $name
quit -noprompt
