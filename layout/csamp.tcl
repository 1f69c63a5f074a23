# Charge-steering amplifier layout

source [file join [file dirname [file dirname [file normalize [info script]]]] primitives generate.tcl]

# Floorplan, bottom to top, mirrored about the axis x = 0 where it can be:
#
#   caps       C3 C1 | C2 C4, bottom plates on VSS joined by a metal3 strip
#   channel 3  tracks of XZ, YZ, OUTP, OUTN and VSS
#   resistors  R_T1, R_Z (A on X, B on Y, interdigitated), R_CM and its segments
#   channel 2  tracks of the tails, the R_CM taps and RSTB
#   devices    reset pfets (n-tap ring in a p-tap ring), M3/M4 pair, tail and trim nfets
#   channel 1  tracks of X, Y and the enable and trim gates
#   pair       C_M (INP, Y) | M1/M2 pair | C_M (INN, X)
#
# Every net but INP and INN is routed the same way: a metal3 drop from each
# pin to the net's metal2 track in its channel. VSS has a track in every
# channel, joined by a metal3 spine left of the cell.

namespace eval csamp {
    namespace path ::lemur

    # routing sizes in um
    variable size
    array set size {
        track_width   0.30
        track_pitch   0.80
        channel_edge  0.60
        band_gap      1.00
        drop_width    0.30
        via2          0.28
        via2_pad      0.38
        via3          0.32
        via3_pad      0.40
        metal3_space  0.30
        block_gap     2.00
        cap           22.2
        cap_margin    0.14
        coupling      3.0
        cap_clear     1.34
    }

    # common-centroid pairs: the scratch block, the name and the tail net
    variable pairs {
        pair1 {name M1M2 tail T1 params {kind ccpair type nfet_g5v0d10v5 w 0.8 l 20 fingers 4 rows 2}}
        pair2 {name M3M4 tail T2 params {kind ccpair type nfet_g5v0d10v5 w 2 l 1 fingers 4 rows 1}}
    }

    # nets of each channel, top track first
    variable channels {
        1 {VSS X Y EN CM0 CM1 CM2}
        2 {VSS RSTB T1 T2 N1 N2 N3 T1R T2R}
        3 {VSS OUTP OUTN XZ YZ}
    }

    # resistors, with the nets of their ends
    variable resistors {
        rz   {kind resistor width 0.35 length 90 bodies 3 pair 1}
        rt1  {kind resistor width 0.35 length 90 bodies 3 pair 0}
        rcm0 {kind resistor width 0.35 length 76 bodies 4 pair 0}
        rcm1 {kind resistor width 0.35 length 4 bodies 2 pair 0}
        rcm2 {kind resistor width 0.35 length 8 bodies 2 pair 0}
        rcm3 {kind resistor width 0.35 length 16 bodies 2 pair 0}
    }
    variable ends {
        rz   {PA X NA XZ PB Y NB YZ}
        rt1  {P T1 N T1R}
        rcm0 {P T2 N N1}
        rcm1 {P N1 N N2}
        rcm2 {P N2 N N3}
        rcm3 {P N3 N T2R}
    }

    # pins of every routed net, as {x y}, each a metal3 pad
    variable pins [dict create]
    variable blocks [dict create]
}

