# High-resistance poly resistor

namespace eval lemur::resistor {
    namespace path ::lemur

    # Widths in um for which the kit has an xhigh_po model
    variable widths {0.35 0.69 1.41 2.85 5.73}
}

# Order of the bodies from left to right, one letter a body and - for a gap
#
# A single resistor is A repeated. A pair is ABBA repeated, which places both
# resistors on one centroid when each has an even count of bodies. With an
# odd count the last AB leaves B one pitch to the right, so one empty slot is
# put where it moves the bodies after it by exactly that pitch, as near the
# middle as possible (ABB-AAB for three bodies each).
proc lemur::resistor::pattern {bodies pair} {
    if {!$pair} {
        return [lrepeat $bodies A]
    }
    set order [lrange [concat {*}[lrepeat $bodies A B B A]] 0 [expr {2 * $bodies - 1}]]
    if {$bodies % 2 == 0} {
        return $order
    }

    # find the slot whose following bodies hold one more A than B
    set best ""
    for {set i 1} {$i < [llength $order]} {incr i} {
        set tail [lrange $order $i end]
        set excess [expr {[llength [lsearch -all $tail A]] - [llength [lsearch -all $tail B]]}]
        if {$excess == 1 && ($best eq "" || abs($i - $bodies) < abs($best - $bodies))} {
            set best $i
        }
    }
    if {$best eq ""} {
        fail "two resistors of $bodies body each cannot share a centroid, use two bodies or more"
    }
    return [linsert $order $best -]
}

