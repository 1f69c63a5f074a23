#!/usr/bin/env tclsh
# Ring and shield layout check

namespace eval ringcheck {
    # CIF units per um
    variable scale 2000
    # conductors from the top down, and the distance within which a
    # neighbour on the same layer must be ground, in um: three times the
    # layer's least spacing
    variable stack {MET5 MET4 CAPM MET3 MET2 MET1 LI}
    variable beside {MET1 0.42 MET2 0.42 MET3 0.9 CAPM 2.52 MET4 0.9 MET5 4.8}
    variable cuts {MCON VIA1 VIA2 VIA3 VIA4}
    # reach of a via stack's pads from their cuts, and the metal3 surround of
    # a MiM top plate, in um
    variable pad_reach 0.5
    variable surround 0.14
    # a run of a lined net is a straight metal4 stretch at least this many
    # times as long as it is wide and at least run_length um long; its ground
    # lines may stop up to allowance um short of its ends, its branches and
    # the pads of its via stacks
    variable run_ratio 5
    variable run_length 4.0
    variable allowance 1.0
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ringcheck::root checks manifest.tcl]

# Read a CIF file from Magic into a dict from layer to boxes {x0 y0 x1 y1}
proc ringcheck::read_cif {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set boxes [dict create]
    set layer ""
    set open 0
    foreach statement [split [regsub -all {\([^)]*\)} $text ""] ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} { continue }
        set words [regexp -all -inline {\S+} $statement]
        switch -glob -- [lindex $words 0] {
            DS { set open 1 }
            DF { set open 0 }
            E - End - 9 { }
            C {
                # only the top-level call of a flat cell, with no transform
                if {$open || [llength $words] != 2} {
                    error "$path: cannot read '$statement' (a flat cell is expected)"
                }
            }
            94 {
                if {[llength $words] < 4} {
                    error "$path: cannot read '$statement'"
                }
            }
            L {
                set layer [lindex $words 1]
            }
            B {
                if {[llength $words] != 5 || $layer eq ""} {
                    error "$path: cannot read '$statement'"
                }
                lassign [lrange $words 1 end] length width cx cy
                foreach value [list $length $width $cx $cy] {
                    if {![string is integer -strict $value]} {
                        error "$path: cannot read '$statement'"
                    }
                }
                dict lappend boxes $layer [list \
                    [expr {2 * $cx - $length}] [expr {2 * $cy - $width}] \
                    [expr {2 * $cx + $length}] [expr {2 * $cy + $width}]]
            }
            default {
                error "$path: cannot read '$statement'"
            }
        }
    }
    return $boxes
}

# Boxes of one layer, or none
proc ringcheck::layer {boxes name} {
    if {[dict exists $boxes $name]} { return [dict get $boxes $name] }
    return {}
}

# A point in um for messages; boxes are in doubled CIF units
proc ringcheck::where {box} {
    variable scale
    lassign $box x0 y0
    return [format "(%.3f, %.3f)" [expr {$x0 / 2.0 / $scale}] [expr {$y0 / 2.0 / $scale}]]
}

# Parts of box a not covered by box b
proc ringcheck::subtract {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$bx0 >= $ax1 || $bx1 <= $ax0 || $by0 >= $ay1 || $by1 <= $ay0} {
        return [list $a]
    }
    set parts {}
    if {$by1 < $ay1} { lappend parts [list $ax0 $by1 $ax1 $ay1] }
    if {$by0 > $ay0} { lappend parts [list $ax0 $ay0 $ax1 $by0] }
    set y0 [expr {max($ay0, $by0)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$bx0 > $ax0} { lappend parts [list $ax0 $y0 $bx0 $y1] }
    if {$bx1 < $ax1} { lappend parts [list $bx1 $y0 $ax1 $y1] }
    return $parts
}

