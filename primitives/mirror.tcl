# Interdigitated current mirror

namespace eval lemur::mirror {
    namespace path ::lemur
}

# Spread count items of one kind among other items as evenly as possible
proc lemur::mirror::spread {count other first second} {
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
proc lemur::mirror::pattern {ratio fingers} {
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

# Check the parameters of a mirror, {type w l ratio fingers}, and return its pattern
#
# type is the device type, w the finger W and l the L in um, ratio the N of
# the ratio 1:N and fingers the count of reference fingers.
proc lemur::mirror::check {params} {
    parameters mirror $params {type w l ratio fingers}
    dict with params {}
    check_device $type $w $l
    count "ratio" $ratio 1 16
    count "fingers" $fingers 2 64
    if {$fingers % 2 != 0} {
        fail "fingers is $fingers, the reference fingers come in pairs around a drain"
    }
    return [pattern $ratio $fingers]
}

# Draw an interdigitated mirror with its guard ring
#
# The gates of both devices share one bus above the row, which is tied to
# the reference drain D1. Dummy gates are tied to S below the row.
proc lemur::mirror::draw {params} {
    variable ::lemur::rule
    set order [check $params]
    dict with params {}
    set tap [ring_tap $type]
    set mh [expr {$rule(metal2_width) / 2.0}]
    set gap $rule(gate_bus_gap)
    set lh [expr {$rule(li_width) / 2.0}]
    set pad [expr {$rule(mcon_pad) / 2.0}]
    set over $rule(strap_overrun)

    # name the strip nets from left to right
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

    # place the buses
    set ya [expr {$w + $gap}]
    set yb [expr {-$gap}]
    set y(D1) [expr {$ya + $lh + $rule(gate_bus_clearance) + $mh}]
    set y(D2) [expr {$y(D1) + $rule(bus_pitch)}]
    set y(S) [expr {$yb - $lh - $rule(gate_bus_clearance) - $mh}]
    set xjoin [expr {$x0 - 0.6}]

    # contact the gates: working gates above, dummies below and tied to S
    for {set i 0} {$i < $nf} {incr i} {
        set xg [lindex $gates $i]
        if {$i == 0 || $i == $nf - 1} {
            gate_contact $xg $yb 0 $l
            set xs [expr {$i == 0 ? [lindex $strips 0] : [lindex $strips end]}]
            set h [expr {$rule(li_pad_length) / 2.0}]
            rect locali [expr {$xg - $h}] [expr {$yb - $lh}] [expr {$xg + $h}] [expr {$yb + $lh}]
            mcon_at $xg $yb
            rect metal1 [expr {min($xg, $xs) - $pad}] [expr {$yb - $pad}] [expr {max($xg, $xs) + $pad}] [expr {$yb + $pad}]
        } else {
            gate_contact $xg $ya $w $l
        }
    }
    rect locali [expr {$xjoin - $lh}] [expr {$ya - $lh}] [expr {[lindex $gates end-1] + 0.2}] [expr {$ya + $lh}]

    # strap the drains up to their buses and the sources down to the source bus
    set m0 [dict get $row m0]
    set m1 [dict get $row m1]
    foreach xs $strips net $nets {
        if {$net eq "S"} {
            strap $xs [expr {$y(S) - $over}] [expr {max($m1, $ya - 0.25)}]
            via1 $xs $y(S)
        } else {
            strap $xs $m0 [expr {$y($net) + $over}]
            via1 $xs $y($net)
        }
    }
    rect metal2 $x0 [expr {$y(S) - $mh}] $x1 [expr {$y(S) + $mh}]
    rect metal2 [expr {$xjoin - 0.16}] [expr {$y(D1) - $mh}] $x1 [expr {$y(D1) + $mh}]
    rect metal2 $x0 [expr {$y(D2) - $mh}] $x1 [expr {$y(D2) + $mh}]

    # tie the gate bus to the reference drain at the left
    mcon_at $xjoin $ya
    strap $xjoin [expr {$ya - $pad}] [expr {$y(D1) + $over}]
    via1 $xjoin $y(D1)

    # mark the ports and enclose the row in the guard ring
    foreach net {D1 D2 S} {
        pin $net metal2 [expr {$x1 - 0.3}] [expr {$y($net) - 0.1}] [expr {$x1 - 0.1}] [expr {$y($net) + 0.1}]
    }
    enclose $tap B
}

# Subcircuit lines of a mirror: reference, output and the two dummies on body B
proc lemur::mirror::netlist {cell params} {
    dict with params {}
    return [list \
        ".subckt $cell D1 D2 S B" \
        [device_line REF D1 D1 S B $type $w $l $fingers] \
        [device_line OUT D2 D1 S B $type $w $l [expr {$ratio * $fingers}]] \
        [device_line DUMMY S S S B $type $w $l 2]]
}

# Ring of a mirror: one ring on B around both devices
proc lemur::mirror::rings {params} {
    return [list [list B [ring_tap [dict get $params type]] devices]]
}

# Dummy row of a mirror: both ends of its one row on S
proc lemur::mirror::dummies {params} {
    set order [check $params]
    dict with params {}
    return [list [dict create type $type w $w l $l devices [expr {2 * [llength $order] + 2}] left S right S]]
}
