# Vias and via stacks

# Paint a square cut with square pads on the metals below and above it
proc lemur::cut_square {cut size pad lower upper xc yc} {
    set h [expr {$size / 2.0}]
    set p [expr {$pad / 2.0}]
    rect $lower [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect $upper [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect $cut [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# Via between metal1 and metal2 centred at (xc, yc)
proc lemur::via1 {xc yc} {
    variable rule
    set pad [expr {$rule(via_size) + 2 * $rule(via_enclosure)}]
    cut_square via1 $rule(via_size) $pad metal1 metal2 $xc $yc
}

# Via between metal2 and metal3 centred at (xc, yc)
proc lemur::via2 {xc yc} {
    variable rule
    cut_square via2 $rule(via2_size) $rule(via2_pad) metal2 metal3 $xc $yc
}

# Via between metal3 and metal4 centred at (xc, yc)
proc lemur::via3 {xc yc} {
    variable rule
    cut_square via3 $rule(via3_size) $rule(via3_pad) metal3 metal4 $xc $yc
}

# Via between metal4 and metal5 centred at (xc, yc)
proc lemur::via4 {xc yc} {
    variable rule
    cut_square via4 $rule(via4_size) $rule(via4_pad) metal4 metal5 $xc $yc
}

# Stack of vias centred at (xc, yc) from one metal up to a higher one
#
# A metal3 or metal4 pad between two vias of the stack is drawn to the least
# area, because nothing else may join it. The pads at both ends are the
# caller's to join to its wiring.
proc lemur::via_stack {xc yc from to} {
    variable rule
    set metals {metal1 metal2 metal3 metal4 metal5}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    if {$first < 0 || $last < 0 || $first >= $last} {
        fail "a via stack runs up from one of [join [lrange $metals 0 end-1] {, }] to a higher metal, got $from to $to"
    }

    # pad the inner metals to their least area
    set h [expr {$rule(stack_pad) / 2.0}]
    foreach metal [lrange $metals $first+1 $last-1] {
        if {$metal in {metal3 metal4}} {
            rect $metal [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
        }
    }

    # cut every via on the way up
    for {set level [expr {$first + 1}]} {$level <= $last} {incr level} {
        via$level $xc $yc
    }
}
