# Tap guard ring
#
# The ring drawing itself (lemur::ring_layers, lemur::ring, lemur::enclose)
# is shared: every primitive with devices encloses them in a ring.

namespace eval lemur::guardring {
    namespace path ::lemur
}

# Layers of a ring's tap
proc lemur::ring_layers {tap} {
    switch -- $tap {
        ptap { return {diff mvpsd cont mvpsc} }
        ntap { return {diff mvnsd cont mvnsc} }
        default { fail "unknown tap type '$tap', expected ptap or ntap" }
    }
}

# Paint a closed tap ring around the inner box (x0, y0)-(x1, y1)
#
# The tap is contacted along every side and strapped on metal1. An n-tap ring
# also paints the n-well over itself and the whole inner area. Returns the
# outer box.
proc lemur::ring {x0 y0 x1 y1 tap net} {
    variable rule
    array set layer [ring_layers $tap]
    set t $rule(tap_width)
    set ox0 [expr {$x0 - $t}]; set oy0 [expr {$y0 - $t}]
    set ox1 [expr {$x1 + $t}]; set oy1 [expr {$y1 + $t}]

    # paint four sides of tap, local interconnect and metal1
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    foreach side $sides {
        rect $layer(diff) {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # put contacts along the centre line of each side; the mcon rows are
    # shifted by half a pitch, so every row is trimmed to keep them on the side
    set c [expr {$t / 2.0}]
    set trim $rule(ring_row_trim)
    set start $rule(ring_side_start)
    set end $rule(ring_side_end)
    foreach contact [list $layer(cont) mcon] shift [list 0 $rule(mcon_shift)] {
        cut_line $contact [expr {$ox0 + $c}] [expr {$oy0 + $c}] [expr {$ox1 - $c - $trim}] [expr {$oy0 + $c}] $shift
        cut_line $contact [expr {$ox0 + $c}] [expr {$oy1 - $c}] [expr {$ox1 - $c - $trim}] [expr {$oy1 - $c}] $shift
        cut_line $contact [expr {$ox0 + $c}] [expr {$y0 + $start}] [expr {$ox0 + $c}] [expr {$y1 - $end}] $shift
        cut_line $contact [expr {$ox1 - $c}] [expr {$y0 + $start}] [expr {$ox1 - $c}] [expr {$y1 - $end}] $shift
    }

    # cover an n-tap ring and its inside with n-well
    if {$tap eq "ntap"} {
        set w $rule(well_overlap)
        rect nwell [expr {$ox0 - $w}] [expr {$oy0 - $w}] [expr {$ox1 + $w}] [expr {$oy1 + $w}]
    }

    pin $net metal1 $ox0 $oy0 $ox1 $y0
    return [list $ox0 $oy0 $ox1 $oy1]
}

# Paint a ring around everything in the cell, clear of it by margin
#
# The margin is ring_margin of the rule table unless given.
proc lemur::enclose {tap net {margin ""}} {
    variable rule
    if {$margin eq ""} { set margin $rule(ring_margin) }
    select top cell
    set unit [cif scale out]
    lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
    return [ring [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}] $tap $net]
}

# Check the parameters of a bare ring: {width height tap}
#
# width and height are the inner size in um, tap is ptap or ntap.
proc lemur::guardring::check {params} {
    parameters guardring $params {width height tap}
    dict with params {}
    ring_layers $tap
    number "inner width" $width 1.0 1000
    number "inner height" $height 1.0 1000
}

# Draw a bare ring on net B with its inner box at the origin
proc lemur::guardring::draw {params} {
    check $params
    dict with params {}
    ring 0 0 $width $height $tap B
}

# Subcircuit lines of a bare ring
proc lemur::guardring::netlist {cell params} {
    return [list ".subckt $cell B"]
}

# Ring of a bare ring, which holds no device
proc lemur::guardring::rings {params} {
    return [list [list B [dict get $params tap] bare]]
}
