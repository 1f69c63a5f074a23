# Front-end layout

namespace eval frontend::layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $frontend::layout::root layout csamp.tcl]
source [file join $frontend::layout::root layout phase_driver.tcl]

# Floorplan, in the frame of the cell frontend:
#
#   top edge      phase pins of the driver row; PHI1E_B and VDD tracks over csamp
#   right region  driver row (PHI1 PHI1E PHI2 PHIR PHIA), the input switches
#                 of BP and BN with their bottom-plate nfets, the SUMN pfet,
#                 and the CM, EN and RSTB lines out of csamp
#   middle        csamp upside down, its first-stage pair facing the array
#   gap           OUTP and BN from the array's top edge, crossing under the
#                 summing nodes on metal1
#   bottom        the MiM array turned on its diagonal: SUMP's spine on its
#                 left edge, SUMN's on its right edge, BP and OUTN below it
#   left channel  the SUMP pfet, OUTP, OUTN, VDD and VSS up to csamp's left edge
#
# SUMP runs straight up the array's left edge into the left C_M of csamp.
# SUMN runs up the right edge, left along the gap and up into the right C_M;
# its run along the gap is as long as the part of SUMP's run that lies past
# the end of SUMN's spine, so both runs are of one length.

namespace eval frontend::layout {
    namespace path ::lemur

    # the schematic's netlist, which gives every device size
    variable netlist [file join $root build netlist frontend.spice]

    # drawing sizes in um
    variable size
    array set size {
        sense_width   0.5
        sense_space   0.3
        plane_side    1.6
        array_gap     4.0
        track_width   0.4
        track_pitch   0.8
        wire_width    0.3
        stub_y        125.0
    }

    # The axis of csamp lies this far right of the SUMP run. It lands both
    # runs on the C_M plates and makes the SUMN run along the gap as long as
    # the extra length of SUMP's run up the array's edge.
    variable entry 67.24

    # placed instances: cell, orientation and origin
    variable instances [dict create]
    variable ports [dict create]
}

# A length in um on the manufacturing grid
proc frontend::layout::um {value} {
    return [expr {round($value / $::lemur::grid) * round($::lemur::grid * 1000) / 1000.0}]
}

# Map a point of a cell placed with an orientation at an origin
#
# The orientations are Magic's: 90 turns clockwise, v flips top to bottom,
# 90v swaps x and y.
proc frontend::layout::transform {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
        h   { return [list [expr {-$x}] $y] }
        v   { return [list $x [expr {-$y}]] }
        90v { return [list $y $x] }
        90h { return [list [expr {-$y}] [expr {-$x}]] }
    }
    fail "unknown orientation '$orient'"
}

# Place a cell as the instance name with its origin at (x, y)
proc frontend::layout::place {name cell orient x y} {
    variable instances
    load frontend -silent
    select clear
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x]um [um $y]um
    identify $name
    dict set instances $name [dict create cell $cell orient $orient x [um $x] y [um $y]]
}

# Point of an instance's own frame in the front end
proc frontend::layout::at {name x y} {
    variable instances
    set instance [dict get $instances $name]
    lassign [transform [dict get $instance orient] $x $y] tx ty
    return [list [expr {$tx + [dict get $instance x]}] [expr {$ty + [dict get $instance y]}]]
}