# Check the parameters of a resistor, {width length bodies pair}, and return its pattern
#
# width is the body width and length the total body length of one resistor
# in um, bodies the count of straight bodies of one resistor and pair 0 for
# one resistor or 1 for two matched ones.
proc lemur::resistor::check {params} {
    variable widths
    variable ::lemur::rule
    variable ::lemur::grid
    parameters resistor $params {width length bodies pair}
    dict with params {}
    number "width" $width [lindex $widths 0]
    if {[lsearch -real $widths $width] < 0} {
        fail "width $width is not an xhigh_po width of the kit ([join $widths {, }])"
    }
    number "length" $length $rule(resistor_minimum_length)
    count "bodies" $bodies 1 100
    if {$pair ni {0 1}} {
        fail "pair is $pair, expected 0 (one resistor) or 1 (two matched resistors)"
    }

    # hold each body to whole grid steps and to the kit's least length
    set steps [expr {double($length) / $bodies / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "$bodies bodies do not divide the length $length onto the $grid um grid"
    }
    set body [expr {double($length) / $bodies}]
    if {$body < $rule(resistor_minimum_length) - 1e-9} {
        fail "body length [format %g $body] ($length over $bodies bodies) is below the least xhigh_po body length $rule(resistor_minimum_length)"
    }
    return [pattern $bodies $pair]
}

# Model name of a width
proc lemur::resistor::model {width} {
    return "sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $width]]"
}

# Length of one body, snapped to the grid
proc lemur::resistor::body_length {params} {
    return [snap [expr {[dict get $params length] / double([dict get $params bodies])}]]
}

# Joins of one resistor at each end, as {end left right}, and its two free ends
#
# The current runs up the first body, so the joins alternate top and bottom.
# Returns {joins} {first_slot first_end last_slot last_end}.
proc lemur::resistor::route {slots} {
    set joins {}
    set end top
    foreach left [lrange $slots 0 end-1] right [lrange $slots 1 end] {
        lappend joins [list $end $left $right]
        set end [expr {$end eq "top" ? "bottom" : "top"}]
    }
    return [list $joins [list [lindex $slots 0] bottom [lindex $slots end] $end]]
}

# Tracks of the joins at one end: a join takes the lowest track that no
# overlapping join holds
proc lemur::resistor::tracks {joins} {
    set last {}
    set placed {}
    foreach join [lsort -integer -index 1 $joins] {
        lassign $join end left right
        set track 0
        while {$track < [llength $last] && [lindex $last $track] >= $left} {
            incr track
        }
        if {$track == [llength $last]} {
            lappend last $right
        } else {
            lset last $track $right
        }
        lappend placed [list $left $right $track]
    }
    return [list $placed [llength $last]]
}

# Draw a resistor or a matched pair with its p-tap ring on B
#
# Each body is an xhigh_po strip with a poly contact head at both ends, and
# the heads are joined on metal2 tracks beyond the ends, reached by metal1
# stubs. A free end is brought out on its own stub to a via pad past the
# tracks.
proc lemur::resistor::draw {params} {
    variable ::lemur::rule
    set order [check $params]
    dict with params {}
    set pitch [expr {$width + $rule(resistor_spacing)}]
    set drawn [expr {[body_length $params] - $rule(resistor_length_delta)}]
    set head $rule(resistor_head)
    set half [expr {$width / 2.0}]
    set track_pitch $rule(bus_pitch)
    set mh [expr {$rule(metal2_width) / 2.0}]
    set vh [expr {$rule(via_size) / 2.0 + $rule(via_enclosure)}]

    # paint every body with its heads, contacts and metal1 over the heads
    set slots [dict create A {} B {}]
    foreach letter $order slot [lsearch -all $order *] {
        if {$letter eq "-"} { continue }
        dict lappend slots $letter $slot
        set xc [expr {$slot * $pitch}]
        set x0 [expr {$xc - $half}]
        set x1 [expr {$xc + $half}]
        rect xpolyres $x0 0 $x1 $drawn
        foreach {ya yb} [list [expr {-$head}] 0 $drawn [expr {$drawn + $head}]] {
            rect xpc $x0 $ya $x1 $yb
            rect metal1 $x0 $ya $x1 $yb
            cut_line mcon $xc [expr {$ya + 0.2}] $xc [expr {$yb - 0.2}]
        }
    }

    # gather the joins and free ends of each resistor
    set joins {}
    set ends {}
    foreach letter [expr {$pair ? {A B} : {A}}] {
        lassign [route [dict get $slots $letter]] own free
        lappend joins {*}$own
        lappend ends $letter $free
    }

    # place the centre lines of the tracks and the port pads at both ends
    set base(top) [expr {$drawn + $head + $rule(resistor_track_gap)}]
    set base(bottom) [expr {-$head - $rule(resistor_track_gap)}]
    set edge(top) [expr {$drawn + $head}]
    set edge(bottom) [expr {-$head}]
    set sign(top) 1
    set sign(bottom) -1
    foreach end {top bottom} {
        lassign [tracks [lsearch -all -inline -index 0 $joins $end]] placed count($end)
        foreach item $placed {
            lassign $item left right track
            set y [expr {$base($end) + $sign($end) * $track * $track_pitch}]
            foreach slot [list $left $right] {
                set xc [expr {$slot * $pitch}]
                strap $xc $edge($end) $y
                via1 $xc $y
            }
            rect metal2 [expr {$left * $pitch - $vh}] [expr {$y - $mh}] [expr {$right * $pitch + $vh}] [expr {$y + $mh}]
        }
    }

    # bring each free end out to a port pad past the tracks at its end
    foreach {letter free} $ends {
        lassign $free first first_end last last_end
        set names [expr {$pair ? [list P$letter N$letter] : {P N}}]
        foreach net $names slot [list $first $last] end [list $first_end $last_end] {
            set xc [expr {$slot * $pitch}]
            set y [expr {$base($end) + $sign($end) * $count($end) * $track_pitch}]
            strap $xc $edge($end) $y
            via1 $xc $y
            pin $net metal2 [expr {$xc - 0.1}] [expr {$y - 0.1}] [expr {$xc + 0.1}] [expr {$y + 0.1}]
        }
    }

    # enclose the bodies in the guard ring, clear of the resistor poly
    enclose ptap B $rule(resistor_ring_margin)
}

# Subcircuit lines: one device a body, in series through the nets J1, J2 ...
# (JA1 and JB1 ... of a pair), with the ring as the body terminal
proc lemur::resistor::netlist {cell params} {
    dict with params {}
    set model [model $width]
    set body [body_length $params]
    set lines [list [expr {$pair ? ".subckt $cell PA NA PB NB B" : ".subckt $cell P N B"}]]
    foreach letter [expr {$pair ? {A B} : {""}}] {
        set nets [list P$letter]
        for {set i 1} {$i < $bodies} {incr i} {
            lappend nets J$letter$i
        }
        lappend nets N$letter
        for {set i 1} {$i <= $bodies} {incr i} {
            lappend lines [format "XR%s%d %s %s B %s L=%g mult=1 m=1" $letter $i \
                [lindex $nets $i-1] [lindex $nets $i] $model $body]
        }
    }
    return $lines
}

# Ring of a resistor: a p-tap ring on B around the bodies
proc lemur::resistor::rings {params} {
    return {{B ptap devices}}
}
