# Thick-oxide drawing core

namespace eval lemur {
    variable grid 0.005
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}

    # Kinds of primitive, one for each kind file that generate.tcl sources
    variable kinds
    if {![info exists kinds]} { set kinds {} }

    # Design rules and drawing sizes in um. A value that comes from a rule of
    # the sky130 kit names the rule in brackets.
    variable rule
    # Devices
    set rule(minimum_width)       0.42  ;# least finger W of the kit's thick-oxide devices
    set rule(minimum_length)      0.50  ;# least L of a thick-oxide gate (poly.13)
    set rule(maximum_width)       100.0 ;# largest finger W the generators take
    set rule(maximum_length)      100.0 ;# largest L the generators take
    set rule(strip_width)         0.34  ;# source or drain strip between two gates, with its contacts
    set rule(gate_endcap)         0.13  ;# poly beyond the diffusion at both ends of a gate (poly.8)
    # Contacts
    set rule(contact_size)        0.17  ;# side of a licon, poly contact or mcon square (licon.1, ct.1)
    set rule(contact_pitch)       0.40  ;# contact row pitch; its 0.23 gap clears licon.2 (0.17) and ct.2 (0.19)
    set rule(mcon_shift)          0.2   ;# half a pitch: Magic cannot stack an mcon on a diffusion contact
    set rule(contact_inset)       0.145 ;# diffusion end to the first contact centre: half a contact and 0.06 (licon.5c)
    set rule(poly_pad)            0.33  ;# poly pad over a gate contact: the contact and 0.08 each side (licon.8a)
    set rule(mcon_enclosure)      0.06  ;# metal1 beyond an mcon on every side (met1.5)
    set rule(mcon_pad)            0.29  ;# side of the metal1 pad over an mcon: the contact and mcon_enclosure twice
    set rule(via_size)            0.26  ;# side of a via1 as Magic draws it (via.1a + 2 * via.4a)
    set rule(via_enclosure)       0.03  ;# metal1 and metal2 beyond a via1 (via.5a - via.4a)
    set rule(via2_size)           0.28  ;# side of a via2 as Magic draws it (via2.1a + 2 * via2.4)
    set rule(via2_pad)            0.38  ;# metal2 and metal3 pad over a via2, past met3.4 on every side
    set rule(via3_size)           0.32  ;# side of a via3 as Magic draws it (via3.1 + 2 * via3.4)
    set rule(via3_pad)            0.40  ;# metal3 and metal4 pad over a via3, past via3.5 on every side
    set rule(via4_size)           1.18  ;# side of a via4 as Magic draws it (via4.1 + 2 * via4.4)
    set rule(via4_pad)            1.60  ;# metal4 and metal5 pad over a via4: the least metal5 width (met5.1)
    set rule(stack_pad)           0.50  ;# metal3 or metal4 between two vias of a stack: the least area 0.24 um2 (met3.6, met4.4a)
    # Wires and buses
    set rule(li_width)            0.17  ;# local interconnect gate bus (li.1)
    set rule(li_pad_length)       0.34  ;# local interconnect along the bus over a lone gate contact
    set rule(metal1_width)        0.23  ;# metal1 strap: an mcon and 0.03 each side (met1.4)
    set rule(metal2_width)        0.30  ;# metal2 bus
    set rule(bus_pitch)           0.70  ;# centre to centre of two neighbouring metal2 buses
    set rule(gate_bus_gap)        0.40  ;# diffusion edge to the centre line of a row's gate contacts
    set rule(gate_bus_clearance)  0.40  ;# edge of a gate bus to the edge of the nearest metal2 bus
    set rule(strap_overrun)       0.15  ;# a strap's run past the centre of the via at its end
    # Device rows
    set rule(row_pin_gap)         0.60  ;# diffusion edge to the via pads of a row's lifted strips
    set rule(row_gap)             1.20  ;# diffusion of one row to the next in one ring
    set rule(row_ring_margin)     0.80  ;# a row's gate contacts and strip pads to the inner edge of its ring
    set rule(well_ring_gap)       1.20  ;# n-tap ring to a p-tap ring around it: the n-well 0.87 um clear of the p-tap
    # Guard rings
    set rule(tap_width)           0.41  ;# side of a ring's tap: a contact and 0.12 each side (licon.7)
    set rule(ring_margin)         0.45  ;# a cell's drawing to the inner edge of its enclosing ring
    set rule(ring_row_trim)       0.2   ;# right end of a bottom or top contact row: room for the mcon shift
    set rule(ring_side_start)     0.3   ;# inner bottom edge to the start of a left or right contact row, clear of the corner
    set rule(ring_side_end)       0.5   ;# end of a left or right contact row to the inner top edge: ring_side_start and the mcon shift
    set rule(well_overlap)        0.33  ;# n-well beyond an n-tap ring (diff/tap.19)
    # Poly resistors
    set rule(resistor_minimum_length) 0.5 ;# least xhigh_po body L (lmin of the kit's Magic device generator)
    set rule(resistor_head)       2.16  ;# poly contact beyond each end of a body (licon.1c + li.5)
    set rule(resistor_length_delta) 0.16 ;# Magic extracts a body as its drawn length and this
    set rule(resistor_spacing)    0.48  ;# resistor poly to other poly, diffusion or tap (poly.9)
    set rule(resistor_ring_margin) 0.5 ;# resistor poly to the inner edge of its ring, over poly.9
    set rule(resistor_track_gap)  0.5   ;# end of a head to the centre line of the first join track
}

