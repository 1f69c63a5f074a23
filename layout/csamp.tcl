# Charge-steering amplifier layout

namespace eval csamp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $csamp::root primitives generate.tcl]
source [file join $csamp::root analysis netlist.tcl]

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

    # the schematic's netlist, which gives every device size
    variable netlist [file join $root build netlist csamp.spice]

    # routing sizes in um
    variable size
    array set size {
        track_width   0.30
        track_pitch   0.80
        track_overrun 0.20
        channel_edge  0.60
        band_gap      1.00
        drop_width    0.30
        metal3_space  0.30
        block_gap     2.00
        cap_margin    0.14
        cap_clear     1.34
        balance_plate 6.00
    }

    # common-centroid pairs: the scratch block, the name, the tail net, the
    # devices A and B of the netlist and the rows of the pattern
    variable pairs {
        pair1 {name M1M2 tail T1 devices {XM1 XM2} rows 2}
        pair2 {name M3M4 tail T2 devices {XM3 XM4} rows 1}
    }

    # nets of each channel, top track first
    variable channels {
        1 {VSS X Y EN CM0 CM1 CM2}
        2 {VSS RSTB T1 T2 N1 N2 N3 T1R T2R}
        3 {VSS OUTP OUTN XZ YZ}
    }

    # resistors: the devices of the netlist (two for a matched pair), the
    # straight bodies of each and the nets of their ends
    variable resistors {
        rz   {devices {XRZ1 XRZ2} bodies 3}
        rt1  {devices XRT1 bodies 3}
        rcm0 {devices XRCM0 bodies 4}
        rcm1 {devices XRCM1 bodies 2}
        rcm2 {devices XRCM2 bodies 2}
        rcm3 {devices XRCM3 bodies 2}
    }
    variable ends {
        rz   {PA X NA XZ PB Y NB YZ}
        rt1  {P T1 N T1R}
        rcm0 {P T2 N N1}
        rcm1 {P N1 N N2}
        rcm2 {P N2 N N3}
        rcm3 {P N3 N T2R}
    }

    # reset pfets, each row {left right} around a VDD source, and the tail
    # and trim nfets from left to right
    variable reset_rows {{XM5 XM6} {XM7 XM8} {XM9 XM10}}
    variable tail_row {XMS0 XMS1 XMS2 XM12 XM11}

    # device sizes, routed pins, placed blocks and labelled ports of a build
    variable sizes [dict create]
    variable pins [dict create]
    variable blocks [dict create]
    variable ports [dict create]
    variable straps [dict create]
}

# Size shared by devices of the netlist, as a dict of type, w, l and m
#
# Devices that are drawn alike must be sized alike in the schematic, so a
# difference stops the build.
proc csamp::device_size {devices names} {
    set found ""
    foreach name $names {
        if {![dict exists $devices $name]} {
            fail "the netlist has no device $name"
        }
        set model [lindex [dict get $devices $name] 1]
        set size [dict create type [regsub {^sky130_fd_pr__} $model ""] \
            w [::netlist::param $devices $name w 0] l [::netlist::param $devices $name l] \
            m [::netlist::param $devices $name m 1]]
        if {$found eq ""} {
            set found $size
            set first $name
        } elseif {$size ne $found} {
            fail "$first ($found) and $name ($size) are drawn alike but sized differently in the netlist"
        }
    }
    return $found
}

