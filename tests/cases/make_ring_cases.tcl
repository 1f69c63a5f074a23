# Layouts for the ring and shield check tests
#
# Run from the project root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_ring_cases.tcl
# It writes the ring_*.mag and sense_*.mag files beside itself, which are
# committed with it.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. primitives generate.tcl]
set nfet nfet_g5v0d10v5

# Start a fresh cell
proc fresh {name} {
    load $name -silent
    select top cell
    erase *
}

# Save a cell beside this script
proc keep {name} {
    global here
    select top cell
    set back [pwd]
    cd $here
    save $name
    cd $back
}

# pair with its ring drawn, then the whole ring taken away again
fresh ring_deleted
rename lemur::enclose lemur::enclose_drawn
proc lemur::enclose {tap net {margin 0.45}} {}
lemur::ccpair::draw [dict create type $nfet w 1 l 0.5 fingers 4 rows 1]
rename lemur::enclose {}
rename lemur::enclose_drawn lemur::enclose
keep ring_deleted

# pair whose ring has a slit of one grid step in its right side
fresh ring_gap
lemur::ccpair::draw [dict create type $nfet w 1 l 0.5 fingers 4 rows 1]
select top cell
set unit [cif scale out]
lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
set slit [expr {$y1 - 0.41 - 0.2}]
box [expr {$x1 - 0.41}]um ${slit}um ${x1}um [expr {$slit + 0.005}]um
erase mvpsd
keep ring_gap

# ring whose bottom and right sides meet only at one corner
fresh ring_corner
set row [lemur::fingers $nfet 1 0.5 2 0 0]
set t 0.41
set cx0 -1.0; set cy0 -1.0; set cx1 [expr {[dict get $row x1] + 1.0}]; set cy1 2.0
foreach bar [list \
        [list [expr {$cx0 - $t}] [expr {$cy0 - $t}] $cx1 $cy0] \
        [list $cx1 $cy0 [expr {$cx1 + $t}] [expr {$cy1 + $t}]] \
        [list [expr {$cx0 - $t}] $cy1 [expr {$cx1 + $t}] [expr {$cy1 + $t}]] \
        [list [expr {$cx0 - $t}] [expr {$cy0 - $t}] $cx0 [expr {$cy1 + $t}]]] {
    lemur::rect mvpsd {*}$bar
}
foreach layer {locali metal1} {
    lemur::rect $layer [expr {$cx0 - $t}] [expr {$cy0 - $t}] [expr {$cx1 + $t}] $cy0
    lemur::rect $layer $cx1 [expr {$cy0 - $t}] [expr {$cx1 + $t}] [expr {$cy1 + $t}]
    lemur::rect $layer [expr {$cx0 - $t}] $cy1 [expr {$cx1 + $t}] [expr {$cy1 + $t}]
    lemur::rect $layer [expr {$cx0 - $t}] [expr {$cy0 - $t}] $cx0 [expr {$cy1 + $t}]
}
foreach {layer shift} {mvpsc 0 mcon 0.2} {
    lemur::cut_line $layer [expr {$cx0 + 0.3}] [expr {$cy0 - $t / 2}] [expr {$cx1 - 0.5}] [expr {$cy0 - $t / 2}] $shift
    lemur::cut_line $layer [expr {$cx1 + $t / 2}] [expr {$cy0 + 0.3}] [expr {$cx1 + $t / 2}] [expr {$cy1 - 0.5}] $shift
    lemur::cut_line $layer [expr {$cx0 + 0.3}] [expr {$cy1 + $t / 2}] [expr {$cx1 - 0.5}] [expr {$cy1 + $t / 2}] $shift
    lemur::cut_line $layer [expr {$cx0 - $t / 2}] [expr {$cy0 + 0.3}] [expr {$cx0 - $t / 2}] [expr {$cy1 - 0.5}] $shift
}
lemur::pin B metal1 [expr {$cx0 - $t}] [expr {$cy1}] $cx0 [expr {$cy1 + $t}]
keep ring_corner

# ring with nothing inside
fresh ring_empty
lemur::ring 0 0 4 3 ptap B
keep ring_empty

# pair with its ring and one more device outside the ring
fresh ring_outside
lemur::ccpair::draw [dict create type $nfet w 1 l 0.5 fingers 4 rows 1]
lemur::fingers $nfet 1 0.5 1 30 0
keep ring_outside

# SUMP on metal4 over a ground plane with grounded metal4 lines beside it;
# the variants drop its label, put a foreign wire beside it, let it run off
# the plane, or add a second SUMP piece that is not connected
foreach {name variant} {sense_ok ok sense_missing missing sense_neighbour neighbour sense_uncovered uncovered sense_split split} {
    fresh $name
    lemur::rect metal2 0 0 20 10
    lemur::pin VSS metal2 0 0 0.5 0.5
    set end [expr {$variant eq "uncovered" ? 22 : 18}]
    lemur::rect metal4 2 4.75 $end 5.25
    if {$variant ne "missing"} {
        lemur::pin SUMP metal4 2 4.75 2.5 5.25
    }
    foreach {y0 y1} {3.5 4.0 6.0 6.5} {
        if {$variant eq "neighbour" && $y0 == 6.0} {
            lemur::rect metal4 2 $y0 18 $y1
            lemur::pin X metal4 17 $y0 18 $y1
            continue
        }
        lemur::rect metal4 2 $y0 18 $y1
        lemur::ground_pad 18 [expr {$y0 - 0.25}] 19 [expr {$y1 + 0.25}]
    }
    # a second SUMP piece, not connected to the first, with a foreign wire beside it
    if {$variant eq "split"} {
        lemur::rect metal2 0 10 20 16
        lemur::rect metal4 2 12.75 18 13.25
        lemur::pin SUMP metal4 17.5 12.75 18 13.25
        lemur::rect metal4 2 13.75 18 14.25
        lemur::pin Y metal4 17 13.75 18 14.25
    }
    keep $name
}
quit -noprompt
