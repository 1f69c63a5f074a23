# Phase driver layout

source [file join [file dirname [file dirname [file normalize [info script]]]] primitives generate.tcl]

# Floorplan, bottom to top:
#
#   VSS rail   bottom side of the p-tap ring, B and T leave the cell across it
#   nfets      MN1 | MN2 sharing a VSS source, gate contacts and B run above
#   pfets      MP1 | MP2 sharing a VDD source, gate contacts and B run below,
#              in the n-well of the n-tap ring
#   VDD rail   top side of the n-tap ring, IN enters the cell across it

namespace eval phase_driver {
    namespace path ::lemur

    # devices and drawing sizes in um
    variable size
    array set size {
        nfet_width  1.0
        pfet_width  2.0
        length      0.5
        wire_width  0.20
        bus_drop    0.50
        ring_gap    1.20
    }

    variable manifest [dict create \
        rings {{VSS ptap devices} {VDD ntap devices}} \
        sense {} ground {VSS} driven {} lined {} pairs {}]
}

# A length in um on the manufacturing grid, as a short number
proc phase_driver::um {value} {
    return [expr {round($value / $::lemur::grid) * round($::lemur::grid * 1000) / 1000.0}]
}

# Draw one row of both inverters' devices with its gate contacts and B run
#
# The strips carry B, the rail and T from left to right, the gates IN and B.
# side says where the gate contacts and the B run go, toward the other row.
proc phase_driver::row {type w x0 y0 side} {
    variable size
    variable ::lemur::rule
    set l $size(length)
    set row [fingers $type $w $l 2 $x0 $y0]
    lassign [dict get $row strips] xb xrail xt
    lassign [dict get $row gates] xin xgate
    set m0 [dict get $row m0]
    set m1 [dict get $row m1]
    set sign [expr {$side eq "above" ? 1 : -1}]
    set edge [expr {$side eq "above" ? $y0 + $w : $y0}]
    set yg [expr {$edge + $sign * $rule(gate_bus_gap)}]
    set yb [expr {$yg + $sign * $size(bus_drop)}]
    set run [expr {$rule(metal1_width) / 2.0}]
    set pad [expr {$rule(via_size) / 2.0 + $rule(via_enclosure)}]

    # contact both gates and take IN up to metal2
    set h [expr {$rule(li_pad_length) / 2.0}]
    set lh [expr {$rule(li_width) / 2.0}]
    foreach x [list $xin $xgate] {
        gate_contact $x $yg $edge $l
        rect locali [expr {$x - $h}] [expr {$yg - $lh}] [expr {$x + $h}] [expr {$yg + $lh}]
        mcon_at $x $yg
    }
    via1 $xin $yg

    # join the B drain and the B gate on a metal1 run past the gate contacts
    strap $xb [expr {min($m0, $yb - $run)}] [expr {max($m1, $yb + $run)}]
    strap $xgate $yg $yb
    rect metal1 $xb [expr {$yb - $run}] $xgate [expr {$yb + $run}]
    via1 $xrail $yb

    # strap T and take it up to metal2 at the middle of the row
    strap $xt $m0 $m1
    set ymid [expr {$y0 + $w / 2.0}]
    via1 $xt $ymid

    return [dict create xin $xin xrail $xrail xt $xt yg $yg yb $yb ymid $ymid m0 $m0 m1 $m1 \
        top [expr {max($yb + $pad, $y0 + $w + $rule(gate_endcap))}]]
}

# Draw the cell phase_driver and return its size, box, ports and manifest
proc phase_driver::build {} {
    variable size
    variable manifest
    variable ::lemur::rule
    set tap $rule(tap_width)
    set margin $rule(ring_margin)
    set well $rule(well_overlap)
    set wire [expr {$size(wire_width) / 2.0}]
    set pad [expr {$rule(via_size) / 2.0 + $rule(via_enclosure)}]

    load phase_driver -silent
    select top cell
    erase *
    erase labels

    # place the rings' inner boxes from the cell's lower-left corner
    set ring_x0 [expr {$well + $tap}]
    set x0 [expr {$ring_x0 + $margin}]
    set ny0 [expr {$tap + $margin + $rule(gate_endcap)}]

    # draw the nfet row and its p-tap ring on VSS
    set nrow [row nfet_g5v0d10v5 $size(nfet_width) $x0 $ny0 above]
    set ring_x1 [expr {$x0 + 2 * ($rule(strip_width) + $size(length)) + $rule(strip_width) + $margin}]
    set ptop [expr {[dict get $nrow top] + $margin}]
    ring $ring_x0 $tap $ring_x1 $ptop ptap VSS
    strap [dict get $nrow xrail] [expr {$tap - 0.2}] [dict get $nrow m1]

    # draw the pfet row and its n-tap ring on VDD, ring_gap above the p-tap ring
    set nbottom [expr {$ptop + $tap + $size(ring_gap) + $tap}]
    set py0 [expr {$nbottom + $margin + $pad + $size(bus_drop) + $rule(gate_bus_gap)}]
    set prow [row pfet_g5v0d10v5 $size(pfet_width) $x0 $py0 below]
    set ntop [expr {[dict get $prow top] + $margin}]
    ring $ring_x0 $nbottom $ring_x1 $ntop ntap VDD
    strap [dict get $prow xrail] [dict get $prow m0] [expr {$ntop + 0.2}]

    # run both rails out to the cell's sides
    set width [expr {$ring_x1 + $tap + $well}]
    set height [expr {$ntop + $tap + $well}]
    rect metal1 0 0 $width $tap
    rect metal1 0 $ntop $width [expr {$ntop + $tap}]

    # run IN down from the top edge to both gate contacts
    set xin [dict get $nrow xin]
    rect metal2 [expr {$xin - $wire}] [dict get $nrow yg] [expr {$xin + $wire}] $height

    # run B and T from the pfet row down to the bottom edge
    set xb [dict get $nrow xrail]
    set xt [dict get $nrow xt]
    rect metal2 [expr {$xb - $wire}] 0 [expr {$xb + $wire}] [dict get $prow yb]
    rect metal2 [expr {$xt - $wire}] 0 [expr {$xt + $wire}] [dict get $prow ymid]

    # Replace the rings' own labels, which sit on their bottom sides, with one
    # label a port on the shape that the level above connects to.
    select top cell
    erase labels
    set ports [dict create \
        VDD [list metal1 0 $ntop $width [expr {$ntop + $tap}]] \
        VSS [list metal1 0 0 $width $tap] \
        IN [list metal2 [expr {$xin - $wire}] [expr {$ntop + $tap}] [expr {$xin + $wire}] $height] \
        B [list metal2 [expr {$xb - $wire}] 0 [expr {$xb + $wire}] $tap] \
        T [list metal2 [expr {$xt - $wire}] 0 [expr {$xt + $wire}] $tap]]
    dict for {net shape} $ports {
        pin $net {*}$shape
    }
    set ports [dict map {net shape} $ports {
        list [lindex $shape 0] {*}[lmap v [lrange $shape 1 end] {um $v}]
    }]

    select top cell
    set unit [cif scale out]
    set box [lmap v [box values] {um [expr {$v * $unit}]}]
    lassign $box bx0 by0 bx1 by1
    return [dict create size [list [um [expr {$bx1 - $bx0}]] [um [expr {$by1 - $by0}]]] box $box \
        ports $ports manifest $manifest]
}
