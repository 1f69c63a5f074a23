# Layouts for the dummy check tests
#
# Run from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_dummy_cases.tcl
# It writes the dummy_*.mag files beside itself, which are committed with it,
# or into the folder LEMUR_OUT when that is set.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. primitives generate.tcl]
set out $here
if {[info exists ::env(LEMUR_OUT)]} { set out [file normalize $::env(LEMUR_OUT)] }

# Start a fresh cell
proc fresh {name} {
    load $name -silent
    select top cell
    erase *
}

# Save a cell into the output folder
proc keep {name} {
    global out
    select top cell
    set back [pwd]
    cd $out
    save $name
    cd $back
}

# Draw a generated cell and return its rows of fingers, bottom row first
proc draw_cell {cell} {
    set params [dict get $lemur::cells $cell]
    set ::drawn {}
    rename lemur::fingers lemur::fingers_drawn
    proc lemur::fingers {args} {
        set row [lemur::fingers_drawn {*}$args]
        lappend ::drawn [list [dict get $row y0] $row]
        return $row
    }
    try {
        lemur::[dict get $params kind]::draw $params
    } finally {
        rename lemur::fingers {}
        rename lemur::fingers_drawn lemur::fingers
    }
    return [lmap entry [lsort -real -index 0 $::drawn] {lindex $entry 1}]
}

# Erase the layers in a box given in um
proc clear {layers x0 y0 x1 y1} {
    box [lemur::snap $x0]um [lemur::snap $y0]um [lemur::snap $x1]um [lemur::snap $y1]um
    foreach layer $layers {
        erase $layer
    }
}

# Take the poly and the poly contact off an end dummy and leave its diffusion
proc remove_dummy {cell row side} {
    variable ::lemur::rule
    set params [dict get $lemur::cells $cell]
    array set layer [lemur::layers [dict get $params type]]
    set gates [dict get $row gates]
    set xg [lindex $gates [expr {$side eq "left" ? 0 : "end"}]]
    set half [expr {max($rule(poly_pad), [dict get $params l]) / 2.0}]
    set reach [expr {$rule(gate_bus_gap) + $rule(poly_pad)}]
    set y0 [dict get $row y0]
    set y1 [dict get $row y1]
    clear [list pc poly $layer(gate)] [expr {$xg - $half}] [expr {$y0 - $reach}] [expr {$xg + $half}] [expr {$y1 + $reach}]
    lemur::rect $layer(diff) [expr {$xg - $half}] $y0 [expr {$xg + $half}] $y1
}

# remove the lower row's right dummy of ccpair_medium and the left dummy of mirror_p_ratio1
foreach {cell rownumber side} {ccpair_medium 0 right mirror_p_ratio1 0 left} {
    fresh dummy_removed_$cell
    set rows [draw_cell $cell]
    remove_dummy $cell [lindex $rows $rownumber] $side
    keep dummy_removed_$cell
}

# keep ccpair_small as generated
fresh dummy_ok
draw_cell ccpair_small
keep dummy_ok

# move the left dummy gate of ccpair_small from S to GB
#
# The mcon between its gate pad and the metal1 tie to S is taken off, and the
# B gate bus on local interconnect is run on to the pad.
fresh dummy_wrong_net
set row [lindex [draw_cell ccpair_small] 0]
set gates [dict get $row gates]
set yb [expr {[dict get $row y0] - $lemur::rule(gate_bus_gap)}]
set half [expr {$lemur::rule(contact_size) / 2.0}]
set xd [lindex $gates 0]
clear mcon [expr {$xd - $half}] [expr {$yb - $half}] [expr {$xd + $half}] [expr {$yb + $half}]
set params [dict get $lemur::cells ccpair_small]
set order [lindex [lemur::ccpair::pattern [dict get $params fingers] [dict get $params rows]] 0]
set xb [lindex $gates [expr {1 + 2 * [lsearch $order B]}]]
set lh [expr {$lemur::rule(li_width) / 2.0}]
lemur::rect locali $xd [expr {$yb - $lh}] $xb [expr {$yb + $lh}]
keep dummy_wrong_net
quit -noprompt
