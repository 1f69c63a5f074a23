# Common-centroid pair with dummies

namespace eval lemur::ccpair {
    namespace path ::lemur
}

# Order of the two devices over the finger pairs of each row
#
# A finger pair is two fingers of one device around a shared drain. With an
# even count of pairs per device in a row, every row is ABBA ABBA...; with an
# odd count, two rows are needed and the second row swaps A and B.
proc lemur::ccpair::pattern {fingers rows} {
    if {$rows ni {1 2}} {
        fail "rows is $rows, the pattern places one or two rows"
    }
    if {$fingers % (2 * $rows) != 0} {
        fail "$fingers fingers cannot be split into finger pairs over $rows row(s)"
    }
    set pairs [expr {$fingers / (2 * $rows)}]
    if {$pairs % 2 == 0} {
        set row [lrepeat [expr {$pairs / 2}] A B B A]
    } elseif {$rows == 2} {
        set row [lrepeat $pairs A B]
    } else {
        fail "$fingers fingers give an odd count of finger pairs, which needs two rows for a common centroid"
    }
    set row [concat {*}$row]
    set pattern [list $row]
    if {$rows == 2} {
        lappend pattern [string map {A B B A} $row]
    }
    return $pattern
}

# Check the parameters of a pair, {type w l fingers rows}, and return its pattern
#
# type is the device type, w the finger W and l the L in um, fingers the
# count of fingers of each device and rows the count of rows (1 or 2).
proc lemur::ccpair::check {params} {
    parameters ccpair $params {type w l fingers rows}
    dict with params {}
    check_device $type $w $l
    count "fingers" $fingers 2 64
    count "rows" $rows 1 4
    return [pattern $fingers $rows]
}

# Draw one row of the pair in its own frame and return the places of its buses
#
# The row frame has the diffusion from 0 to w. Below it lie the B gate bus
# and the source bus, above it the A gate bus and the two drain buses. The
# frame is turned upside down for the second row by the caller through ydir.
proc lemur::ccpair::draw_row {type w l order x0 ybase ydir} {
    variable ::lemur::rule
    set gap $rule(gate_bus_gap)
    set lh [expr {$rule(li_width) / 2.0}]
    set pad [expr {$rule(mcon_pad) / 2.0}]
    set units [llength $order]
    set nf [expr {2 * $units + 2}]

    # name the strip nets from left to right, dummies at both ends
    set nets {S S}
    set gatenets {DUMMY}
    foreach device $order {
        lappend nets D$device S
        lappend gatenets $device $device
    }
    lappend nets S
    lappend gatenets DUMMY

    # map frame y to layout y
    set y [list apply {{ybase ydir w v} {expr {$ydir > 0 ? $ybase + $v : $ybase + $w - $v}}} $ybase $ydir $w]
    set row [fingers $type $w $l $nf $x0 $ybase]
    set strips [dict get $row strips]
    set gates [dict get $row gates]

    # place the buses in the frame
    set top(gate) [expr {$w + $gap}]
    set top(DA) [expr {$top(gate) + $lh + $rule(gate_bus_clearance) + $rule(metal2_width) / 2.0}]
    set top(DB) [expr {$top(DA) + $rule(bus_pitch)}]
    set bottom(gate) [expr {-$gap}]
    set bottom(S) [expr {$bottom(gate) - $lh - $rule(gate_bus_clearance) - $rule(metal2_width) / 2.0}]
    set ya [{*}$y $top(gate)]
    set yb [{*}$y $bottom(gate)]

    # contact the gates: A towards the drain buses, B towards the source bus,
    # the left dummy with B and the right dummy with A
    set ia {}
    set ib {}
    for {set i 0} {$i < $nf} {incr i} {
        set xg [lindex $gates $i]
        set net [lindex $gatenets $i]
        if {$net eq "A" || ($net eq "DUMMY" && $i > 0)} {
            set yc $ya
            set edge [{*}$y $w]
        } else {
            set yc $yb
            set edge [{*}$y 0]
        }
        gate_contact $xg $yc $edge $l
        if {$net eq "A"} { lappend ia $xg }
        if {$net eq "B"} { lappend ib $xg }
        if {$net eq "DUMMY"} {
            set xs [expr {$i == 0 ? [lindex $strips 0] : [lindex $strips end]}]
            set h [expr {$rule(li_pad_length) / 2.0}]
            rect locali [expr {$xg - $h}] [expr {$yc - $lh}] [expr {$xg + $h}] [expr {$yc + $lh}]
            mcon_at $xg $yc
            rect metal1 [expr {min($xg, $xs) - $pad}] [expr {$yc - $pad}] [expr {max($xg, $xs) + $pad}] [expr {$yc + $pad}]
        }
    }

    # strap on metal1: drains to their buses, sources across the whole row
    set m0 [dict get $row m0]
    set m1 [dict get $row m1]
    set result [dict create strips $strips ia $ia ib $ib ya $ya yb $yb]
    foreach xs $strips net $nets {
        switch -- $net {
            DA - DB {
                set yend [{*}$y $top($net)]
                set ystart [expr {$ydir > 0 ? $m0 : $m1}]
                strap $xs $ystart [expr {$yend + $ydir * $rule(strap_overrun)}]
                via1 $xs $yend
                dict lappend result $net $xs
            }
            S {
                dict lappend result S $xs
            }
        }
    }
    foreach key {DA DB S} {
        dict set result y$key [{*}$y [expr {$key eq "S" ? $bottom(S) : $top($key)}]]
    }
    dict set result m0 $m0
    dict set result m1 $m1
    dict set result x0 [dict get $row x0]
    dict set result x1 [dict get $row x1]
    return $result
}