# Parts of box a not covered by any of the boxes
proc ringcheck::uncovered {a boxes} {
    set parts [list $a]
    foreach b $boxes {
        set next {}
        foreach part $parts {
            lappend next {*}[subtract $part $b]
        }
        set parts $next
        if {$parts eq ""} { break }
    }
    return $parts
}

# Distance between two boxes, in doubled CIF units
proc ringcheck::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# Flood the grid of one ring from outside and return the devices it encloses
#
# The grid is made of the edges of the ring's tap and of the device
# diffusion, so every cell lies wholly inside or wholly outside each box.
# The fill is eight-connected: two tap boxes that meet only at a corner
# let it through.
proc ringcheck::ring_encloses {tap devices reached_name} {
    upvar 1 $reached_name reached
    set xs {}
    set ys {}
    foreach box $tap {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set bx0 [tcl::mathfunc::min {*}$xs]
    set bx1 [tcl::mathfunc::max {*}$xs]
    set by0 [tcl::mathfunc::min {*}$ys]
    set by1 [tcl::mathfunc::max {*}$ys]
    set inside {}
    foreach box $devices {
        lassign $box x0 y0 x1 y1
        if {$x1 <= $bx0 || $x0 >= $bx1 || $y1 <= $by0 || $y0 >= $by1} { continue }
        lappend inside $box
        lappend xs [expr {max($x0, $bx0)}] [expr {min($x1, $bx1)}]
        lappend ys [expr {max($y0, $by0)}] [expr {min($y1, $by1)}]
    }
    lappend xs [expr {$bx0 - 2}] [expr {$bx1 + 2}]
    lappend ys [expr {$by0 - 2}] [expr {$by1 + 2}]
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # cells fully covered by the ring's tap
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set covered($i,$j) 0
            foreach box $tap {
                lassign $box x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    set covered($i,$j) 1
                    break
                }
            }
        }
    }

    # eight-connected fill from the border cells
    set stack {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend stack [list $i 0] [list $i [expr {$ny - 1}]]
    }
    for {set j 0} {$j < $ny} {incr j} {
        lappend stack [list 0 $j] [list [expr {$nx - 1}] $j]
    }
    array unset seen
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        if {$i < 0 || $j < 0 || $i >= $nx || $j >= $ny} { continue }
        if {[info exists seen($i,$j)] || $covered($i,$j)} { continue }
        set seen($i,$j) 1
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            lappend stack [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }

    # a device is enclosed when the fill reaches none of its cells
    set enclosed {}
    set reached {}
    foreach box $inside {
        lassign $box x0 y0 x1 y1
        set hit 0
        for {set i 0} {$i < $nx && !$hit} {incr i} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            if {$cx < $x0 || $cx > $x1} { continue }
            for {set j 0} {$j < $ny} {incr j} {
                set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
                if {$cy > $y0 && $cy < $y1 && [info exists seen($i,$j)]} {
                    set hit 1
                    break
                }
            }
        }
        if {$hit} {
            lappend reached $box
        } else {
            lappend enclosed $box
        }
    }
    return $enclosed
}

# Groups of tap boxes that touch or overlap, corners included, each one ring
proc ringcheck::ring_groups {tap} {
    set count [llength $tap]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $tap $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $tap $j] bx0 by0 bx1 by1
            if {$ax0 > $bx1 || $bx0 > $ax1 || $ay0 > $by1 || $by0 > $ay1} { continue }
            set a $i
            while {$parent($a) != $a} { set a $parent($a) }
            set b $j
            while {$parent($b) != $b} { set b $parent($b) }
            if {$a != $b} { set parent($b) $a }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} { set root $parent($root) }
        dict lappend groups $root [lindex $tap $i]
    }
    return [dict values $groups]
}