# Snap a length in um to the manufacturing grid
proc lemur::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# Paint one rectangle in um
proc lemur::rect {layer x0 y0 x1 y1} {
    set x0 [snap $x0]; set y0 [snap $y0]; set x1 [snap $x1]; set y1 [snap $y1]
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Put a label on a layer at the centre of a rectangle
proc lemur::pin {net layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $net c $layer
    port make
}

# Stop with a clear message
proc lemur::fail {message} {
    error "lemur: $message"
}

# Check that a value is a number inside a range
proc lemur::number {name value {min ""} {max ""}} {
    if {![string is double -strict $value]} {
        fail "$name must be a number, got '$value'"
    }
    if {$min ne "" && $value < $min} {
        fail "$name is $value, below the least allowed $min"
    }
    if {$max ne "" && $value > $max} {
        fail "$name is $value, above the largest allowed $max"
    }
    return $value
}

# Check that a value is a whole number inside a range
proc lemur::count {name value {min 1} {max 1000}} {
    if {![string is integer -strict $value]} {
        fail "$name must be a whole number, got '$value'"
    }
    if {$value < $min || $value > $max} {
        fail "$name is $value, outside $min to $max"
    }
    return $value
}

# Check that a parameter dict holds exactly the named parameters
#
# The key kind, which names the primitive, may be there too.
proc lemur::parameters {kind params names} {
    if {[catch {dict size $params}]} {
        fail "$kind parameters must be a dict of names and values, got '$params'"
    }
    set takes "$kind takes [join $names {, }]"
    foreach name $names {
        if {![dict exists $params $name]} {
            fail "missing parameter '$name': $takes"
        }
    }
    foreach name [dict keys $params] {
        if {$name ne "kind" && $name ni $names} {
            fail "unknown parameter '$name': $takes"
        }
    }
}

# Kind of primitive named by a cell's parameter dict, which must be known
proc lemur::kind_of {params} {
    variable kinds
    if {[catch {dict size $params}]} {
        fail "parameters must be a dict of names and values, got '$params'"
    }
    if {![dict exists $params kind]} {
        fail "missing parameter 'kind': the primitive is one of [join $kinds {, }]"
    }
    set kind [dict get $params kind]
    if {$kind ni $kinds} {
        fail "unknown primitive '$kind', expected one of [join $kinds {, }]"
    }
    return $kind
}

# Check a device type and its W and L
proc lemur::check_device {type w l} {
    variable devices
    variable rule
    if {$type ni $devices} {
        fail "unknown device type '$type', expected one of [join $devices {, }]"
    }
    number "W" $w $rule(minimum_width) $rule(maximum_width)
    number "L" $l $rule(minimum_length) $rule(maximum_length)
}

# Tap of the guard ring around a device type: p-tap around an nfet
proc lemur::ring_tap {type} {
    return [expr {$type eq "nfet_g5v0d10v5" ? "ptap" : "ntap"}]
}

# Layer names of a device type
proc lemur::layers {type} {
    if {$type eq "nfet_g5v0d10v5"} {
        return {gate mvnfet diff mvndiff cont mvndc}
    }
    return {gate mvpfet diff mvpdiff cont mvpdc}
}

# Paint a row of fingers with shared diffusion
#
# The row starts at x0 with a source or drain strip, and the bottom edge of
# the diffusion lies at y0. Returns the x centres of the strips and gates.
proc lemur::fingers {type w l nf x0 y0} {
    variable rule
    array set layer [layers $type]
    set sd $rule(strip_width)
    set pitch [expr {$sd + $l}]
    set x1 [expr {$x0 + $nf * $pitch + $sd}]

    # paint the diffusion and the gates
    rect $layer(diff) $x0 $y0 $x1 [expr {$y0 + $w}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $pitch}]
        lappend strips [expr {$xs + $sd / 2.0}]
        if {$i < $nf} {
            set xg [expr {$xs + $sd}]
            rect poly $xg [expr {$y0 - $rule(gate_endcap)}] [expr {$xg + $l}] [expr {$y0 + $w + $rule(gate_endcap)}]
            rect $layer(gate) $xg $y0 [expr {$xg + $l}] [expr {$y0 + $w}]
            lappend gates [expr {$xg + $l / 2.0}]
        }
    }

    # put contacts, local interconnect and mcon on every strip
    set cy0 [expr {$y0 + $rule(contact_inset)}]
    set cy1 [expr {$y0 + $w - $rule(contact_inset)}]
    set half [expr {$rule(contact_size) / 2.0}]
    foreach xc $strips {
        cut_line $layer(cont) $xc $cy0 $xc $cy1
        set tops [cut_line mcon $xc $cy0 $xc $cy1 $rule(mcon_shift)]
        rect locali [expr {$xc - $half}] [expr {$y0 - 0.02}] [expr {$xc + $half}] [expr {[lindex $tops end] + $half}]
    }
    return [list strips $strips gates $gates x0 $x0 x1 $x1 y0 $y0 y1 [expr {$y0 + $w}] \
        m0 [expr {[lindex $tops 0] - $rule(mcon_pad) / 2.0}] m1 [expr {[lindex $tops end] + $rule(mcon_pad) / 2.0}]]
}