# Read every device size of the amplifier from its netlist
proc csamp::read_sizes {} {
    variable netlist
    variable pairs
    variable resistors
    variable reset_rows
    variable tail_row
    if {[catch {::netlist::read_netlist $netlist csamp} devices]} {
        fail "$devices (make schematics writes it)"
    }
    set sizes [dict create]

    # pairs, whose fingers a device are its m
    dict for {block pair} $pairs {
        set size [device_size $devices [dict get $pair devices]]
        dict set sizes $block [dict create kind ccpair type [dict get $size type] \
            w [dict get $size w] l [dict get $size l] fingers [dict get $size m] rows [dict get $pair rows]]
    }

    # single devices of the reset and tail rows
    dict set sizes reset [lmap names $reset_rows {device_size $devices $names}]
    dict set sizes tail [device_size $devices $tail_row]
    foreach size [concat [dict get $sizes reset] [list [dict get $sizes tail]]] {
        if {[dict get $size m] != 1} {
            fail "the reset and tail rows hold single devices, got m [dict get $size m]"
        }
    }

    # resistors, whose body width is in the model name
    dict for {name resistor} $resistors {
        set names [dict get $resistor devices]
        set size [device_size $devices $names]
        if {![regexp {^res_xhigh_po_(\d+)p(\d+)$} [dict get $size type] -> whole fraction]} {
            fail "$names is [dict get $size type], not an xhigh_po resistor"
        }
        dict set sizes $name [dict create kind resistor width $whole.$fraction length [dict get $size l] \
            bodies [dict get $resistor bodies] pair [expr {[llength $names] - 1}]]
    }

    # square MiM capacitors
    foreach key {cap coupling} names {{XC1 XC2 XC3 XC4} {XCM1 XCM2}} {
        set size [device_size $devices $names]
        if {[dict get $size w] != [dict get $size l]} {
            fail "$names are drawn square, got W [dict get $size w] and L [dict get $size l]"
        }
        dict set sizes $key [dict get $size w]
    }
    return $sizes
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

# Reset pfets: three diffusions of two devices around a VDD source
proc csamp::reset_pfets {} {
    variable ::lemur::rule
    variable sizes
    set gap $rule(row_gap)
    set margin $rule(row_ring_margin)
    set x 0
    set rows {}
    foreach size [dict get $sizes reset] nets {{X Y} {OUTP OUTN} {T1 T2}} {
        lassign $nets left right
        set row [device_row [dict get $size type] [dict get $size w] [dict get $size l] $x [list $left VDD $right] {RSTB RSTB} below VDD]
        lappend rows $row
        set x [expr {[dict get $row x1] + $gap}]
    }
    set xend [expr {$x - $gap}]
    set yg [dict get [lindex $rows 0] yg]
    set ypin [tcl::mathfunc::max {*}[lmap row $rows {dict get $row ystrip}]]

    # join every gate on one bus and land RSTB between the first two rows
    set lh [expr {$rule(li_width) / 2.0}]
    rect locali 0.5 [expr {$yg - $lh}] [expr {$xend - 0.5}] [expr {$yg + $lh}]
    set xr [expr {[dict get [lindex $rows 0] x1] + $gap / 2.0}]
    mcon_at $xr $yg
    via1 $xr $yg
    via2 $xr $yg

    # lift the drains to via pads above the rows
    set pins [list [list RSTB $xr $yg]]
    foreach row $rows {
        lappend pins {*}[row_strip_pins $row]
    }

    # ring the n-well on VDD and strap the sources to its top side
    set top [expr {$ypin + $margin}]
    set ntap [ring [expr {-$margin}] [expr {$yg - $margin}] [expr {$xend + $margin}] $top ntap VDD]
    foreach row $rows {
        foreach xs [dict get $row rails] {
            strap $xs 0.3 [expr {$top + 0.2}]
        }
    }

    # keep the p-tap ring clear of the n-well
    lassign $ntap ox0 oy0 ox1 oy1
    set clear $rule(well_ring_gap)
    ring [expr {$ox0 - $clear}] [expr {$oy0 - $clear}] [expr {$ox1 + $clear}] [expr {$oy1 + $clear}] ptap VSS
    return $pins
}

# Tail and trim nfets: R_CM taps, the trim switches, and both tail switches
proc csamp::tail_nfets {} {
    variable ::lemur::rule
    variable sizes
    set size [dict get $sizes tail]
    set margin $rule(row_ring_margin)
    set row [device_row [dict get $size type] [dict get $size w] [dict get $size l] 0 \
        {N1 N2 N3 T2R VSS T1R} {CM0 CM1 CM2 EN EN} above VSS]
    set pins [row_gate_pins $row]
    lappend pins {*}[row_strip_pins $row]

    # ring on VSS with the source strapped to its bottom side
    set bottom [expr {[dict get $row ystrip] - $margin}]
    ring [expr {-$margin}] $bottom [expr {[dict get $row x1] + $margin}] [expr {[dict get $row yg] + $margin}] ptap VSS
    foreach xs [dict get $row rails] {
        strap $xs [expr {$bottom - 0.2}] [expr {[dict get $size w] / 2.0}]
    }
    return $pins
}

# Draw one MiM capacitor with its top plate brought out above on metal4
#
# Returns the centre of the via3 at the end of the tab.
proc csamp::capacitor {x y side {tab 1}} {
    variable size
    ::lemur::mimarray::draw_unit $x $y $side
    if {!$tab} { return }
    set xc [expr {$x + $side / 2.0}]
    set yv [expr {$y + $side + $size(cap_clear) + $::lemur::rule(via3_pad) / 2.0 + 0.05}]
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
            set xa [expr {[tcl::mathfunc::min {*}$xs] - $size(track_overrun)}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + $size(track_overrun)}]
            rect metal2 $xa [expr {$yt - $hw}] $xb [expr {$yt + $hw}]
            if {$net eq "VSS"} { via2 $spine $yt }
        }
    }

    # stop on drops of two nets that come too close
    set clear [expr {$::lemur::rule(via2_pad) + $size(metal3_space)}]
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