# Check the rings of a cell; returns a list of problems
#
# Each group of a net's tap boxes that touch is one ring, and is flooded on
# its own, so that a device inside another net's ring between two rings of
# this net does not read as an opening.
proc ringcheck::check_rings {all nets rings} {
    set problems {}
    # devices are diffusion and poly resistor bodies
    set devices [concat [layer $all DIFF] [layer $all POLYRES]]
    set enclosed_any {}
    foreach ring $rings {
        lassign $ring net tap kind
        if {![dict exists $nets $net]} {
            lappend problems "ring $net has no shapes (no label $net)"
            continue
        }
        set tapboxes [layer [dict get $nets $net] TAP]
        if {$tapboxes eq ""} {
            lappend problems "ring $net has no shapes on the tap layer"
            continue
        }
        set holds 0
        foreach group [ring_groups $tapboxes] {
            set enclosed [ring_encloses $group $devices reached]
            foreach box $reached {
                lappend problems "ring $net is open: the outside reaches a device at [where $box]"
            }

            # a bare ring holds no device, so a probe at its centre stands in for one
            if {$kind eq "bare" && $reached eq ""} {
                set xs {}
                set ys {}
                foreach box $group {
                    lassign $box x0 y0 x1 y1
                    lappend xs $x0 $x1
                    lappend ys $y0 $y1
                }
                set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
                set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
                ring_encloses $group [list [list $cx $cy [expr {$cx + 2}] [expr {$cy + 2}]]] probe
                if {$probe ne ""} {
                    lappend problems "ring $net is open: the outside reaches its centre"
                }
            }
            if {$enclosed ne "" && $kind eq "bare"} {
                lappend problems "ring $net is listed as bare but encloses a device at [where [lindex $enclosed 0]]"
            }
            if {$enclosed ne "" || $reached ne ""} { set holds 1 }
            lappend enclosed_any {*}$enclosed
        }
        if {!$holds && $kind ne "bare"} {
            lappend problems "ring $net encloses no device"
        }
    }
    foreach box $devices {
        if {$box ni $enclosed_any} {
            lappend problems "device at [where $box] lies outside every closed ring"
        }
    }
    return $problems
}

