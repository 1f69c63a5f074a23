# Device rows

# Draw a row of devices sharing one diffusion with one gate each
#
# strips names the net of every strip, gates the net of every gate, and
# side says where the gate contacts go (above or below the row). Strips on
# the ring net are strapped over their contacts and left to the caller as
# rails, and the others are strapped out to the pad line on the side away
# from the gates. Returns the gates and strips as {net x}, the rails, the
# row's right end x1, the gate line yg and the pad line ystrip.
proc lemur::device_row {type w l x0 strips gates side ring} {
    variable rule
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        fail "a row of $nf gates needs [expr {$nf + 1}] strip nets, got [llength $strips]"
    }
    if {$side ni {above below}} {
        fail "the gates of a row go above or below it, got '$side'"
    }
    set row [fingers $type $w $l $nf $x0 0]
    set lh [expr {$rule(li_width) / 2.0}]
    set h [expr {$rule(li_pad_length) / 2.0}]
    set xs [dict get $row strips]
    set xg [dict get $row gates]
    if {$side eq "below"} {
        set yg [expr {-$rule(gate_bus_gap)}]
        set edge 0
        set ystrip [expr {$w + $rule(row_pin_gap)}]
        set from [dict get $row m0]
        set yend [expr {$ystrip + $rule(strap_overrun)}]
    } else {
        set yg [expr {$w + $rule(gate_bus_gap)}]
        set edge $w
        set ystrip [expr {-$rule(row_pin_gap)}]
        set from [dict get $row m1]
        set yend [expr {$ystrip - $rule(strap_overrun)}]
    }

    # contact every gate and join neighbours on one net
    set result [dict create gates {} strips {} rails {} x1 [dict get $row x1] yg $yg ystrip $ystrip]
    foreach x $xg net $gates {
        gate_contact $x $yg $edge $l
        rect locali [expr {$x - $h}] [expr {$yg - $lh}] [expr {$x + $h}] [expr {$yg + $lh}]
        dict lappend result gates [list $net $x]
    }
    for {set i 1} {$i < $nf} {incr i} {
        if {[lindex $gates $i] eq [lindex $gates $i-1]} {
            rect locali [lindex $xg $i-1] [expr {$yg - $lh}] [lindex $xg $i] [expr {$yg + $lh}]
        }
    }

    # strap the strips: rails over their contacts, the others out to the pad line
    foreach x $xs net $strips {
        if {$net eq $ring} {
            dict lappend result rails $x
            strap $x [dict get $row m0] [dict get $row m1]
            continue
        }
        strap $x $from $yend
        dict lappend result strips [list $net $x]
    }
    return $result
}

# Lift every strip of a row that is not a rail to a via2 pad
#
# Returns the pins as {net x y}.
proc lemur::row_strip_pins {row} {
    set y [dict get $row ystrip]
    set pins {}
    foreach strip [dict get $row strips] {
        lassign $strip net x
        via1 $x $y
        via2 $x $y
        lappend pins [list $net $x $y]
    }
    return $pins
}

# Lift the first gate of each gate net of a row to a via2 pad
#
# Returns the pins as {net x y}.
proc lemur::row_gate_pins {row} {
    set y [dict get $row yg]
    set pins {}
    set seen {}
    foreach gate [dict get $row gates] {
        lassign $gate net x
        if {$net in $seen} { continue }
        lappend seen $net
        mcon_at $x $y
        via1 $x $y
        via2 $x $y
        lappend pins [list $net $x $y]
    }
    return $pins
}