# Metal1 strap on a strip from ya to yb
proc lemur::strap {xc ya yb} {
    variable rule
    set mh [expr {$rule(metal1_width) / 2.0}]
    rect metal1 [expr {$xc - $mh}] $ya [expr {$xc + $mh}] $yb
}

# Poly contact on a gate, centred at (xc, yc), with the poly stub to the row edge
proc lemur::gate_contact {xc yc yedge l} {
    variable rule
    set pad [expr {max($rule(poly_pad), $l) / 2.0}]
    set half [expr {$rule(contact_size) / 2.0}]
    set lh [expr {$l / 2.0}]
    rect poly [expr {$xc - $lh}] $yedge [expr {$xc + $lh}] $yc
    rect poly [expr {$xc - $pad}] [expr {$yc - $rule(poly_pad) / 2.0}] [expr {$xc + $pad}] [expr {$yc + $rule(poly_pad) / 2.0}]
    rect pc [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# Contact between local interconnect and metal1 centred at (xc, yc)
proc lemur::mcon_at {xc yc} {
    variable rule
    set h [expr {$rule(contact_size) / 2.0}]
    rect mcon [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    set m [expr {$h + $rule(mcon_enclosure)}]
    rect metal1 [expr {$xc - $m}] [expr {$yc - $m}] [expr {$xc + $m}] [expr {$yc + $m}]
}

# Row of square contacts centred on the line (xa, ya)-(xb, yb)
#
# Squares of contact_size sit at contact_pitch, which clears both the licon
# and the mcon spacing, and the row is centred between its end points.
# Magic cannot stack mcon on a diffusion contact, so an mcon row is given a
# shift of half a pitch (mcon_shift) against the contact row below it.
proc lemur::cut_line {layer xa ya xb yb {shift 0}} {
    variable rule
    set pitch $rule(contact_pitch)
    set h [expr {$rule(contact_size) / 2.0}]
    set length [expr {hypot($xb - $xa, $yb - $ya)}]
    set n [expr {int(floor($length / $pitch + 1e-9)) + 1}]
    set used [expr {($n - 1) * $pitch}]
    set dx [expr {$length > 0 ? ($xb - $xa) / $length : 0}]
    set dy [expr {$length > 0 ? ($yb - $ya) / $length : 0}]
    set start [expr {($length - $used) / 2.0 + $shift}]
    set centres {}
    for {set i 0} {$i < $n} {incr i} {
        set d [expr {$start + $i * $pitch}]
        set xc [snap [expr {$xa + $dx * $d}]]
        set yc [snap [expr {$ya + $dy * $d}]]
        rect $layer [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
        lappend centres [expr {$dx == 0 ? $yc : $xc}]
    }
    return $centres
}

# Ground pad: metal3 and metal4 tied through vias and down to the metal2 plane
proc lemur::ground_pad {x0 y0 x1 y1} {
    rect metal3 $x0 $y0 $x1 $y1
    rect metal4 $x0 $y0 $x1 $y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set h [expr {min(0.3, (min($x1 - $x0, $y1 - $y0) - 0.2) / 2.0)}]
    rect via2 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    set h [expr {max($h, 0.16)}]
    rect via3 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}