# Boxes grown by a margin in doubled CIF units
proc ringcheck::grow {boxes margin} {
    lmap box $boxes {
        lassign $box x0 y0 x1 y1
        list [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
    }
}

# Overlaps of the parts with the boxes
proc ringcheck::overlap {parts boxes} {
    set result {}
    foreach part $parts {
        lassign $part ax0 ay0 ax1 ay1
        foreach box $boxes {
            lassign $box bx0 by0 bx1 by1
            set x0 [expr {max($ax0, $bx0)}]
            set y0 [expr {max($ay0, $by0)}]
            set x1 [expr {min($ax1, $bx1)}]
            set y1 [expr {min($ay1, $by1)}]
            if {$x0 < $x1 && $y0 < $y1} { lappend result [list $x0 $y0 $x1 $y1] }
        }
    }
    return $result
}

# Parts not covered by any of the boxes
proc ringcheck::uncovered_all {parts boxes} {
    set left {}
    foreach part $parts {
        lappend left {*}[uncovered $part $boxes]
    }
    return $left
}

# Boxes of a layer that touch a box, to keep the geometry local
proc ringcheck::near {boxes box} {
    lassign $box ax0 ay0 ax1 ay1
    set result {}
    foreach other $boxes {
        lassign $other bx0 by0 bx1 by1
        if {$bx0 < $ax1 && $bx1 > $ax0 && $by0 < $ay1 && $by1 > $ay0} { lappend result $other }
    }
    return $result
}

# Check the sense nets of a cell; returns a list of problems
#
# Going down from a sense shape, the first conductor met on each part of it
# must be ground, a driven plate, a pad of the net's own via stack (within
# pad_reach of one of its cuts) or the net's own MiM top plate, whose bottom
# plate and surround count as the capacitor's own. Other shapes of the net
# are looked through. Going up, the first conductor met, if any, must be
# ground or the net's own. Beside it on its own layer only its own and ground
# shapes may lie.
proc ringcheck::check_sense {all nets sense ground driven} {
    variable beside
    variable stack
    variable cuts
    variable pad_reach
    variable surround
    variable scale
    set problems {}
    foreach net $sense {
        if {![dict exists $nets $net]} {
            lappend problems "sense net $net has no shapes (no label $net)"
            continue
        }
        set own [dict get $nets $net]

        # ground and driven-plate shapes by layer, the reach of the net's
        # cuts and the footprints of its MiM top plates
        set pads {}
        foreach cut $cuts {
            lappend pads {*}[grow [layer $own $cut] [expr {$pad_reach * 2 * $scale}]]
        }
        set plates [grow [layer $own CAPM] [expr {$surround * 2 * $scale}]]
        foreach metal $stack {
            set grounds($metal) {}
            foreach other $ground {
                if {[dict exists $nets $other]} {
                    lappend grounds($metal) {*}[layer [dict get $nets $other] $metal]
                }
            }
            set shields($metal) $grounds($metal)
            foreach other $driven {
                if {[dict exists $nets $other]} {
                    lappend shields($metal) {*}[layer [dict get $nets $other] $metal]
                }
            }
        }

        set count 0
        foreach {metal distance} $beside {
            set limit [expr {$distance * 2 * $scale}]
            set index [lsearch $stack $metal]
            set mine [layer $own $metal]
            incr count [llength $mine]

            # every other shape near this layer's sense shapes, less own and ground metal
            set strangers {}
            foreach box [layer $all $metal] {
                lappend strangers {*}[uncovered $box [concat $mine $grounds($metal)]]
            }
            foreach box $mine {
                set at [where $box]

                # down to the first conductor under each part
                set parts [list $box]
                set reach [near $pads $box]
                foreach lower [lrange $stack $index+1 end] {
                    set cover [concat [near $shields($lower) $box] [overlap [near [layer $own $lower] $box] $reach]]
                    if {$lower eq "CAPM"} {
                        lappend cover {*}[near [layer $own CAPM] $box]
                    } elseif {$lower eq "MET3"} {
                        lappend cover {*}[overlap [near [layer $all MET3] $box] [near $plates $box]]
                    }
                    set parts [uncovered_all $parts $cover]
                    set foreign [overlap [uncovered_all $parts [layer $own $lower]] [near [layer $all $lower] $box]]
                    if {$foreign ne ""} {
                        lappend problems "sense net $net on $metal at $at has another net on $lower at [where [lindex $foreign 0]] below it"
                        set parts {}
                        break
                    }
                }
                if {$parts ne ""} {
                    lappend problems "sense net $net on $metal at $at has no ground or driven plate below it at [where [lindex $parts 0]]"
                }

                # up to the first conductor over each part
                set parts [list $box]
                foreach upper [lreverse [lrange $stack 0 $index-1]] {
                    set parts [uncovered_all $parts [concat [near $grounds($upper) $box] [near [layer $own $upper] $box]]]
                    set foreign [overlap $parts [near [layer $all $upper] $box]]
                    if {$foreign ne ""} {
                        lappend problems "sense net $net on $metal at $at has another net on $upper at [where [lindex $foreign 0]] above it"
                        break
                    }
                }

                foreach stranger $strangers {
                    if {[distance $box $stranger] < $limit} {
                        lappend problems "sense net $net on $metal at $at has a non-ground neighbour at [where $stranger]"
                        break
                    }
                }
            }
        }
        if {$count == 0} {
            lappend problems "sense net $net has no metal shapes"
        }
    }
    return $problems
}

# Intervals {lo hi} merged where they touch or overlap
proc ringcheck::merge {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval lo hi
        if {[llength $merged] > 0 && $lo <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $hi)}]
        } else {
            lappend merged [list $lo $hi]
        }
    }
    return $merged
}

