# Transmission-gate switch

# Check the parameters of a switch
proc lemur::check_tgate {wn wp l} {
    check_device nfet_g5v0d10v5 $wn $l
    check_device pfet_g5v0d10v5 $wp $l
}

# Draw one device of the switch with its ring, left edge of the ring at xr
#
# Returns the right edge of the ring. A and B are brought up on metal2 to
# the heights ya and yb, and the gate is brought out below on metal1.
proc lemur::tgate_half {type w l xr yA yB gate tap ringnet} {
    variable rule
    set inner 0.86
    set x0 [expr {$xr + 0.41 + $inner}]
    set row [fingers $type $w $l 1 $x0 0]
    lassign [dict get $row strips] xa xb
    set xg [lindex [dict get $row gates] 0]
    set m0 [dict get $row m0]

    # terminals up to the buses, gate down to its pin
    strap $xa $m0 [expr {$yA + 0.15}]
    via1 $xa $yA
    strap $xb $m0 [expr {$yB + 0.15}]
    via1 $xb $yB
    set yg -0.40
    gate_contact $xg $yg 0 $l
    rect locali [expr {$xg - 0.17}] [expr {$yg - 0.085}] [expr {$xg + 0.17}] [expr {$yg + 0.085}]
    mcon_at $xg $yg
    pin $gate metal1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]

    # ring around the device and its buses
    set x1 [expr {[dict get $row x1] + $inner}]
    set outer [ring [expr {$x0 - $inner}] [expr {$yg - 0.145 - $inner}] $x1 [expr {$yB + 0.18 + $inner}] $tap $ringnet]
    return [lindex $outer 2]
}

# Draw a transmission gate: the nfet in a p-tap ring, the pfet in an n-tap ring
proc lemur::tgate {wn wp l} {
    variable rule
    check_tgate $wn $wp $l
    set mh [expr {$rule(m2_w) / 2.0}]
    set w [expr {max($wn, $wp)}]
    set yA [expr {$w + 0.60}]
    set yB [expr {$yA + 0.70}]

    # halves: the gap keeps the n-tap 0.76 um and the n-well 0.13 um from the p-tap
    set right [tgate_half nfet_g5v0d10v5 $wn $l 0 $yA $yB GN ptap VSS]
    set start [expr {$right + 1.2}]
    set end [tgate_half pfet_g5v0d10v5 $wp $l $start $yA $yB GP ntap VDD]

    # terminal buses across both rings
    foreach {net y} [list A $yA B $yB] {
        rect metal2 0.9 [expr {$y - $mh}] [expr {$end - 0.9}] [expr {$y + $mh}]
        pin $net metal2 0.9 [expr {$y - 0.1}] 1.1 [expr {$y + 0.1}]
    }
}