# Draw a common-centroid pair with its guard ring
proc lemur::ccpair::draw {params} {
    variable ::lemur::rule
    set pattern [check $params]
    dict with params {}
    set tap [ring_tap $type]
    set mh [expr {$rule(metal2_width) / 2.0}]
    set lh [expr {$rule(li_width) / 2.0}]
    set pad [expr {$rule(mcon_pad) / 2.0}]
    set over $rule(strap_overrun)

    # draw the rows; the second row is turned over so that both share the DB bus
    set first [draw_row $type $w $l [lindex $pattern 0] 0 0 1]
    set rowlist [list $first]
    if {$rows == 2} {
        set ybase2 [expr {2 * [dict get $first yDB] - $w}]
        lappend rowlist [draw_row $type $w $l [lindex $pattern 1] 0 $ybase2 -1]
    }
    set x0 [dict get $first x0]
    set x1 [dict get $first x1]
    set xleft [expr {$x0 - 1.2}]
    set xjoin [expr {$x0 - 0.6}]
    set xright [expr {$x1 + 0.6}]

    # run the source straps through every row to the source bus below the first row
    set ys [dict get $first yS]
    set last [lindex $rowlist end]
    set ytop [expr {[dict get $last [expr {$rows == 2 ? "yb" : "ya"}]] + $pad}]
    foreach xs [dict get $first S] {
        strap $xs [expr {$ys - $over}] $ytop
        via1 $xs $ys
    }
    rect metal2 $x0 [expr {$ys - $mh}] $x1 [expr {$ys + $mh}]

    # lay the drain buses over the whole row and join DA between rows on metal1 at the left
    foreach row $rowlist {
        foreach net {DA DB} {
            set yd [dict get $row y$net]
            set xa [expr {$net eq "DA" && $rows == 2 ? $xleft - 0.16 : $x0}]
            rect metal2 $xa [expr {$yd - $mh}] $x1 [expr {$yd + $mh}]
        }
    }
    if {$rows == 2} {
        set ya1 [dict get $first yDA]
        set ya2 [dict get [lindex $rowlist end] yDA]
        via1 $xleft $ya1
        via1 $xleft $ya2
        strap $xleft [expr {$ya1 - $over}] [expr {$ya2 + $over}]
    }

    # lay the gate buses on local interconnect, A joined at the left and B at the right
    foreach row $rowlist {
        set ya [dict get $row ya]
        set yb [dict get $row yb]
        set ia [dict get $row ia]
        set ib [dict get $row ib]
        rect locali $xjoin [expr {$ya - $lh}] [expr {[lindex $ia end] + 0.2}] [expr {$ya + $lh}]
        rect locali [expr {[lindex $ib 0] - 0.2}] [expr {$yb - $lh}] $xright [expr {$yb + $lh}]
    }
    set yalist [lmap row $rowlist {dict get $row ya}]
    set yblist [lmap row $rowlist {dict get $row yb}]
    rect locali [expr {$xjoin - $lh}] [expr {[tcl::mathfunc::min {*}$yalist] - $lh}] [expr {$xjoin + $lh}] [expr {[tcl::mathfunc::max {*}$yalist] + $lh}]
    rect locali [expr {$xright - $lh}] [expr {[tcl::mathfunc::min {*}$yblist] - $lh}] [expr {$xright + $lh}] [expr {[tcl::mathfunc::max {*}$yblist] + $lh}]
    set yga [lindex $yalist 0]
    set ygb [lindex $yblist 0]
    mcon_at $xjoin $yga
    mcon_at $xright $ygb

    # mark the ports
    pin GA metal1 [expr {$xjoin - $pad}] [expr {$yga - $pad}] [expr {$xjoin + $pad}] [expr {$yga + $pad}]
    pin GB metal1 [expr {$xright - $pad}] [expr {$ygb - $pad}] [expr {$xright + $pad}] [expr {$ygb + $pad}]
    foreach net {DA DB} {
        set yd [dict get $first y$net]
        set xd [lindex [dict get $first $net] end]
        pin $net metal2 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
    }
    pin S metal2 $x0 [expr {$ys - 0.1}] [expr {$x0 + 0.2}] [expr {$ys + 0.1}]

    # enclose everything drawn so far in the guard ring
    enclose $tap B
}

# Subcircuit lines of a pair: devices A and B and the dummies, all on body B
proc lemur::ccpair::netlist {cell params} {
    dict with params {}
    return [list \
        ".subckt $cell DA DB GA GB S B" \
        [device_line A DA GA S B $type $w $l $fingers] \
        [device_line B DB GB S B $type $w $l $fingers] \
        [device_line DUMMY S S S B $type $w $l [expr {2 * $rows}]]]
}

# Ring of a pair: one ring on B around both devices
proc lemur::ccpair::rings {params} {
    return [list [list B [ring_tap [dict get $params type]] devices]]
}

# Dummy rows of a pair, bottom row first: both ends of every row on S
proc lemur::ccpair::dummies {params} {
    set pattern [check $params]
    dict with params {}
    return [lmap order $pattern {
        dict create type $type w $w l $l devices [expr {2 * [llength $order] + 2}] left S right S
    }]
}
