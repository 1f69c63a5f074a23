# Tap guard ring

# Layers of a ring's tap
proc lemur::ring_layers {tap} {
    switch -- $tap {
        ptap { return {diff mvpsd cont mvpsc} }
        ntap { return {diff mvnsd cont mvnsc} }
        default { fail "unknown tap type '$tap', expected ptap or ntap" }
    }
}

# Check the parameters of a ring
proc lemur::check_ring {width height tap} {
    ring_layers $tap
    number "inner width" $width 1.0 1000
    number "inner height" $height 1.0 1000
}

# Paint a closed tap ring around the inner box (x0, y0)-(x1, y1)
#
# The tap is contacted along every side and strapped on metal1. An n-tap ring
# also paints the n-well over itself and the whole inner area. Returns the
# outer box.
proc lemur::ring {x0 y0 x1 y1 tap net} {
    variable rule
    array set layer [ring_layers $tap]
    set t 0.41
    set ox0 [expr {$x0 - $t}]; set oy0 [expr {$y0 - $t}]
    set ox1 [expr {$x1 + $t}]; set oy1 [expr {$y1 + $t}]

    # four sides of tap, local interconnect and metal1
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]]
    foreach side $sides {
        rect $layer(diff) {*}$side
        rect locali {*}$side
        rect metal1 {*}$side
    }

    # contacts along the centre line of each side
    set c [expr {$t / 2.0}]
    foreach contact [list $layer(cont) mcon] shift {0 0.2} {
        cut_line $contact [expr {$ox0 + $c}] [expr {$oy0 + $c}] [expr {$ox1 - $c - 0.2}] [expr {$oy0 + $c}] $shift
        cut_line $contact [expr {$ox0 + $c}] [expr {$oy1 - $c}] [expr {$ox1 - $c - 0.2}] [expr {$oy1 - $c}] $shift
        cut_line $contact [expr {$ox0 + $c}] [expr {$y0 + 0.3}] [expr {$ox0 + $c}] [expr {$y1 - 0.5}] $shift
        cut_line $contact [expr {$ox1 - $c}] [expr {$y0 + 0.3}] [expr {$ox1 - $c}] [expr {$y1 - 0.5}] $shift
    }

    if {$tap eq "ntap"} {
        set w $rule(well_over)
        rect nwell [expr {$ox0 - $w}] [expr {$oy0 - $w}] [expr {$ox1 + $w}] [expr {$oy1 + $w}]
    }

    pin $net metal1 $ox0 $oy0 $ox1 $y0
    return [list $ox0 $oy0 $ox1 $oy1]
}

# Paint a ring around everything in the cell, clear of it by margin
proc lemur::enclose {tap net {margin 0.45}} {
    select top cell
    set unit [cif scale out]
    lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
    return [ring [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}] $tap $net]
}
