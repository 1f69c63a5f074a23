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

# Draw a via stack from li to metal4 centred at (xc, yc), with metal1 and
# metal2 pads of half-width low and metal3 and metal4 pads of half-width high
proc via_stack {xc yc low high} {
    foreach {layer half} [list mcon 0.17 via1 0.15 via2 0.2 via3 0.2 metal1 $low metal2 $low metal3 $high metal4 $high] {
        lemur::rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    }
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
# SUMP on metal4 taken down a via stack to a local-interconnect landing in a
# hole of a grounded metal1 plane; the variants shrink the landing so that
# the pads above hang over the hole, or leave a metal1 run of SUMP with no
# ground below it under its own metal2
foreach {name variant} {sense_stack ok sense_stack_overhang overhang sense_stack_chain chain} {
    fresh $name
    if {$variant eq "chain"} {
        lemur::rect metal1 0 9 1 10
        lemur::pin VSS metal1 0 9 0.5 9.5
        lemur::rect metal1 2 4.8 15 5.2
        lemur::rect via1 14.5 4.85 14.8 5.15
        lemur::rect metal2 2 4.8 15 5.2
        lemur::pin SUMP metal2 2 4.8 2.5 5.2
        keep $name
        continue
    }
    foreach bar {{0 0 20 4.5} {0 5.5 20 10} {0 4.5 14.5 5.5} {15.5 4.5 20 5.5}} {
        lemur::rect metal1 {*}$bar
    }
    lemur::pin VSS metal1 0 0 0.5 0.5
    set h [expr {$variant eq "ok" ? 0.6 : 0.25}]
    lemur::rect locali [expr {15 - $h}] [expr {5 - $h}] [expr {15 + $h}] [expr {5 + $h}]
    via_stack 15 5 0.3 0.4
    lemur::rect metal4 2 4.8 14.6 5.2
    lemur::pin SUMP metal4 2 4.8 2.5 5.2
    keep $name
}
# SUMP on metal4 over a grounded metal2 plane with X routed against it; the
# variants put X between SUMP and the plane, under the stack's metal3 pad,
# over SUMP's metal1, one layer down just outside SUMP's edge, or bridge SUMP
# on metal5 over X on metal4
foreach {name variant} {sense_between between sense_under_pad under_pad sense_over over sense_beside_below beside_below sense_metal5 metal5} {
    fresh $name
    if {$variant ni {under_pad over}} {
        lemur::rect metal2 -2 -3 22 4
        lemur::pin VSS metal2 -2 -3 -1.5 -2.5
    }
    switch $variant {
        between {
            lemur::rect metal4 0 0 20 1
            lemur::pin SUMP metal4 0 0 0.5 1
            lemur::rect metal3 5 0.25 15 0.75
            lemur::pin X metal3 5 0.25 5.5 0.75
        }
        beside_below {
            lemur::rect metal4 0 0 20 1
            lemur::pin SUMP metal4 0 0 0.5 1
            lemur::rect metal3 0 1.2 20 1.7
            lemur::pin X metal3 0 1.2 0.5 1.7
        }
        under_pad {
            # stack in a hole of a grounded metal1 plane, with X on metal2
            # 0.15 um from the metal2 pad and under the metal3 pad
            lemur::rect metal1 -2 -3 22 1.46
            lemur::rect metal1 -2 2.54 22 4
            lemur::rect metal1 -2 1.46 11.46 2.54
            lemur::rect metal1 12.54 1.46 22 2.54
            lemur::pin VSS metal1 -2 -3 -1.5 -2.5
            lemur::rect locali 11.35 1.35 12.65 2.65
            via_stack 12 2 0.4 0.65
            lemur::rect metal4 0 1.6 11.35 2.4
            lemur::pin SUMP metal4 0 1.6 0.5 2.4
            lemur::rect metal2 4 0.8 12.5 1.45
            lemur::pin X metal2 4 0.8 4.5 1.45
        }
        over {
            # SUMP's metal1 over a grounded li plane, with X on metal2 over it
            lemur::rect locali -2 -3 22 4
            lemur::pin VSS locali -2 -3 -1.5 -2.5
            lemur::rect metal1 0 0 20 0.6
            lemur::pin SUMP metal1 0 0 0.5 0.6
            lemur::rect metal2 0 0 20 0.6
            lemur::pin X metal2 19.5 0 20 0.6
        }
        metal5 {
            lemur::rect metal4 0 0 22.2 22.2
            lemur::pin X metal4 0 0 0.5 0.5
            lemur::rect metal5 -2 10.6 24.2 12.2
            lemur::pin SUMP metal5 -2 10.6 -1.5 12.2
        }
    }
    keep $name
}

# SUMP as the top plate of a MiM unit whose bottom plate is X, leaving over
# the grounded metal2 plane; the variant carries X on under the exit
foreach {name variant} {sense_capacitor ok sense_capacitor_exit exit} {
    fresh $name
    lemur::rect metal2 2 -1 10 4.28
    lemur::pin VSS metal2 9.5 -1 10 -0.5
    lemur::rect metal3 0 0 3.28 3.28
    lemur::pin X metal3 0 0 0.1 0.1
    lemur::rect mimcap 0.14 0.14 3.14 3.14
    lemur::rect mimcc 0.5 0.5 2.78 2.78
    lemur::rect metal4 0.24 0.24 3.04 3.04
    lemur::rect metal4 3.04 1.39 9 1.89
    lemur::pin SUMP metal4 8.5 1.39 9 1.89
    if {$variant eq "exit"} {
        lemur::rect metal3 3.28 1.14 9 2.14
    }
    keep $name
}

# SUMP with a via stack and a local-interconnect run beside a foreign one;
# the metal of SUMP passes, and only its li lies beside PHI1
fresh sense_li_run
lemur::rect metal2 -2 -3 32 -0.3
lemur::rect metal2 -2 0.9 32 4
lemur::rect metal2 -2 -0.3 -0.3 0.9
lemur::rect metal2 0.9 -0.3 32 0.9
lemur::pin VSS metal2 -2 -3 -1.5 -2.5
lemur::rect locali 0 0 30 0.6
via_stack 0.3 0.3 0.3 0.3
lemur::rect metal4 0.6 0 10 0.6
lemur::pin SUMP metal4 9.5 0 10 0.6
lemur::rect locali 2 0.8 30 1.2
lemur::pin PHI1 locali 29.5 0.8 30 1.2
keep sense_li_run

# SUMP on metal4 over a ground plane, lined by a grounded metal4 line 0.3 um
# off each side; the variants drop the upper line, start it 1.1 um or 0.9 um
# past the run's end, leave it unconnected, or cut it for a stub of SUMP
# that leaves upward, 0.6 um clear of the stub on each side
foreach {name variant} {lined_ok ok lined_missing missing lined_short short lined_near near lined_floating floating lined_stub stub} {
    fresh $name
    lemur::rect metal2 0 0 20 10
    lemur::pin VSS metal2 0 0 0.5 0.5
    lemur::rect metal4 2 4.75 18 5.25
    lemur::pin SUMP metal4 2 4.75 2.5 5.25

    # lower line
    lemur::rect metal4 2 4.0 19.5 4.45
    lemur::ground_pad 18.5 3.75 19.5 4.7

    # upper line
    switch $variant {
        missing { }
        short - near {
            set start [expr {$variant eq "short" ? 3.1 : 2.9}]
            lemur::rect metal4 $start 5.55 19.5 6.0
            lemur::ground_pad 18.5 5.3 19.5 6.25
        }
        floating {
            lemur::rect metal4 2 5.55 18 6.0
        }
        stub {
            lemur::rect metal4 9.75 5.25 10.25 7.5
            lemur::rect metal4 0.5 5.55 9.15 6.0
            lemur::ground_pad 0.5 5.3 1.5 6.25
            lemur::rect metal4 10.85 5.55 19.5 6.0
            lemur::ground_pad 18.5 5.3 19.5 6.25
        }
        default {
            lemur::rect metal4 2 5.55 19.5 6.0
            lemur::ground_pad 18.5 5.3 19.5 6.25
        }
    }
    keep $name
}
quit -noprompt
