# Transmission-gate switch

namespace eval lemur::tgate {
    namespace path ::lemur
}

# Check the parameters of a switch: {wn wp l}
#
# wn and wp are the W of the nfet and of the pfet, l the L of both, in um.
proc lemur::tgate::check {params} {
    parameters tgate $params {wn wp l}
    dict with params {}
    check_device nfet_g5v0d10v5 $wn $l
    check_device pfet_g5v0d10v5 $wp $l
}

# Draw one device of the switch with its ring, left edge of the ring at xr
#
# Returns the right edge of the ring. A and B are brought up on metal2 to
# the heights ya and yb, and the gate is brought out below on metal1.
proc lemur::tgate::draw_half {type w l xr yA yB gate tap ringnet} {
    variable ::lemur::rule
    set inner 0.86
    set x0 [expr {$xr + $rule(tap_width) + $inner}]
    set row [fingers $type $w $l 1 $x0 0]
    lassign [dict get $row strips] xa xb
    set xg [lindex [dict get $row gates] 0]
    set m0 [dict get $row m0]
    set lh [expr {$rule(li_width) / 2.0}]
    set over $rule(strap_overrun)

    # bring the terminals up to the buses and the gate down to its pin
    strap $xa $m0 [expr {$yA + $over}]
    via1 $xa $yA
    strap $xb $m0 [expr {$yB + $over}]
    via1 $xb $yB
    set yg [expr {-$rule(gate_bus_gap)}]
    gate_contact $xg $yg 0 $l
    set h [expr {$rule(li_pad_length) / 2.0}]
    rect locali [expr {$xg - $h}] [expr {$yg - $lh}] [expr {$xg + $h}] [expr {$yg + $lh}]
    mcon_at $xg $yg
    pin $gate metal1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]

    # enclose the device and its buses in the ring
    set x1 [expr {[dict get $row x1] + $inner}]
    set outer [ring [expr {$x0 - $inner}] [expr {$yg - $rule(mcon_pad) / 2.0 - $inner}] $x1 [expr {$yB + 0.18 + $inner}] $tap $ringnet]
    return [lindex $outer 2]
}

# Draw a transmission gate: the nfet in a p-tap ring, the pfet in an n-tap ring
proc lemur::tgate::draw {params} {
    variable ::lemur::rule
    check $params
    dict with params {}
    set mh [expr {$rule(metal2_width) / 2.0}]
    set w [expr {max($wn, $wp)}]
    set yA [expr {$w + 0.60}]
    set yB [expr {$yA + $rule(bus_pitch)}]

    # draw the halves; the gap keeps the n-tap 0.76 um and the n-well 0.13 um from the p-tap
    set right [draw_half nfet_g5v0d10v5 $wn $l 0 $yA $yB GN ptap VSS]
    set start [expr {$right + 1.2}]
    set end [draw_half pfet_g5v0d10v5 $wp $l $start $yA $yB GP ntap VDD]

    # run the terminal buses across both rings
    foreach {net y} [list A $yA B $yB] {
        rect metal2 0.9 [expr {$y - $mh}] [expr {$end - 0.9}] [expr {$y + $mh}]
        pin $net metal2 0.9 [expr {$y - 0.1}] 1.1 [expr {$y + 0.1}]
    }
}

# Subcircuit lines of a switch: the nfet with body VSS, the pfet with body VDD
proc lemur::tgate::netlist {cell params} {
    dict with params {}
    return [list \
        ".subckt $cell A B GN GP VDD VSS" \
        [device_line N A GN B VSS nfet_g5v0d10v5 $wn $l 1] \
        [device_line P A GP B VDD pfet_g5v0d10v5 $wp $l 1]]
}

# Rings of a switch: a p-tap ring on VSS and an n-tap ring on VDD
proc lemur::tgate::rings {params} {
    return {{VSS ptap devices} {VDD ntap devices}}
}
