# Thick-oxide drawing core

namespace eval lemur {
    variable grid 0.005
    variable rule
    array set rule {
        wmin        0.42
        lmin        0.50
        sd          0.34
        cont        0.17
        endcap      0.13
        pc_gap      0.30
        pc_pad      0.33
        li_w        0.17
        m1_w        0.23
        m2_w        0.30
        via         0.26
        m1_space    0.14
        m2_space    0.14
        tap_w       0.29
        tap_gap     0.40
        well_over   0.33
        ntap_gap    0.80
        maxw        100.0
        maxl        100.0
    }
    variable devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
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

# Check a device type and its W and L
proc lemur::check_device {type w l} {
    variable devices
    variable rule
    if {$type ni $devices} {
        fail "unknown device type '$type', expected one of [join $devices {, }]"
    }
    number "W" $w $rule(wmin) $rule(maxw)
    number "L" $l $rule(lmin) $rule(maxl)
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
    set sd $rule(sd)
    set pitch [expr {$sd + $l}]
    set x1 [expr {$x0 + $nf * $pitch + $sd}]

    # diffusion and gates
    rect $layer(diff) $x0 $y0 $x1 [expr {$y0 + $w}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + $i * $pitch}]
        lappend strips [expr {$xs + $sd / 2.0}]
        if {$i < $nf} {
            set xg [expr {$xs + $sd}]
            rect poly $xg [expr {$y0 - $rule(endcap)}] [expr {$xg + $l}] [expr {$y0 + $w + $rule(endcap)}]
            rect $layer(gate) $xg $y0 [expr {$xg + $l}] [expr {$y0 + $w}]
            lappend gates [expr {$xg + $l / 2.0}]
        }
    }

    # contacts, local interconnect and mcon on every strip
    set cy0 [expr {$y0 + 0.145}]
    set cy1 [expr {$y0 + $w - 0.145}]
    set half [expr {$rule(cont) / 2.0}]
    foreach xc $strips {
        cut_line $layer(cont) $xc $cy0 $xc $cy1
        set tops [cut_line mcon $xc $cy0 $xc $cy1 0.2]
        rect locali [expr {$xc - $half}] [expr {$y0 - 0.02}] [expr {$xc + $half}] [expr {[lindex $tops end] + $half}]
    }
    return [list strips $strips gates $gates x0 $x0 x1 $x1 y0 $y0 y1 [expr {$y0 + $w}] \
        m0 [expr {[lindex $tops 0] - 0.145}] m1 [expr {[lindex $tops end] + 0.145}]]
}

# Metal1 strap on a strip from ya to yb
proc lemur::strap {xc ya yb} {
    variable rule
    set mh [expr {$rule(m1_w) / 2.0}]
    rect metal1 [expr {$xc - $mh}] $ya [expr {$xc + $mh}] $yb
}

# Poly contact on a gate, centred at (xc, yc), with the poly stub to the row edge
proc lemur::gate_contact {xc yc yedge l} {
    variable rule
    set pad [expr {max($rule(pc_pad), $l) / 2.0}]
    set half [expr {$rule(cont) / 2.0}]
    set lh [expr {$l / 2.0}]
    rect poly [expr {$xc - $lh}] $yedge [expr {$xc + $lh}] $yc
    rect poly [expr {$xc - $pad}] [expr {$yc - $rule(pc_pad) / 2.0}] [expr {$xc + $pad}] [expr {$yc + $rule(pc_pad) / 2.0}]
    rect pc [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
}

# Via between metal1 and metal2 centred at (xc, yc)
proc lemur::via1 {xc yc} {
    variable rule
    set h [expr {$rule(via) / 2.0}]
    set p [expr {$h + 0.03}]
    rect metal1 [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect metal2 [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect via1 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# Contact between local interconnect and metal1 centred at (xc, yc)
proc lemur::mcon_at {xc yc} {
    variable rule
    set h [expr {$rule(cont) / 2.0}]
    rect mcon [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    set m [expr {$h + 0.06}]
    rect metal1 [expr {$xc - $m}] [expr {$yc - $m}] [expr {$xc + $m}] [expr {$yc + $m}]
}

# Row of square contacts centred on the line (xa, ya)-(xb, yb)
#
# Squares are 0.17 um at a pitch of 0.40 um, which clears both the licon and
# the mcon spacing, and the row is centred between its end points. Magic
# cannot stack mcon on a diffusion contact, so an mcon row is given a shift
# of half a pitch against the contact row below it.
proc lemur::cut_line {layer xa ya xb yb {shift 0}} {
    variable rule
    set pitch 0.40
    set h [expr {$rule(cont) / 2.0}]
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