# Straight runs of a layer's boxes, each {DIR ACROSS0 ACROSS1 ALONG0 ALONG1}
#
# DIR is v or h. A run joins boxes of exactly one width end to end, so it
# stops where the shape widens or a branch leaves it. Magic writes a layer as
# horizontal strips, so a vertical run is also cut where a branch leaves it.
proc ringcheck::runs {boxes} {
    variable run_ratio
    variable run_length
    variable scale
    set least [expr {$run_length * 2 * $scale}]
    set runs {}
    foreach dir {v h} {
        set lanes [dict create]
        foreach box $boxes {
            lassign [axes $dir $box] across0 across1 along0 along1
            dict lappend lanes [list $across0 $across1] [list $along0 $along1]
        }
        dict for {lane stretches} $lanes {
            lassign $lane across0 across1
            set width [expr {$across1 - $across0}]
            foreach stretch [merge $stretches] {
                lassign $stretch along0 along1
                set length [expr {$along1 - $along0}]
                if {$length >= $run_ratio * $width && $length >= $least} {
                    lappend runs [list $dir $across0 $across1 $along0 $along1]
                }
            }
        }
    }
    return $runs
}

# Stretches of {lo hi} that none of the intervals covers
proc ringcheck::gaps {lo hi intervals} {
    set gaps {}
    set at $lo
    foreach interval [merge $intervals] {
        lassign $interval from to
        if {$to <= $at} { continue }
        if {$from >= $hi} { break }
        if {$from > $at} { lappend gaps [list $at $from] }
        set at $to
    }
    if {$at < $hi} { lappend gaps [list $at $hi] }
    return $gaps
}

# A box as {ACROSS0 ACROSS1 ALONG0 ALONG1} of a run's direction
proc ringcheck::axes {dir box} {
    lassign $box x0 y0 x1 y1
    if {$dir eq "v"} {
        return [list $x0 $x1 $y0 $y1]
    }
    return [list $y0 $y1 $x0 $x1]
}

# Sides of a run that face a MiM capacitor within the MiM top plate's side distance
proc ringcheck::plate_sides {run capacitors} {
    variable beside
    variable scale
    set limit [expr {[dict get $beside CAPM] * 2 * $scale}]
    lassign $run dir across0 across1 along0 along1
    set sides {}
    foreach box $capacitors {
        lassign [axes $dir $box] b0 b1 c0 c1
        if {$c0 >= $along1 || $c1 <= $along0} { continue }
        if {$b1 <= $across0 && $b1 > $across0 - $limit} { lappend sides low }
        if {$b0 >= $across1 && $b0 < $across1 + $limit} { lappend sides high }
    }
    return [lsort -unique $sides]
}

