# Interdigitated current mirror

# Spread count items of one kind among other items as evenly as possible
proc lemur::spread {count other first second} {
    set total [expr {$count + $other}]
    set sequence {}
    set placed 0
    for {set i 0} {$i < $total} {incr i} {
        if {$placed < $count && ($i + 1) * $count >= ($placed + 0.5) * $total} {
            lappend sequence $first
            incr placed
        } else {
            lappend sequence $second
        }
    }
    return $sequence
}

# Order of reference (R) and output (O) finger pairs in the row
#
# The order is a palindrome, so both devices share one centroid. A middle
# pair is needed when a device has an odd count of pairs, and two such
# devices cannot both stand in the middle.
proc lemur::mirror_pattern {ratio fingers} {
    set ref [expr {$fingers / 2}]
    set out [expr {$ratio * $fingers / 2}]
    if {$ref % 2 == 1 && $out % 2 == 1} {
        fail "$fingers fingers at ratio 1:$ratio give an odd count of finger pairs to both devices, which no symmetric row can place"
    }
    set middle {}
    if {$ref % 2 == 1} { set middle R }
    if {$out % 2 == 1} { set middle O }
    set half [spread [expr {$ref / 2}] [expr {$out / 2}] R O]
    return [concat $half $middle [lreverse $half]]
}

# Check the parameters of a mirror and return its pattern
proc lemur::check_mirror {type w l ratio fingers} {
    check_device $type $w $l
    count "ratio" $ratio 1 16
    count "fingers" $fingers 2 64
    if {$fingers % 2 != 0} {
        fail "fingers is $fingers, the reference fingers come in pairs around a drain"
    }
    return [mirror_pattern $ratio $fingers]
}

# Draw an interdigitated mirror with its guard ring
#
# The gates of both devices share one bus above the row, which is tied to
# the reference drain D1. Dummy gates are tied to S below the row.
proc lemur::mirror {type w l ratio fingers} {
    variable rule
    set order [check_mirror $type $w $l $ratio $fingers]
    set tap [expr {$type eq "nfet_g5v0d10v5" ? "ptap" : "ntap"}]
    set mh [expr {$rule(m2_w) / 2.0}]
    set gap 0.40

    # strip nets from left to right
    set nets {S S}
    foreach unit $order {
        lappend nets [expr {$unit eq "R" ? "D1" : "D2"}] S
    }
    lappend nets S
    set nf [expr {2 * [llength $order] + 2}]
    set row [fingers $type $w $l $nf 0 0]
    set strips [dict get $row strips]
    set gates [dict get $row gates]
    set x0 [dict get $row x0]
    set x1 [dict get $row x1]

    # bus places
    set ya [expr {$w + $gap}]
    set yb [expr {-$gap}]
    set y(D1) [expr {$ya + 0.085 + 0.40 + $mh}]
    set y(D2) [expr {$y(D1) + 0.70}]
    set y(S) [expr {$yb - 0.085 - 0.40 - $mh}]
    set xjoin [expr {$x0 - 0.6}]

    # gate contacts: working gates above, dummies below and tied to S
    for {set i 0} {$i < $nf} {incr i} {
        set xg [lindex $gates $i]
        if {$i == 0 || $i == $nf - 1} {
            gate_contact $xg $yb 0 $l
            set xs [expr {$i == 0 ? [lindex $strips 0] : [lindex $strips end]}]
            rect locali [expr {$xg - 0.17}] [expr {$yb - 0.085}] [expr {$xg + 0.17}] [expr {$yb + 0.085}]
            mcon_at $xg $yb
            rect metal1 [expr {min($xg, $xs) - 0.145}] [expr {$yb - 0.145}] [expr {max($xg, $xs) + 0.145}] [expr {$yb + 0.145}]
        } else {
            gate_contact $xg $ya $w $l
        }
    }
    rect locali [expr {$xjoin - 0.085}] [expr {$ya - 0.085}] [expr {[lindex $gates end-1] + 0.2}] [expr {$ya + 0.085}]

    # straps: drains up to their buses, sources down to the source bus
    set m0 [dict get $row m0]
    set m1 [dict get $row m1]
    foreach xs $strips net $nets {
        if {$net eq "S"} {
            strap $xs [expr {$y(S) - 0.15}] [expr {max($m1, $ya - 0.25)}]
            via1 $xs $y(S)
        } else {
            strap $xs $m0 [expr {$y($net) + 0.15}]
            via1 $xs $y($net)
        }
    }
    rect metal2 $x0 [expr {$y(S) - $mh}] $x1 [expr {$y(S) + $mh}]
    rect metal2 [expr {$xjoin - 0.16}] [expr {$y(D1) - $mh}] $x1 [expr {$y(D1) + $mh}]
    rect metal2 $x0 [expr {$y(D2) - $mh}] $x1 [expr {$y(D2) + $mh}]

    # gate bus to the reference drain at the left
    mcon_at $xjoin $ya
    strap $xjoin [expr {$ya - 0.145}] [expr {$y(D1) + 0.15}]
    via1 $xjoin $y(D1)

    # ports and guard ring
    foreach net {D1 D2 S} {
        pin $net metal2 [expr {$x1 - 0.3}] [expr {$y($net) - 0.1}] [expr {$x1 - 0.1}] [expr {$y($net) + 0.1}]
    }
    enclose $tap B
}