# Paint a via2 with its metal2 and metal3 pads centred at (xc, yc)
proc csamp::via2 {xc yc} {
    variable size
    set h [expr {$size(via2) / 2.0}]
    set p [expr {$size(via2_pad) / 2.0}]
    rect metal2 [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect metal3 [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect via2 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# Paint a via3 with its metal3 and metal4 pads centred at (xc, yc)
proc csamp::via3 {xc yc} {
    variable size
    set h [expr {$size(via3) / 2.0}]
    set p [expr {$size(via3_pad) / 2.0}]
    rect metal3 [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect metal4 [expr {$xc - $p}] [expr {$yc - $p}] [expr {$xc + $p}] [expr {$yc + $p}]
    rect via3 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# Record a routed pin whose metal3 pad is drawn at (x, y)
proc csamp::pin_at {net x y} {
    variable pins
    dict lappend pins $net [list [snap $x] [snap $y]]
}

# Bring a metal1 or metal2 point up to a metal3 pin
proc csamp::land {net layer x y} {
    if {$layer eq "metal1"} {
        via1 $x $y
    }
    via2 $x $y
    pin_at $net $x $y
}

# Draw a block in its own cell and return its bounding box and port places
#
# The labels of the block are read and then erased, because the nets of the
# amplifier name them afresh.
proc csamp::block {name labels body} {
    variable blocks
    set cell csamp_$name
    load $cell -silent
    select top cell
    erase *
    uplevel 1 $body
    set unit [cif scale out]
    set ports [dict create]
    select top cell
    set bbox [lmap v [box values] {expr {$v * $unit}}]
    foreach label $labels {
        goto $label
        lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
        dict set ports $label [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    select top cell
    erase labels
    dict set blocks $name [dict create cell $cell bbox $bbox ports $ports]
    return [dict get $blocks $name]
}

# Place a block with its bounding box's lower-left corner at (x, y)
#
# Returns the block's offset, which maps its own frame into the amplifier.
proc csamp::place {name x y} {
    variable blocks
    set block [dict get $blocks $name]
    lassign [dict get $block bbox] bx0 by0
    set dx [snap [expr {$x - $bx0}]]
    set dy [snap [expr {$y - $by0}]]
    load csamp -silent
    box ${dx}um ${dy}um ${dx}um ${dy}um
    getcell [dict get $block cell] child 0 0
    flatten -doinplace [dict get $block cell]_0
    dict set blocks $name offset [list $dx $dy]
    puts [format "placed %s at (%.3f, %.3f)" $name $x $y]
    return [list $dx $dy]
}

# Place of a block's port in the amplifier
proc csamp::port_of {name port} {
    variable blocks
    set block [dict get $blocks $name]
    lassign [dict get $block offset] dx dy
    lassign [dict get $block ports $port] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Bounding box of a placed block in the amplifier
proc csamp::box_of {name} {
    variable blocks
    set block [dict get $blocks $name]
    lassign [dict get $block offset] dx dy
    lassign [dict get $block bbox] x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Draw a row of devices sharing one diffusion with one gate each
#
# strips names the net of every strip, gates the net of every gate, and
# side says where the gate contacts go (above or below the row). Strips on
# the ring net are strapped to the ring's side opposite the gates, the
# others brought to metal3 pins on that side. Returns the pins and the
# extent of the drawing.
proc csamp::device_row {type w l x0 strips gates side ring} {
    variable ::lemur::rule
    set nf [llength $gates]
    set row [fingers $type $w $l $nf $x0 0]
    set lh [expr {$rule(li_width) / 2.0}]
    set h [expr {$rule(li_pad_length) / 2.0}]
    set xs [dict get $row strips]
    set xg [dict get $row gates]
    if {$side eq "below"} {
        set yg [expr {-$rule(gate_bus_gap)}]
        set edge 0
        set ystrip [expr {$w + 0.6}]
        set from [dict get $row m0]
    } else {
        set yg [expr {$w + $rule(gate_bus_gap)}]
        set edge $w
        set ystrip -0.6
        set from [dict get $row m1]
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

    # strap the strips: rail strips are left to the caller, the others get a via
    foreach x $xs net $strips {
        if {$net eq $ring} {
            dict lappend result rails $x
            strap $x [dict get $row m0] [dict get $row m1]
            continue
        }
        strap $x $from [expr {$ystrip + ($ystrip > 0 ? 0.15 : -0.15)}]
        dict lappend result strips [list $net $x]
    }
    return $result
}

# Reset pfets: three diffusions of two devices around a VDD source
proc csamp::reset_pfets {} {
    variable ::lemur::rule
    set type pfet_g5v0d10v5
    set x 0
    set rows {}
    foreach {w left right} {2 X Y 2 OUTP OUTN 1 T1 T2} {
        set row [device_row $type $w 0.5 $x [list $left VDD $right] {RSTB RSTB} below VDD]
        lappend rows $row
        set x [expr {[dict get $row x1] + 1.2}]
    }
    set xend [expr {$x - 1.2}]
    set yg [dict get [lindex $rows 0] yg]
    set ypin [expr {2 + 0.6}]

    # join every gate on one bus and land RSTB between the first two rows
    set lh [expr {$rule(li_width) / 2.0}]
    rect locali 0.5 [expr {$yg - $lh}] [expr {$xend - 0.5}] [expr {$yg + $lh}]
    set xr [expr {[dict get [lindex $rows 0] x1] + 0.6}]
    mcon_at $xr $yg
    via1 $xr $yg
    via2 $xr $yg

    # lift the drains to via pads above the rows
    set pins [list [list RSTB $xr $yg]]
    foreach row $rows {
        foreach strip [dict get $row strips] {
            lassign $strip net xs
            via1 $xs [dict get $row ystrip]
            via2 $xs [dict get $row ystrip]
            lappend pins [list $net $xs [dict get $row ystrip]]
        }
    }

    # ring the n-well on VDD and strap the sources to its top side
    set top [expr {$ypin + 0.8}]
    set ntap [ring -0.8 [expr {$yg - 0.8}] [expr {$xend + 0.8}] $top ntap VDD]
    foreach row $rows {
        foreach xs [dict get $row rails] {
            strap $xs 0.3 [expr {$top + 0.2}]
        }
    }

    # keep the p-tap ring 0.87 um from the n-well
    lassign $ntap ox0 oy0 ox1 oy1
    ring [expr {$ox0 - 1.2}] [expr {$oy0 - 1.2}] [expr {$ox1 + 1.2}] [expr {$oy1 + 1.2}] ptap VSS
    return $pins
}

# Tail and trim nfets: R_CM taps, the trim switches, and both tail switches
proc csamp::tail_nfets {} {
    set row [device_row nfet_g5v0d10v5 2 0.5 0 {N1 N2 N3 T2R VSS T1R} {CM0 CM1 CM2 EN EN} above VSS]
    set yg [dict get $row yg]
    set pins {}
    set seen {}
    foreach gate [dict get $row gates] {
        lassign $gate net xg
        if {$net in $seen} { continue }
        lappend seen $net
        mcon_at $xg $yg
        via1 $xg $yg
        via2 $xg $yg
        lappend pins [list $net $xg $yg]
    }
    set ystrip [dict get $row ystrip]
    foreach strip [dict get $row strips] {
        lassign $strip net xs
        via1 $xs $ystrip
        via2 $xs $ystrip
        lappend pins [list $net $xs $ystrip]
    }

    # ring on VSS with the source strapped to its bottom side
    set bottom [expr {$ystrip - 0.8}]
    ring -0.8 $bottom [expr {[dict get $row x1] + 0.8}] [expr {$yg + 0.8}] ptap VSS
    foreach xs [dict get $row rails] {
        strap $xs [expr {$bottom - 0.2}] 1.0
    }
    return $pins
}

# Draw one MiM capacitor with its top plate brought out above on metal4
#
# Returns the centre of the via3 at the end of the tab.
proc csamp::capacitor {x y side {tab 1}} {
    variable size
    set m $size(cap_margin)
    ::lemur::mimarray::draw_unit $x $y $side
    if {!$tab} { return }
    set xc [expr {$x + $side / 2.0}]
    set yv [expr {$y + $side + $size(cap_clear) + $size(via3_pad) / 2.0 + 0.05}]
    rect metal4 [expr {$xc - 0.5}] [expr {$y + $side - 0.1}] [expr {$xc + 0.5}] [expr {$yv + 0.2}]
    via3 $xc $yv
    return [list $xc $yv]
}

# Route every net: one track for each channel it uses, a drop for each pin
proc csamp::route {tracks spine} {
    variable pins
    variable size
    set hw [expr {$size(track_width) / 2.0}]
    set dw [expr {$size(drop_width) / 2.0}]
    set drops {}
    dict for {net places} $pins {
        puts "routing $net: [lsort -real -index 0 $places]"
        set mine [lsearch -all -inline -index 0 $tracks $net]
        if {$mine eq ""} {
            fail "net $net has pins but no track"
        }

        # take each pin to the nearest track of its net
        set ends [dict create]
        foreach place $places {
            lassign $place x y
            set best ""
            foreach track $mine {
                set yt [lindex $track 1]
                if {$best eq "" || abs($yt - $y) < abs($best - $y)} { set best $yt }
            }
            rect metal3 [expr {$x - $dw}] [expr {min($y, $best) - $dw}] [expr {$x + $dw}] [expr {max($y, $best) + $dw}]
            via2 $x $best
            dict lappend ends $best $x
            lappend drops [list $net $x [expr {min($y, $best)}] [expr {max($y, $best)}]]
        }

        # lay the tracks, VSS ones out to the spine
        foreach track $mine {
            set yt [lindex $track 1]
            set xs {}
            if {[dict exists $ends $yt]} { set xs [dict get $ends $yt] }
            if {$net eq "VSS"} { lappend xs $spine }
            if {$xs eq ""} { continue }
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            rect metal2 $xa [expr {$yt - $hw}] $xb [expr {$yt + $hw}]
            if {$net eq "VSS"} { via2 $spine $yt }
        }
    }

    # stop on drops of two nets that come too close
    set clear [expr {$size(via2_pad) + $size(metal3_space)}]
    set count [llength $drops]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $drops $i] net x ya yb
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $drops $j] other xo yoa yob
            if {$net eq $other && abs($x - $xo) < 0.001} { continue }
            if {abs($x - $xo) < $clear && $ya < $yob + $clear && $yoa < $yb + $clear} {
                fail [format "drops of %s at x %.3f and %s at x %.3f come too close" $net $x $other $xo]
            }
        }
    }
}

# Build the amplifier
proc csamp::build {out} {
    variable size
    variable channels
    variable pins
    set cap $size(cap)
    set m $size(cap_margin)
    set gap $size(block_gap)

    # draw the blocks
    variable pairs
    dict for {name pair} $pairs {
        block $name {GA GB DA DB S} [list ::lemur::ccpair::draw [dict get $pair params]]
    }
    block pfets {} { set ::csamp::pfet_pins [reset_pfets] }
    block nfets {} { set ::csamp::nfet_pins [tail_nfets] }
    variable resistors
    dict for {name params} $resistors {
        set ports [expr {[dict get $params pair] ? {PA NA PB NB} : {P N}}]
        block $name $ports [list ::lemur::resistor::draw $params]
    }

    load csamp -silent
    select top cell
    erase *

    # caps: C3 C1 | C2 C4 about the axis, bottom plates joined below
    set pitch [expr {$cap + 2 * $m + 2.0}]
    set capnets {OUTP XZ YZ OUTN}
    set x [expr {-2 * $pitch + 1.0 + $m}]
    set ytab 0
    foreach net $capnets {
        lassign [capacitor $x 0 $cap] xc yv
        pin_at $net $xc $yv
        set ytab $yv
        set x [expr {$x + $pitch}]
    }
    set xcaps0 [expr {-2 * $pitch + 1.0}]
    set xcaps1 [expr {2 * $pitch - 1.0}]
    set spine [expr {$xcaps0 - 3.0}]
    rect metal3 [expr {$spine - 0.5}] [expr {-$m - 1.0}] [expr {$xcaps1}] [expr {-$m + 0.01}]

    # stack the bands and channels upwards
    set y [expr {$ytab + $size(via3_pad) / 2.0}]
    set tracks {}
    foreach {channel band} {3 resistors 2 devices 1 pair} {
        set nets [dict get $channels $channel]
        set y [expr {$y + $size(channel_edge)}]
        set n [llength $nets]
        foreach net [lreverse $nets] {
            lappend tracks [list $net $y $channel]
            set y [expr {$y + $size(track_pitch)}]
        }
        set y [expr {$y - $size(track_pitch) + $size(channel_edge) + $size(band_gap)}]
        switch -- $band {
            resistors {
                set y [place_resistors $y]
            }
            devices {
                set widths {}
                foreach name {pfets pair2 nfets} {
                    lassign [dict get [dict get $::csamp::blocks $name] bbox] bx0 by0 bx1 by1
                    dict set widths $name [expr {$bx1 - $bx0}]
                }
                set w2 [dict get $widths pair2]
                set xp2 [expr {-$w2 / 2.0}]
                place pair2 $xp2 $y
                place pfets [expr {$xp2 - $gap - [dict get $widths pfets]}] $y
                place nfets [expr {max($xp2 + $w2, [lindex [box_of rcm3] 2]) + $gap}] $y
                set top $y
                foreach name {pfets pair2 nfets} {
                    set top [expr {max($top, [lindex [box_of $name] 3])}]
                }
                set y [expr {$top + $size(band_gap)}]
            }
            pair {
                lassign [dict get [dict get $::csamp::blocks pair1] bbox] bx0 by0 bx1 by1
                place pair1 [expr {-($bx1 - $bx0) / 2.0}] $y
                set y [lindex [box_of pair1] 3]
            }
        }
    }
    set ytop $y

    # land the pins of the device blocks
    foreach {name list} [list pfets $::csamp::pfet_pins nfets $::csamp::nfet_pins] {
        lassign [dict get [dict get $::csamp::blocks $name] offset] dx dy
        foreach pin $list {
            lassign $pin net x y
            pin_at $net [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
    lassign [port_of pair2 GA] x y
    land X metal1 $x $y
    lassign [port_of pair2 GB] x y
    land Y metal1 $x $y
    lassign [port_of pair2 DA] x y
    land OUTP metal2 [expr {$x - 8.04}] $y
    lassign [port_of pair2 DB] x y
    land OUTN metal2 [expr {$x + 2.68}] $y
    lassign [port_of pair2 S] x y
    land T2 metal2 [expr {$x + 6.77}] $y

    # land the first-stage pair: drains in line with R_Z, the tail clear of the devices below
    lassign [port_of pair1 DA] x y
    land X metal2 [lindex [port_of rz PA] 0] $y
    lassign [port_of pair1 DB] x y
    land Y metal2 [lindex [port_of rz PB] 0] $y
    lassign [port_of pair1 S] x y
    land T1 metal2 -30.0 $y

    # land the resistor ends
    variable ends
    dict for {name list} $ends {
        foreach {end net} $list {
            lassign [port_of $name $end] x y
            land $net metal2 $x $y
        }
    }

    # tie every p-tap ring to VSS through its bottom side
    foreach {name end} {pair1 left pair2 left nfets right pfets left rz left rt1 left rcm0 left rcm1 left rcm2 left rcm3 left} {
        lassign [box_of $name] x0 y0 x1 y1
        set x [expr {$end eq "left" ? $x0 + 0.5 : $x1 - 0.5}]
        land VSS metal1 $x [expr {$y0 + 0.205}]
    }

    route $tracks $spine
    rect metal3 [expr {$spine - 0.15}] [expr {-$m - 1.0}] [expr {$spine + 0.15}] [lindex [lsearch -inline -index 0 [lreverse $tracks] VSS] 1]

    # C_M beside the pair ends: INP over Y at the left, INN over X at the right
    coupling_caps

    # even out the drain loads of M1 and M2
    balance_pair

    # label the ports
    ports $tracks $spine

    select top cell
    set unit [cif scale out]
    lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
    puts [format "built csamp: %.2f um x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    set back [pwd]
    file mkdir [file join $out mag] [file join $out gds]
    cd [file join $out mag]
    save csamp
    cd $back
    gds write [file join $out gds csamp.gds]
    write_pairs [file join $out mag csamp.pairs]
}

# Write the pair list of checks/dummycheck.tcl: rows, ring box in um and tail of each pair
proc csamp::write_pairs {path} {
    variable pairs
    set f [open $path w]
    puts $f "# Pairs of csamp for the dummy check"
    dict for {block pair} $pairs {
        set window [lmap v [box_of $block] {format %.3f $v}]
        puts $f [list [dict get $pair name] rows [dict get $pair params] window $window nets [list S=[dict get $pair tail]]]
    }
    close $f
}

# Place the resistors from y upwards: R_Z on the axis, R_T1 left, R_CM right
#
# Returns the top of the band.
proc csamp::place_resistors {y} {
    variable size
    variable blocks
    set gap $size(block_gap)
    foreach name {rz rt1 rcm0 rcm1 rcm2 rcm3} {
        lassign [dict get $blocks $name bbox] x0 y0 x1 y1
        set width($name) [expr {$x1 - $x0}]
    }
    set x [expr {-$width(rz) / 2.0}]
    place rz $x $y
    place rt1 [expr {$x - $gap - $width(rt1)}] $y
    set x [expr {$x + $width(rz) + $gap}]
    foreach name {rcm0 rcm1 rcm2 rcm3} {
        place $name $x $y
        set x [expr {$x + $width($name) + $gap}]
    }
    set top $y
    foreach name {rz rt1 rcm0 rcm1 rcm2 rcm3} {
        set top [expr {max($top, [lindex [box_of $name] 3])}]
    }
    return [expr {$top + $size(band_gap)}]
}

# The coupling capacitors C_M at both ends of the first-stage pair
#
# Each bottom plate (metal3) takes its drain bus straight out of the pair on
# metal2, and each top plate (metal4) reaches the pair's gate contact over
# a via stack.
proc csamp::coupling_caps {} {
    variable size
    set side $size(coupling)
    lassign [box_of pair1] x0 y0 x1 y1
    foreach {gate drain plate sign drop} {GA DB INP -1 0.25 GB DA INN 1 0} {
        lassign [port_of pair1 $gate] xg yg
        lassign [port_of pair1 $drain] xd yd
        set xedge [expr {$sign < 0 ? $x0 : $x1}]
        set xnear [expr {$xedge + $sign * 1.5}]
        set xfar [expr {$xnear + $sign * $side}]

        # Drop the INP stack 0.25 um below its gate contact, because the X
        # drain bus runs 0.3 um above that contact on metal2, inside the
        # 0.42 um that the shield check keeps clear of other nets.
        set ys [expr {$yg - $drop}]

        # centre the plate on the strap and the drain tab, so that it lies under both
        set lo [expr {min($ys - 0.2, $yd - 0.3)}]
        set hi [expr {max($ys + 0.2, $yd + 0.3)}]
        set yc [snap [expr {($lo + $hi - $side) / 2.0}]]
        capacitor [expr {min($xnear, $xfar)}] $yc $side 0

        # drain bus out to a tab of the bottom plate, clear of the MiM layer
        set xv [expr {$xnear - $sign * 0.6}]
        set hw 0.15
        rect metal2 [expr {min($xd, $xv)}] [expr {$yd - $hw}] [expr {max($xd, $xv)}] [expr {$yd + $hw}]
        rect metal3 $xnear [expr {$yd - 0.3}] [expr {$xv - $sign * 0.3}] [expr {$yd + 0.3}]
        via2 $xv $yd

        # gate up to the top plate
        if {$drop > 0} {
            rect metal1 [expr {$xg - 0.145}] $ys [expr {$xg + 0.145}] $yg
        }
        via1 $xg $ys
        via2 $xg $ys
        via3 $xg $ys
        rect metal3 [expr {$xg - 0.3}] [expr {$ys - 0.3}] [expr {$xg + 0.3}] [expr {$ys + 0.3}]

        # Land the stack on a local-interconnect patch of the gate bus under
        # the whole metal3 pad and the metal1 strip up to the gate contact,
        # so that every pad of the stack stands over the net's own wiring.
        rect li [expr {$xg - 0.3}] [expr {$ys - 0.3}] [expr {$xg + 0.3}] [expr {max($ys + 0.3, $yg + 0.16)}]
        set xt [expr {$xnear + $sign * ($side / 2.0)}]
        set ym [expr {$yc + $side / 2.0}]
        rect metal4 [expr {min($xg, $xt)}] [expr {$ys - 0.2}] [expr {max($xg, $xt)}] [expr {$ys + 0.2}]
        rect metal4 [expr {$xt - 0.2}] [expr {min($ys, $ym) - 0.2}] [expr {$xt + 0.2}] [expr {max($ys, $ym) + 0.2}]

        # Ground the strap's run from the plate to the stack with a metal1
        # plane on the ring. It stops 0.14 um (the metal1 spacing) from the
        # stack's via1 pad, under the edge of the stack's metal3 pad.
        set xstop [expr {$xg + $sign * 0.3}]
        rect metal1 [expr {min($xnear, $xstop)}] [expr {$ys - 0.3}] [expr {max($xnear, $xstop)}] [expr {$ys + 0.3}]

        # label the strap, because the plate itself reads as the MiM contact
        set xl [expr {($xnear + $xedge) / 2.0}]
        box [snap [expr {$xl - 0.1}]]um [snap [expr {$ys - 0.1}]]um [snap [expr {$xl + 0.1}]]um [snap [expr {$ys + 0.1}]]um
        label $plate c metal4
        port make
    }
}

# Load Y like X with a metal3 strip over the source bus of M1/M2
#
# The pair gives X two drain buses, each beside a gate bus of M1 and across
# the tail straps, against one bus for Y between them. The strip leaves Y's
# drop, covers the source bus under the right half and reaches over the
# lower row's M2 gate bus, which brings Y's wiring within 2 fF of X's. It
# stops 2.1 um short of the INN via stack to keep the shield check's 0.9 um
# on metal3.
proc csamp::balance_pair {} {
    variable size
    set xy [lindex [port_of rz PB] 0]
    lassign [port_of pair1 S] xs ys
    lassign [port_of pair1 GB] xg yg
    rect metal3 [expr {$xy - $size(drop_width) / 2.0}] [expr {$ys - 0.15}] [expr {$xg - 2.1}] [expr {$ys + 1.0}]
}

# Label every routed net on its track and VDD on its ring
#
# Ports are the nets of the schematic's pins, the other labels name the
# inner nets of the extraction.
proc csamp::ports {tracks spine} {
    foreach net [dict keys $::csamp::pins] {
        set track [lsearch -inline -index 0 $tracks $net]
        set yt [lindex $track 1]
        set xs [lmap place [dict get $::csamp::pins $net] {lindex $place 0}]
        set xa [tcl::mathfunc::min {*}$xs]
        if {$net eq "VSS"} { set xa $spine }
        box [snap [expr {$xa - 0.1}]]um [snap [expr {$yt - 0.1}]]um [snap [expr {$xa + 0.1}]]um [snap [expr {$yt + 0.1}]]um
        label $net c metal2
        if {$net in {VSS OUTP OUTN RSTB EN CM0 CM1 CM2}} {
            port make
        }
    }
    lassign [box_of pfets] x0 y0 x1 y1
    set ntop [expr {$y1 - 2 * $::lemur::rule(tap_width) - 1.2 + $::lemur::rule(tap_width) / 2.0}]
    box [snap [expr {($x0 + $x1) / 2.0}]]um [snap [expr {$ntop - 0.1}]]um [snap [expr {($x0 + $x1) / 2.0 + 0.2}]]um [snap [expr {$ntop + 0.1}]]um
    label VDD c metal1
    port make
}

if {[catch {
    set out build
    if {[info exists ::env(LEMUR_OUT)]} { set out $::env(LEMUR_OUT) }
    csamp::build [file normalize $out]
} message]} {
    puts stderr "csamp: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