# Check the lined nets of a cell; returns a list of problems
#
# Every metal4 run of a lined net needs ground on metal4 within the side
# distance along both long sides. A side may go unlined within allowance of
# the run's ends, of own metal that leaves it sideways and of the pads of its
# own via stacks. Metal over a MiM capacitor is its top plate, not a run.
# The runs of a MiM array follow the array's own pattern: a
# tooth (a run with a MiM capacitor within the MiM top plate's side distance
# on one side) is judged on its other side only, and a spine stretch (a run
# that meets a tooth at both ends) is not judged.
proc ringcheck::check_lined {all nets lined ground} {
    variable beside
    variable pad_reach
    variable allowance
    variable scale
    set limit [expr {round([dict get $beside MET4] * 2 * $scale)}]
    set slack [expr {round($allowance * 2 * $scale)}]
    set reach [expr {round($pad_reach * 2 * $scale)}]
    set grounds {}
    foreach other $ground {
        if {[dict exists $nets $other]} {
            lappend grounds {*}[layer [dict get $nets $other] MET4]
        }
    }
    set problems {}
    foreach net $lined {
        if {![dict exists $nets $net]} {
            lappend problems "lined net $net has no shapes (no label $net)"
            continue
        }
        set own [dict get $nets $net]
        set metal [layer $own MET4]
        set pads [grow [concat [layer $own VIA3] [layer $own VIA4]] $reach]
        set capacitors [layer $all CAPM]
        set runs [runs [uncovered_all $metal $capacitors]]
        if {$runs eq ""} {
            lappend problems "lined net $net has no run on MET4"
            continue
        }

        # find the teeth of MiM arrays
        set teeth {}
        foreach run $runs {
            set plated($run) [plate_sides $run $capacitors]
            if {$plated($run) ne ""} { lappend teeth $run }
        }

        foreach run $runs {
            lassign $run dir across0 across1 along0 along1

            # skip a spine stretch between two teeth
            set ends 0
            foreach tooth $teeth {
                if {[lindex $tooth 0] eq $dir} { continue }
                lassign $tooth - b0 b1 c0 c1
                if {$c0 < $across1 && $c1 > $across0 && ($b1 == $along0 || $b0 == $along1)} { incr ends }
            }
            if {$ends >= 2} { continue }

            # places along the run where a side may go unlined
            set excused [list [list $along0 [expr {$along0 + $slack}]] [list [expr {$along1 - $slack}] $along1]]
            foreach box $pads {
                lassign [axes $dir $box] b0 b1 c0 c1
                if {$b0 < $across1 && $b1 > $across0 && $c0 < $along1 && $c1 > $along0} {
                    lappend excused [list [expr {$c0 - $slack}] [expr {$c1 + $slack}]]
                }
            }

            set names [expr {$dir eq "v" ? {left right} : {below above}}]
            foreach side {low high} name $names {
                if {$side in $plated($run)} { continue }
                if {$side eq "low"} {
                    set edge $across0
                    set strip [list [expr {$edge - $limit}] $edge]
                } else {
                    set edge $across1
                    set strip [list $edge [expr {$edge + $limit}]]
                }

                # ground within the side distance, and own metal leaving this side
                set covered $excused
                foreach box $grounds {
                    lassign [axes $dir $box] b0 b1 c0 c1
                    if {$b0 < [lindex $strip 1] && $b1 > [lindex $strip 0] && $c0 < $along1 && $c1 > $along0} {
                        lappend covered [list $c0 $c1]
                    }
                }
                foreach box $metal {
                    lassign [axes $dir $box] b0 b1 c0 c1
                    if {$side eq "low"} {
                        set leaves [expr {$b0 < $edge && $b1 >= $edge}]
                    } else {
                        set leaves [expr {$b0 <= $edge && $b1 > $edge}]
                    }
                    if {$leaves && $c0 <= $along1 && $c1 >= $along0} {
                        lappend covered [list [expr {$c0 - $slack}] [expr {$c1 + $slack}]]
                    }
                }

                foreach gap [gaps $along0 $along1 $covered] {
                    lassign $gap from to
                    if {$dir eq "v"} {
                        set at [list $across0 $along0]
                        set span "from [where [list $edge $from]] to [where [list $edge $to]]"
                    } else {
                        set at [list $along0 $across0]
                        set span "from [where [list $from $edge]] to [where [list $to $edge]]"
                    }
                    lappend problems "lined net $net on MET4 at [where $at] has no ground line on its $name side $span"
                }
            }
        }
    }
    return $problems
}

# Dump a layout through Magic and read its CIF files
proc ringcheck::dump {mag nets dir} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $ringcheck::root checks dump.tcl]
    if {[catch {exec env LEMUR_MAG=$mag LEMUR_DUMP=$dir LEMUR_NETS=$nets \
            magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]} {
        set lines [lsearch -all -inline [split $output \n] "ringcheck:*"]
        if {$lines eq ""} { set lines [list "Magic failed: [string range $output end-300 end]"] }
        error [join $lines "; "]
    }
    if {![file exists [file join $dir all.cif]]} {
        error "Magic wrote no CIF for $mag"
    }
    set all [read_cif [file join $dir all.cif]]
    set found [dict create]
    set index 0
    foreach net $nets {
        incr index
        if {[file exists [file join $dir net_$index.missing]]} { continue }
        set path [file join $dir net_$index.cif]
        if {![file exists $path]} {
            error "Magic wrote no CIF for net $net"
        }
        dict set found $net [read_cif $path]
    }
    return [list $all $found]
}