# Build the amplifier in the cell csamp
#
# Returns the cell's size, bounding box, ports and manifest.
proc csamp::build {} {
    variable size
    variable channels
    variable sizes
    variable pins
    variable blocks
    variable ports
    variable straps
    set sizes [read_sizes]
    set pins [dict create]
    set blocks [dict create]
    set ports [dict create]
    set straps [dict create]
    set cap [dict get $sizes cap]
    set m $size(cap_margin)
    set gap $size(block_gap)

    # draw the blocks
    variable pairs
    foreach name [dict keys $pairs] {
        block $name {GA GB DA DB S} [list ::lemur::ccpair::draw [dict get $sizes $name]]
    }
    block pfets {} { set ::csamp::pfet_pins [reset_pfets] }
    block nfets {} { set ::csamp::nfet_pins [tail_nfets] }
    variable resistors
    foreach name [dict keys $resistors] {
        set params [dict get $sizes $name]
        set labels [expr {[dict get $params pair] ? {PA NA PB NB} : {P N}}]
        block $name $labels [list ::lemur::resistor::draw $params]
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
    set y [expr {$ytab + $::lemur::rule(via3_pad) / 2.0}]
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

    # even out the drain loads of M1 and M2, then the input loads
    balance_pair
    balance_inputs

    # label the ports
    ports $tracks $spine

    select top cell
    set unit [cif scale out]
    lassign [lmap v [box values] {expr {round($v * $unit * 1000) / 1000.0}}] x0 y0 x1 y1
    return [dict create size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] box [list $x0 $y0 $x1 $y1] \
        ports $ports manifest [manifest]]
}

# Manifest of the amplifier for the ring, shield and dummy checks
#
# X and Y are not driven plates. They shield INN and INP only as the bottom
# plates under their own C_M, which the shield check takes from the top
# plates. Each pair is checked in its ring box with its dummies on its tail.
proc csamp::manifest {} {
    variable pairs
    variable sizes
    set list {}
    dict for {block pair} $pairs {
        set window [lmap v [box_of $block] {format %.3f $v}]
        lappend list [list [dict get $pair name] [dict get $sizes $block] $window [list S=[dict get $pair tail]]]
    }
    return [dict create rings {{VSS ptap devices} {VDD ntap devices}} sense {INP INN} ground {VSS} driven {} lined {} pairs $list]
}