# Box of an instance's own frame in the front end, as {x0 y0 x1 y1}
proc frontend::layout::box_at {name box} {
    lassign $box x0 y0 x1 y1
    lassign [at $name $x0 $y0] ax ay
    lassign [at $name $x1 $y1] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# Centre of an instance's port in the front end
proc frontend::layout::port_at {name port} {
    variable instances
    lassign [box_at $name [dict get $instances $name ports $port]] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Labels of a cell as a dict from each name to its box {x0 y0 x1 y1} in um
proc frontend::layout::labels {cell names} {
    load $cell -silent
    set unit [cif scale out]
    set found [dict create]
    foreach name $names {
        select clear
        if {[catch {goto $name}]} {
            fail "$cell has no label $name"
        }
        lassign [lmap v [box values] {expr {$v * $unit}}] x0 y0 x1 y1
        dict set found $name [list $x0 $y0 $x1 $y1]
    }
    return $found
}

# Boxes of the ports of a layout's result, less their layers
proc frontend::layout::boxes {ports} {
    return [dict map {net shape} $ports {lrange $shape 1 4}]
}

# Bounding box in um of the largest rectangle of a layer at a point of a cell
proc frontend::layout::chunk {cell layer x y} {
    load $cell -silent
    set unit [cif scale out]
    select clear
    box [um $x]um [um $y]um [um $x]um [um $y]um
    select chunk $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        fail "$cell has no $layer at ($x, $y)"
    }
    return [lmap v $found {expr {$v * $unit}}]
}

# Horizontal and vertical runs of one width, centred on their line
proc frontend::layout::hrun {layer y x0 x1 {width ""}} {
    variable size
    if {$width eq ""} { set width $size(wire_width) }
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc frontend::layout::vrun {layer x y0 y1 {width ""}} {
    variable size
    if {$width eq ""} { set width $size(wire_width) }
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# Vias from one metal to another at a point, either way up
proc frontend::layout::via {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    if {[lsearch $metals $from] > [lsearch $metals $to]} {
        lassign [list $to $from] from to
    }
    via_stack $x $y $from $to
}

# Grounded metal4 line over a metal2 plane, tied down by a pad of 1 um at
# each place along it
proc frontend::layout::ground_line {x0 y0 x1 y1 pads} {
    rect metal4 $x0 $y0 $x1 $y1
    foreach at $pads {
        if {$x1 - $x0 > $y1 - $y0} {
            ground_pad $at $y0 [expr {$at + 1.0}] $y1
        } else {
            ground_pad $x0 $at $x1 [expr {$at + 1.0}]
        }
    }
}

# Read the sizes of the switches and capacitors from the schematic's netlist
#
# The input switches and the array are generated cells, so their sizes must
# be those of the schematic, and each pair of single devices must be sized
# alike.
proc frontend::layout::read_sizes {} {
    variable netlist
    if {[catch {::netlist::read_netlist $netlist frontend} devices]} {
        fail "$devices (make schematics writes it)"
    }
    set sizes [dict create]
    foreach key {plate summing} names {{XMB1 XMB2} {XME1 XME2}} {
        dict set sizes $key [::csamp::device_size $devices $names]
        if {[dict get $sizes $key m] != 1} {
            fail "$names are single devices, got m [dict get $sizes $key m]"
        }
    }

    # the input switches against tgate_w2
    set tgate [dict get $::lemur::cells tgate_w2]
    set n [::csamp::device_size $devices {XMT1 XMT3}]
    set p [::csamp::device_size $devices {XMT2 XMT4}]
    if {[dict get $n w] != [dict get $tgate wn] || [dict get $p w] != [dict get $tgate wp] ||
            [dict get $n l] != [dict get $tgate l] || [dict get $p l] != [dict get $tgate l]} {
        fail "the input switches (nfet W [dict get $n w], pfet W [dict get $p w], L [dict get $n l]) are not tgate_w2 ($tgate)"
    }

    # the capacitors against mimarray_frontend
    set array [dict get $::lemur::cells mimarray_frontend]
    foreach {name cap} {XCIN1 CINP XCIN2 CINN XCF1 CFP XCF2 CFN} {
        set w [::netlist::param $devices $name w]
        set units [::netlist::param $devices $name m 1]
        if {$w != [dict get $array unit] || $units != [dict get [dict get $array caps] $cap]} {
            fail "$name (W $w, m $units) is not $cap of mimarray_frontend ($array)"
        }
    }
    return $sizes
}

# Draw a single switch in its own ring as a cell with ports D, G and the ring's net
#
# The gate contact lies below the device and the drain is lifted above it.
# A summing-node drain is a sense net, so it goes up to metal4 on a via
# stack over a local-interconnect patch as large as the stack's pads. Its
# metal3 pad reaches 0.5 um up, over the gap that the ground plane of the
# level above keeps around the stack.
proc frontend::layout::switch_cell {cell size tap net sense} {
    variable ::lemur::rule
    dict with size {}
    load $cell -silent
    select top cell
    erase *
    erase labels

    set row [device_row $type $w $l 0 [list D $net] {G} below $net]
    lassign [lindex [dict get $row strips] 0] - xd
    lassign [lindex [dict get $row gates] 0] - xg
    set yg [dict get $row yg]
    set yd [dict get $row ystrip]
    set margin $rule(row_ring_margin)

    # lift the gate to metal2
    mcon_at $xg $yg
    via1 $xg $yg
    pin G metal2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]

    # lift the drain
    if {$sense} {
        rect locali [expr {$xd - 0.3}] -0.02 [expr {$xd + 0.3}] [expr {$yd + 0.5}]
        via_stack $xd $yd metal1 metal4
        rect metal3 [expr {$xd - 0.3}] [expr {$yd - 0.3}] [expr {$xd + 0.3}] [expr {$yd + 0.5}]
        pin D metal4 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
    } else {
        via1 $xd $yd
        pin D metal2 [expr {$xd - 0.1}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yd + 0.1}]
    }

    # ring the device and strap its source to the ring's top side
    set x1 [dict get $row x1]
    set top [expr {$yd + $margin}]
    ring [expr {-$margin}] [expr {$yg - $margin}] [expr {$x1 + $margin}] $top $tap $net
    foreach xs [dict get $row rails] {
        strap $xs 0.3 [expr {$top + 0.2}]
    }
}

# Draw a generated primitive into its cell, as the primitive build does
proc frontend::layout::generated {cell} {
    set params [dict get $::lemur::cells $cell]
    load $cell -silent
    select top cell
    erase *
    ::lemur::[kind_of $params]::draw $params
}

# Record a port of the front end and label it on metal
proc frontend::layout::label_port {net layer x0 y0 x1 y1} {
    variable ports
    pin $net $layer $x0 $y0 $x1 $y1
    dict set ports $net [list $layer [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

# Label an inner net of the front end
proc frontend::layout::label_net {net layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
}

# Build the front end in the cell frontend
proc frontend::build {} {
    return [layout::build]
}

proc frontend::layout::build {} {
    variable size
    variable entry
    variable instances
    variable ports
    set instances [dict create]
    set ports [dict create]
    set sizes [read_sizes]
    set sw [expr {$size(sense_width) / 2.0}]
    set pitch $size(track_pitch)
    set tw $size(track_width)

    # build the subcells and read their ports
    set amp [::csamp::build]
    set driver [::phase_driver::build]
    foreach cell {mimarray_frontend tgate_w2} {
        generated $cell
    }
    switch_cell frontend_plate_switch [dict get $sizes plate] ptap VSS 0
    switch_cell frontend_summing_switch [dict get $sizes summing] ntap VDD 1
    set array_ports [labels mimarray_frontend {TCINP TCFP TCINN TCFN BCINP BCFP BCINN BCFN VSS}]
    set tgate_ports [labels tgate_w2 {A B GN GP VDD VSS}]
    set plate_ports [labels frontend_plate_switch {D G VSS}]
    set summing_ports [labels frontend_summing_switch {D G VDD}]
    load mimarray_frontend -silent
    select top cell
    set unit [cif scale out]
    set array_box [lmap v [box values] {expr {$v * $unit}}]
    lassign [dict get $array_ports TCINP] x0 y0 x1 y1
    set sump_spine [chunk mimarray_frontend metal4 [expr {$x0 + 1.0}] [expr {($y0 + $y1) / 2.0}]]

    load frontend -silent
    select top cell
    erase *
    erase labels

    # place the array on its diagonal at the origin
    place array mimarray_frontend 90v 0 0
    dict set instances array ports $array_ports
    lassign [box_at array $array_box] ax0 ay0 ax1 ay1
    lassign [port_at array TCINP] xp -
    lassign [box_at array [dict get $array_ports TCINP]] - sump_start
    lassign [box_at array $sump_spine] - - - sump_end
    lassign [port_at array TCINN] xn -
    lassign [box_at array [dict get $array_ports TCINN]] - - - sumn_end

    # place csamp upside down above it, its axis entry um right of the SUMP run
    set cy1 [lindex [dict get $amp box] 3]
    set xc [um [expr {$xp + $entry}]]
    set yc [um [expr {$ay1 + $size(array_gap) + $cy1}]]
    place amp csamp v $xc $yc
    dict set instances amp ports [boxes [dict get $amp ports]]
    lassign [box_at amp [dict get $amp box]] mx0 my0 mx1 my1
    lassign [port_at amp INP] - yinp
    lassign [port_at amp INN] - yinn
    set xsn [expr {2 * $xc - $xp}]

    # run SUMP up the left edge into the left C_M, joined to CFP's tooth
    set ysp [expr {$yinp}]
    vrun metal4 $xp $sump_start $ysp $size(sense_width)
    lassign [box_at array [dict get $array_ports TCFP]] fx0 fy0 fx1 fy1
    set mim_bus $::lemur::mimarray::mim(bus)
    rect metal4 [expr {$xp - $sw}] $fy0 [expr {($fx0 + $fx1) / 2.0}] [expr {$fy0 + $mim_bus}]

    # run SUMN up the right edge, left along the gap and up into the right C_M
    set yturn [expr {$ay1 + $size(array_gap) / 2.0 - 0.2}]
    vrun metal4 $xn $sumn_end $yturn $size(sense_width)
    hrun metal4 $yturn $xsn $xn $size(sense_width)
    vrun metal4 $xsn $yturn $yinn $size(sense_width)
    lassign [box_at array [dict get $array_ports TCFN]] fx0 fy0 fx1 fy1
    rect metal4 [expr {($fx0 + $fx1) / 2.0}] [expr {$fy1 - $mim_bus}] [expr {$xn + $sw}] $fy1

    # find csamp's C_M plates from their top-plate contacts
    foreach net {INP INN} x [list $xp $xsn] y [list $yinp $yinn] {
        lassign [transform v [expr {$x - $xc}] [expr {$y - $yc}]] cx cy
        lassign [box_at amp [chunk csamp mimcc $cx $cy]] x0 y0 x1 y1
        set plate($net) [list [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]]
    }
    load frontend -silent
    set capp [lindex $plate(INP) 1]
    set capn [lindex $plate(INN) 1]

    # Ground lines beside both runs. A line stops 0.3 um short of the C_M's
    # metal4, and a pad on it keeps 1.45 um from the C_M (capm.11); the lines
    # beside the pfet stubs are cut for the stub.
    set g0 [expr {$sw + $size(sense_space)}]
    set g1 [expr {$g0 + $size(sense_width)}]
    set ystub $size(stub_y)
    set cut [expr {$sw + $size(sense_space) + 0.3}]
    set gstart [expr {$sump_end + 0.3}]
    set gsn [expr {$sumn_end + 0.3}]
    set stop_p [expr {$capp + 0.1 - $size(sense_space)}]
    set stop_n [expr {$capn + 0.1 - $size(sense_space)}]
    ground_line [expr {$xp - $g1}] $gstart [expr {$xp - $g0}] [expr {$ystub - $cut}] \
        [list $gstart [expr {$ystub - $cut - 1.0}]]
    ground_line [expr {$xp - $g1}] [expr {$ystub + $cut}] [expr {$xp - $g0}] $stop_p [list [expr {$ystub + $cut}]]
    ground_line [expr {$xp + $g0}] $gstart [expr {$xp + $g1}] $stop_p [list $gstart [expr {$capp - 2.45}]]
    ground_line [expr {$xn + $g0}] $gsn [expr {$xn + $g1}] [expr {$yturn + $g1}] \
        [list $gsn [expr {($gsn + $yturn) / 2.0}]]
    ground_line [expr {$xsn + $g0}] [expr {$yturn + $g0}] [expr {$xn + $g1}] [expr {$yturn + $g1}] \
        [list [expr {($xsn + $xn) / 2.0}]]
    ground_line [expr {$xsn + $g0}] [expr {$yturn + $g0}] [expr {$xsn + $g1}] [expr {$ystub - $cut}] {}
    ground_line [expr {$xsn + $g0}] [expr {$ystub + $cut}] [expr {$xsn + $g1}] $stop_n [list [expr {$ystub + $cut}]]
    ground_line [expr {$xn - $g1}] $gsn [expr {$xn - $g0}] [expr {$yturn - $g0}] \
        [list $gsn [expr {($gsn + $yturn) / 2.0}]]
    ground_line [expr {$xsn - $g1}] [expr {$yturn - $g1}] [expr {$xn - $g0}] [expr {$yturn - $g0}] \
        [list [expr {($xsn + $xn) / 2.0 + 3.0}]]
    ground_line [expr {$xsn - $g1}] [expr {$yturn - $g1}] [expr {$xsn - $g0}] $stop_n [list [expr {$yturn + 0.7}]]

    # lay metal2 planes under both runs past the array's own plane, up under
    # the metal3 rim of csamp's C_M
    set ps $size(plane_side)
    set plane_top_p [expr {$capp - 0.05}]
    set plane_top_n [expr {$capn - 0.05}]
    rect metal2 [expr {$xp - $ps}] [expr {$ay1 - 0.5}] [expr {$xp + $ps}] $plane_top_p
    rect metal2 [expr {$xn - $ps}] [expr {$sumn_end}] [expr {$xn + $ps}] [expr {$yturn + $ps}]
    rect metal2 [expr {$xsn - $ps}] [expr {$ay1 - 0.5}] [expr {$xn + $ps}] [expr {$yturn + $ps}]
    rect metal2 [expr {$xsn - $ps}] [expr {$ay1 - 0.5}] [expr {$xsn + $ps}] $plane_top_n

    # place the summing-node pfets as mirror images, on stubs through the
    # outer ground lines
    set reach 2.5
    lassign [dict get $summing_ports D] dx0 dy0 dx1 dy1
    set dx [expr {($dx0 + $dx1) / 2.0}]
    set dy [expr {($dy0 + $dy1) / 2.0}]
    place summing_p frontend_summing_switch 90v [expr {$xp - $reach - $dy}] [expr {$ystub - $dx}]
    place summing_n frontend_summing_switch 270 [expr {$xsn + $reach + $dy}] [expr {$ystub - $dx}]
    foreach name {summing_p summing_n} {
        dict set instances $name ports $summing_ports
    }
    foreach x [list $xp $xsn] sign {-1 1} {
        set xd [expr {$x + $sign * $reach}]
        hrun metal4 $ystub $x $xd $size(sense_width)
        rect metal2 [expr {$xd - $sign * 0.48}] [expr {$ystub - 0.6}] [expr {$x + $sign * $ps}] [expr {$ystub + 0.6}]
    }

    # Take OUTP over the CINN spine on metal4 into the gap and left under
    # SUMP on metal1. Here and below, the places picked along the array's
    # edges keep clear of the tabs of its dummy units.
    set ygap [expr {$ay1 + 1.16}]
    lassign [port_at array BCFN] - ybf
    set xhop 80.0
    via3 $xhop $ybf
    vrun metal4 $xhop $ybf $ygap 0.4
    via3 $xhop $ygap
    set xout [expr {$xp + $ps + 0.8}]
    hrun metal3 $ygap $xout $xhop $tw
    via $xout $ygap metal1 metal3
    set lx [list [expr {$mx0 - 6.3}]]
    for {set k 1} {$k < 5} {incr k} {
        lappend lx [expr {[lindex $lx 0] - $k * $pitch}]
    }
    lassign $lx x_phi1e x_outp x_outn x_vdd x_vss
    hrun metal1 $ygap $x_outp $xout
    via $x_outp $ygap metal1 metal3

    # take BN up from the CINN spine and right under SUMN on metal1
    lassign [port_at array BCINN] - ybn
    set xbn0 124.0
    set xbn [expr {$mx1 + 6.6}]
    set ybn1 [expr {$yturn + $ps + 0.55}]
    vrun metal3 $xbn0 $ybn [expr {$ay1 + 0.86}] $tw
    via $xbn0 [expr {$ay1 + 0.86}] metal1 metal3
    hrun metal1 [expr {$ay1 + 0.86}] $xbn0 $xbn
    vrun metal1 $xbn [expr {$ay1 + 0.86}] $ybn1
    via $xbn $ybn1 metal1 metal3

    # take BP and OUTN down from the array's bottom edge
    lassign [port_at array BCINP] - ybp
    lassign [port_at array BCFP] - ybo
    set xbp 99.0
    set ybp1 [expr {$ay0 - 0.96}]
    set ybo1 [expr {$ay0 - 1.76}]
    via3 $xbp $ybp
    vrun metal4 $xbp $ybp $ybp1 0.4
    via3 $xbp $ybp1
    set xon 23.3
    vrun metal3 $xon $ybo $ybo1 $tw
    hrun metal3 $ybo1 $x_outn $xon $tw

    # carry csamp's ports out to its edges on metal2
    set amp_ports [boxes [dict get $amp ports]]
    foreach net {OUTP OUTN VSS RSTB EN CM0 CM1 CM2} {
        lassign [dict get $amp_ports $net] px0 py0 px1 py1
        lassign [at amp $px0 [expr {($py0 + $py1) / 2.0}]] x y
        set edge [expr {$net in {OUTP OUTN VSS} ? $mx0 : $mx1}]
        hrun metal2 $y $x $edge
        dict set exits $net $y
    }
    lassign [port_at amp VDD] x y
    via1 $x $y
    hrun metal2 $y $x $mx0
    dict set exits VDD $y

    # run OUTP, OUTN, VDD and VSS up the left channel to csamp
    foreach net {OUTP OUTN VDD VSS} x [list $x_outp $x_outn $x_vdd $x_vss] {
        set y [dict get $exits $net]
        hrun metal2 $y $x $mx0
        via2 $x $y
    }
    vrun metal3 $x_outp $ygap [dict get $exits OUTP] $tw
    vrun metal3 $x_outn $ybo1 [dict get $exits OUTN] $tw
    set yvss [expr {$ay1 + 0.46}]
    vrun metal3 $x_vss $yvss [dict get $exits VSS] $tw
    via2 $x_vss $yvss
    hrun metal2 $yvss $x_vss [expr {$xp - $ps + 0.1}]

    # place the driver row at the top right, phase pins on the top edge
    set drivers {PHI1 PHI1E PHI2 PHIR PHIA}
    lassign [dict get $driver size] dw dh
    set xd0 [expr {$mx1 + 4.2}]
    set yd0 [expr {$my1 - $dh}]
    set k 0
    foreach phase $drivers {
        set name driver_[string tolower $phase]
        place $name phase_driver 0 [expr {$xd0 + $k * $dw}] $yd0
        dict set instances $name ports [boxes [dict get $driver ports]]
        incr k
    }
    set driver_ports [boxes [dict get $driver ports]]

    # set out the tracks over csamp and the lines of the right region
    set ytop0 [expr {$my1 + 0.65}]
    set ytop1 [expr {$ytop0 + $pitch}]
    set block_top [expr {$ytop1 + 0.4}]
    set x_phi1e_r [expr {$mx1 + 1.8}]
    set x_vss_r [expr {$mx1 + 2.6}]

    # place the input switches and bottom-plate nfets, BP's row above BN's
    lassign [dict get $tgate_ports A] ax0_ ay0_ ax1_ ay1_
    lassign [dict get $tgate_ports B] bx0_ by0_ bx1_ by1_
    set tx [expr {$mx1 + 4.2}]
    set tya [expr {$yd0 - 3.9}]
    set tyb [expr {$tya - 10.4}]
    set yb_local [expr {($by0_ + $by1_) / 2.0}]
    lassign [dict get $plate_ports D] qx0 qy0 qx1 qy1
    set qy [expr {($qy0 + $qy1) / 2.0}]
    set mbx [expr {$tx + 8.97 + 0.6 + 1.21}]
    foreach row {p n} ty [list $tya $tyb] {
        place switch_$row tgate_w2 v $tx $ty
        dict set instances switch_$row ports $tgate_ports
        place plate_$row frontend_plate_switch 0 $mbx [expr {$ty - $yb_local - $qy}]
        dict set instances plate_$row ports $plate_ports
    }
    lassign [port_at switch_p GN] xgn -
    lassign [port_at switch_p GP] xgp -
    lassign [port_at plate_p G] xg2 -
    set right_edge [expr {$xd0 + 5 * $dw + 3.3}]
    set x_vss2 [expr {$xd0 + 5 * $dw + 0.8}]
    set x_vdd_r [expr {$x_vss2 + $pitch}]
    set x_bp [expr {$x_vdd_r + $pitch}]

    # jog the phases under and over the driver row to their gate lines
    set yj1 [expr {$yd0 - 0.51}]
    set yj2 [expr {$yj1 - $pitch}]
    set yj3 [expr {$yd0 + 0.49}]
    set yj4 [expr {$yj3 + $pitch}]
    set out [dict create]
    foreach phase $drivers {
        set name driver_[string tolower $phase]
        foreach port {B T} {
            dict set out ${phase}_$port [lindex [port_at $name $port] 0]
        }
    }
    set x [dict get $out PHI1_T]
    vrun metal2 $x $yd0 $yj2
    via2 $x $yj2
    hrun metal3 $yj2 $xgn $x $tw
    set x [dict get $out PHI1_B]
    vrun metal2 $x $yd0 $yj1
    via2 $x $yj1
    hrun metal3 $yj1 $x $xgp $tw
    set x [dict get $out PHI2_T]
    vrun metal2 $x $yd0 $yj1
    via2 $x $yj1
    hrun metal3 $yj1 $xg2 $x $tw
    set x [dict get $out PHI1E_B]
    via2 $x $yj4
    hrun metal3 $yj4 $x_phi1e_r $x $tw

    # drop the gates of both rows on their phase lines
    lassign [port_at switch_n GN] - ygn_n
    lassign [port_at switch_p GN] - ygn_p
    lassign [port_at plate_n G] - yg2_n
    vrun metal3 $xgn $yj2 $ygn_n $tw
    vrun metal3 $xgp $yj1 $ygn_n $tw
    vrun metal3 $xg2 $yj1 $yg2_n $tw
    foreach row {p n} {
        foreach port {GN GP} {
            lassign [port_at switch_$row $port] x y
            via $x $y metal1 metal3
        }
        lassign [port_at plate_$row G] x y
        via2 $x $y
    }

    # bring RSTB and EN down from their drivers to csamp
    foreach net {RSTB EN} source {PHIR_B PHIA_T} {
        set x [dict get $out $source]
        set y [dict get $exits $net]
        via2 $x $yj3
        vrun metal3 $x $yj3 $y $tw
        via2 $x $y
        hrun metal2 $y $mx1 $x
    }

    # carry the CM pins out to the right edge
    foreach net {CM0 CM1 CM2} {
        set y [dict get $exits $net]
        hrun metal2 $y $mx1 $right_edge
        label_port $net metal2 [expr {$right_edge - 0.3}] [expr {$y - 0.1}] [expr {$right_edge - 0.1}] [expr {$y + 0.1}]
    }

    # take the switches' A buses to the input pins and B buses to BP and BN
    foreach row {p n} pin {INP INN} {
        lassign [at switch_$row $ax1_ [expr {($ay0_ + $ay1_) / 2.0}]] xa ya
        lassign [at switch_$row $bx1_ [expr {($by0_ + $by1_) / 2.0}]] xb yb
        hrun metal2 $ya $xa $right_edge 0.32
        label_port $pin metal2 [expr {$right_edge - 0.3}] [expr {$ya - 0.1}] [expr {$right_edge - 0.1}] [expr {$ya + 0.1}]
        lassign [port_at plate_$row D] xq -
        if {$row eq "p"} {
            hrun metal2 $yb $xb $x_bp 0.32
            via2 $x_bp $yb
            set yb_p $yb
        } else {
            hrun metal2 $yb $xb $xq 0.32
            via2 $xbn $yb
            vrun metal3 $xbn $ybn1 $yb $tw
        }
    }
    vrun metal3 $x_bp $ybp1 $yb_p $tw
    hrun metal3 $ybp1 $xbp $x_bp $tw

    # tie the switches' rings to the VSS and VDD lines
    foreach row {p n} ty [list $tya $tyb] {
        lassign [at switch_$row 0.205 -1.0] x y
        via1 $x $y
        hrun metal2 $y $x_vss_r $x
        via2 $x_vss_r $y
        lassign [at switch_$row 8.435 -1.0] x y
        via1 $x $y
        hrun metal2 $y $x $x_vdd_r
        via2 $x_vdd_r $y
        lassign [at plate_$row 2.185 0.5] x y
        via1 $x $y
        hrun metal2 $y $x $x_vss2
        via2 $x_vss2 $y
    }

    # carry the driver rails out to the supply lines
    set yvdd_rail [expr {$yd0 + $dh - 0.33 - 0.205}]
    set yvss_rail [expr {$yd0 + 0.205}]
    hrun metal1 $yvss_rail $x_vss_r $x_vss2 0.41
    via $x_vss_r $yvss_rail metal1 metal3
    via $x_vss2 $yvss_rail metal1 metal3
    hrun metal1 $yvdd_rail [expr {$xd0 + 5 * $dw}] $x_vdd_r 0.41
    via $x_vdd_r $yvdd_rail metal1 metal3

    # run the supply and PHI1E_B lines of the right region
    set yp2 [expr {$plane_top_n - 0.3}]
    vrun metal3 $x_vss_r $yp2 $yvss_rail $tw
    via2 $x_vss_r $yp2
    hrun metal2 $yp2 [expr {$xsn + $ps - 0.2}] $x_vss_r 0.5
    vrun metal3 $x_vss2 $yturn $yvss_rail $tw
    via2 $x_vss2 $yturn
    rect metal2 [expr {$xn + $ps}] [expr {$yturn - 0.5}] [expr {$x_vss2 + 0.2}] [expr {$yturn + 0.5}]
    vrun metal3 $x_phi1e_r [expr {$ysp - 0.2}] $ytop0 $tw
    vrun metal3 $x_vdd_r [expr {$ystub + 1.33}] $ytop1 $tw

    # tie the pfets' gates to PHI1E_B and their rings to VDD
    foreach name {summing_p summing_n} x_line [list $x_phi1e $x_phi1e_r] x_supply [list $x_vdd $x_vdd_r] {
        lassign [port_at $name G] xg yg
        set yj [expr {$ysp - 0.2}]
        via2 $x_line $yj
        hrun metal2 $yj $x_line $xg
        vrun metal2 $xg $yj $yg
        lassign [at $name 1.5 -1.405] x y
        via1 $x $y
        hrun metal2 $y $x $x_supply
        via2 $x_supply $y
    }
    vrun metal3 $x_phi1e [expr {$ysp - 0.2}] $ytop0 $tw
    vrun metal3 $x_vdd [expr {$ystub + 1.33}] $ytop1 $tw
    hrun metal3 $ytop0 $x_phi1e $x_phi1e_r $tw
    hrun metal3 $ytop1 $x_vdd $x_vdd_r $tw

    # bring the phase pins up to the top edge
    lassign [dict get $driver_ports IN] ix0 iy0 ix1 iy1
    set k 0
    foreach phase $drivers {
        lassign [at driver_[string tolower $phase] [expr {($ix0 + $ix1) / 2.0}] $iy1] x y
        vrun metal2 $x $y $block_top 0.2
        label_port $phase metal2 [expr {$x - 0.1}] [expr {$block_top - 0.2}] [expr {$x + 0.1}] $block_top
        incr k
    }

    # label the supply and output ports and the inner nets
    label_port VDD metal3 [expr {$x_vdd - 0.1}] [expr {$ytop1 - 0.1}] [expr {$x_vdd + 0.1}] [expr {$ytop1 + 0.1}]
    label_port VSS metal3 [expr {$x_vss - 0.1}] [expr {$yvss + 2.0}] [expr {$x_vss + 0.1}] [expr {$yvss + 2.2}]
    label_port OUTP metal3 [expr {$x_outp - 0.1}] [expr {$ygap + 2.0}] [expr {$x_outp + 0.1}] [expr {$ygap + 2.2}]
    label_port OUTN metal3 [expr {$x_outn - 0.1}] [expr {$ygap + 2.0}] [expr {$x_outn + 0.1}] [expr {$ygap + 2.2}]
    label_net SUMP metal4 $xp [expr {$ay1 - 20.0}]
    label_net SUMN metal4 $xn [expr {$sumn_end + 10.0}]
    label_net BP metal3 [expr {$x_bp}] [expr {$ybp1 + 10.0}]
    label_net BN metal3 [expr {$xbn}] [expr {$ybn1 + 10.0}]

    select top cell
    set unit [cif scale out]
    lassign [lmap v [box values] {expr {round($v * $unit * 1000) / 1000.0}}] x0 y0 x1 y1
    return [dict create size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]] box [list $x0 $y0 $x1 $y1] \
        ports $ports manifest [manifest [dict get $amp manifest]]]
}

# Manifest of the front end for the ring, shield and dummy checks
#
# Every ring of the subcells is on VSS or VDD. The bottom plates of the
# array are driven plates under the teeth of SUMP and SUMN, both summing
# nodes must be lined with the ground lines drawn beside their runs, and
# csamp's pairs are checked in their windows in this frame.
proc frontend::layout::manifest {amp} {
    set pairs {}
    foreach pair [dict get $amp pairs] {
        lassign $pair name rows window nets
        set window [lmap v [box_at amp $window] {format %.3f $v}]
        set nets [lmap map $nets {regsub {=} $map {=amp.}}]
        lappend pairs [list $name $rows $window $nets]
    }
    return [dict create rings {{VSS ptap devices} {VDD ntap devices}} sense {SUMP SUMN} ground {VSS} \
        driven {BP BN OUTP OUTN} lined {SUMP SUMN} pairs $pairs]
}