# Check one layout against its expected list; returns a list of problems
proc ringcheck::check {mag expected} {
    set rings [dict get $expected rings]
    set sense [dict get $expected sense]
    set ground [dict get $expected ground]
    set driven [dict get $expected driven]
    set lined [dict get $expected lined]
    set nets [lsort -unique [concat [lmap ring $rings {lindex $ring 0}] $sense $ground $driven $lined]]
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ringcheck-[pid]-[file rootname [file tail $mag]]]
    file delete -force $dir
    try {
        lassign [dump $mag $nets $dir] all found
    } on error message {
        file delete -force $dir
        return [list $message]
    }
    file delete -force $dir
    set problems {}
    foreach net [concat $ground $driven] {
        if {![dict exists $found $net]} {
            lappend problems "listed net $net has no shapes (no label $net)"
        }
    }
    return [concat $problems [check_rings $all $found $rings] [check_sense $all $found $sense $ground $driven] \
        [check_lined $all $found $lined $ground]]
}

# Read an expected list from a file of "key {values}" lines
proc ringcheck::read_expected {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set expected [dict create rings {} sense {} ground {} driven {} lined {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set key [lindex $line 0]
        if {![dict exists $expected $key] || [llength $line] != 2} {
            error "$path: cannot read '$line'"
        }
        dict set expected $key [lindex $line 1]
    }
    return $expected
}

# Expected list of a generated cell: rings from its parameters, nets from its netlist
proc ringcheck::expected_cell {cell netlist} {
    set expected [dict create rings [::lemur::rings $cell] sense {} ground {} driven {} lined {}]
    set f [open $netlist]
    foreach line [split [read $f] \n] {
        if {[regexp {^\*\s*(sense|ground|driven):\s*(.*)$} $line -> key nets]} {
            dict set expected $key [string trim $nets]
        }
    }
    close $f
    return $expected
}

proc ringcheck::main {argv} {
    variable root
    uplevel #0 [list source [file join $root primitives generate.tcl]]
    set failed 0
    set jobs {}
    set usage [join {
        "usage: ringcheck.tcl ?CELL ...?"
        "   or: ringcheck.tcl -manifest MANIFEST LAYOUT.mag"
        "   or: ringcheck.tcl -expect LIST LAYOUT.mag"
    } \n]
    switch -- [lindex $argv 0] {
        -manifest - -expect {
            if {[llength $argv] != 3} {
                error $usage
            }
            lassign $argv option list mag
            set name [file rootname [file tail $mag]]
            if {$option eq "-manifest"} {
                set reader manifest::read
            } else {
                set reader ringcheck::read_expected
            }
            if {[catch {$reader $list} expected]} {
                puts "ringcheck $name: FAIL: $expected"
                return 1
            }
            lappend jobs [list $mag $expected]
        }
        default {
            if {[string index [lindex $argv 0] 0] eq "-"} {
                error "unknown option [lindex $argv 0]\n$usage"
            }
            set names $argv
            if {$names eq ""} { set names [dict keys $::lemur::cells] }
            foreach cell $names {
                set netlist [file join $root build netlist $cell.spice]
                if {![file exists $netlist]} {
                    puts "ringcheck $cell: FAIL: no netlist at $netlist"
                    incr failed
                    continue
                }
                lappend jobs [list [file join $root build mag $cell.mag] [expected_cell $cell $netlist]]
            }
        }
    }
    foreach job $jobs {
        lassign $job mag expected
        set name [file rootname [file tail $mag]]
        set problems [check $mag $expected]
        if {$problems eq ""} {
            puts "ringcheck $name: pass"
        } else {
            incr failed
            foreach problem $problems {
                puts "ringcheck $name: FAIL: $problem"
            }
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ringcheck::main $argv} failed]} {
        puts "ringcheck: FAIL: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