# Label a port on metal and record its shape in um
proc csamp::label_port {net layer x0 y0 x1 y1} {
    variable ports
    pin $net $layer $x0 $y0 $x1 $y1
    dict set ports $net [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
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
    variable sizes
    variable straps
    set side [dict get $sizes coupling]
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
        via_stack $xg $ys metal1 metal4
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

        # keep the strap's place for the balance of the inputs
        dict set straps $plate [dict create y $ys near $xnear far $xfar bottom $yc edge $xedge]

        # label the strap, because the plate itself reads as the MiM contact
        set xl [expr {($xnear + $xedge) / 2.0}]
        label_port $plate metal4 [expr {$xl - 0.1}] [expr {$ys - 0.1}] [expr {$xl + 0.1}] [expr {$ys + 0.1}]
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

# Load INP like INN with a metal4 plate on INP over a metal3 plate on VSS
#
# The pair leaves INN with about 3 fF more wiring than INP, most of it to
# VSS. The INP plate hangs from the C_M strap down the gap between C_M and
# the ring and spreads out below C_M, inside the cell's box. The VSS plate
# keeps cap_clear from the MiM layer (capm.11) and reaches 0.3 um past the
# INP plate on every side, so that the shield check finds ground under
# every point of it. In the gap the INP run lies over the strap's metal1
# plane, which is carried down over the ring to the VSS plate and tied to
# it. balance_plate, the height of the VSS plate, sets the added capacitance.
proc csamp::balance_inputs {} {
    variable size
    variable straps
    set strap [dict get $straps INP]
    dict with strap {}
    set overlap 0.3
    set top [expr {$bottom - $size(cap_clear)}]
    set low [expr {$top - $size(balance_plate)}]
    set gap [expr {$near + $size(cap_margin)}]

    # VSS: the plane down the gap, the plate below C_M and a tie between them
    rect metal1 $gap $low [expr {$edge + 0.2}] $y
    rect metal3 $far $low [expr {$edge - 0.1}] $top
    set xv [expr {($gap + $edge) / 2.0}]
    set yv [expr {$top - 0.4}]
    via1 $xv $yv
    via2 $xv $yv

    # INP: down the gap under the port label and out over the VSS plate
    set xc [expr {($near + $edge) / 2.0}]
    rect metal4 [expr {$xc - 0.2}] [expr {$top - $overlap - 0.4}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$far + $overlap}] [expr {$low + $overlap}] [expr {$edge - 0.1 - $overlap}] [expr {$top - $overlap}]
}

# Label every routed net on its track and VDD on its ring
#
# Ports are the nets of the schematic's pins, the other labels name the
# inner nets of the extraction.
proc csamp::ports {tracks spine} {
    variable ::lemur::rule
    variable size
    variable pins
    set schematic [schematic_pins]
    foreach net [dict keys $pins] {
        set track [lsearch -inline -index 0 $tracks $net]
        set yt [lindex $track 1]
        set xs [lmap place [dict get $pins $net] {lindex $place 0}]
        set xa [tcl::mathfunc::min {*}$xs]
        if {$net eq "VSS"} { set xa $spine }

        # Put the label on the bare metal2 left of the track's first via2,
        # because Magic files a label that lies on a via as a via label.
        set x0 [expr {$xa - $size(track_overrun) + 0.005}]
        set x1 [expr {$xa - $rule(via2_size) / 2.0 - 0.005}]
        if {$net in $schematic} {
            label_port $net metal2 $x0 [expr {$yt - 0.1}] $x1 [expr {$yt + 0.1}]
        } else {
            box [snap $x0]um [snap [expr {$yt - 0.1}]]um [snap $x1]um [snap [expr {$yt + 0.1}]]um
            label $net c metal2
        }
    }
    lassign [box_of pfets] x0 y0 x1 y1
    set ntop [expr {$y1 - 2 * $rule(tap_width) - $rule(well_ring_gap) + $rule(tap_width) / 2.0}]
    set xc [expr {($x0 + $x1) / 2.0}]
    label_port VDD metal1 $xc [expr {$ntop - 0.1}] [expr {$xc + 0.2}] [expr {$ntop + 0.1}]

    # stop on a pin of the schematic left without its port
    variable ports
    foreach net $schematic {
        if {![dict exists $ports $net]} {
            fail "the schematic's pin $net has no port in the layout"
        }
    }
}

# Pins of the csamp subcircuit in the netlist
proc csamp::schematic_pins {} {
    variable netlist
    set f [open $netlist]
    set text [read $f]
    close $f
    if {![regexp -line {^\.subckt\s+csamp\s+(.*)$} $text -> pins]} {
        fail "$netlist holds no subcircuit csamp"
    }
    return [string trim $pins]
}
