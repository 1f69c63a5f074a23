# MiM unit array with centroid placement and dummy ring

namespace eval lemur::mimarray {
    namespace path ::lemur

    # sizes of the array in um; gap_y holds one bottom-plate track each way,
    # and each further track of a channel adds track
    variable mim
    array set mim {
        capm_min   2.0
        capm_max   30.0
        margin     0.14
        gap_x      3.9
        gap_y      4.0
        sense      1.0
        bus        0.5
        space      0.3
        tab        2.0
        track      0.8
        spine_step 1.5
        side_step  1.3
    }
}

# Check the capacitor list, {NAME UNITS ...}
#
# SPICE does not tell case apart, so names that differ only in case are the
# same name. XDUMMY is the instance of the dummy units.
proc lemur::mimarray::check_caps {caps} {
    if {[catch {llength $caps} count] || $count < 2 || $count % 2 != 0} {
        fail "caps must be a list of capacitor names and unit counts, got '$caps'"
    }
    set seen {}
    foreach {name units} $caps {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            fail "capacitor name '$name' is not a word of letters, digits and underscores that starts with a letter"
        }
        if {[string toupper $name] in $seen} {
            fail "capacitor '$name' is named twice in '$caps'"
        }
        if {[string toupper $name] eq "DUMMY"} {
            fail "capacitor name '$name' is taken by the dummy units"
        }
        lappend seen [string toupper $name]
        count "units of $name" $units 2 400
        if {$units % 2 != 0} {
            fail "$name has $units units, and the common centroid needs them in pairs"
        }
    }
}

# Side of each capacitor: the first of the list low, the second high, and so on
proc lemur::mimarray::sides {caps} {
    set sides [dict create]
    set index 0
    foreach {name units} $caps {
        dict set sides $name [expr {$index % 2 == 0 ? "low" : "high"}]
        incr index
    }
    return $sides
}

# Place the units of each capacitor in the active grid
#
# Positions come in pairs that are point-symmetric about the centre of the
# grid, so every capacitor built from whole pairs has its centroid there.
# Pairs nearest the centre are handed out first, each to the capacitor that
# is least filled so far. The first and second, the third and fourth and so
# on of the list are couples. When the two of a couple have the same unit
# count, the second takes the mirror image about the vertical centre line of
# every pair that the first takes. A pair that is its own image goes to the
# second, and the first takes the next free pair that is its own image.
# Returns a dict from "column,row" to the name.
proc lemur::mimarray::placement {columns rows caps} {
    set total 0
    foreach {name units} $caps {
        incr total $units
    }
    set positions [expr {$columns * $rows}]
    if {$total > $positions} {
        fail "$total units do not fit the $columns by $rows active grid"
    }
    if {$total < $positions} {
        fail "$total units leave [expr {$positions - $total}] of the $columns by $rows active positions empty"
    }

    # list the point-symmetric pairs, nearest the centre first
    set pairs {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set mc [expr {$columns - 1 - $c}]
            set mr [expr {$rows - 1 - $r}]
            if {$c * $rows + $r > $mc * $rows + $mr} { continue }
            set d [expr {hypot($c - ($columns - 1) / 2.0, $r - ($rows - 1) / 2.0)}]
            lappend pairs [list [format %.6f $d] $c $r $mc $mr]
        }
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]

    # pair up the couples of equal count
    set names [dict keys $caps]
    set partner [dict create]
    for {set k 0} {$k + 1 < [llength $names]} {incr k 2} {
        set first [lindex $names $k]
        set second [lindex $names $k+1]
        if {[dict get $caps $first] == [dict get $caps $second]} {
            dict set partner $first $second
        }
    }
    set followers [dict values $partner]

    set placed [dict create]
    foreach {name units} $caps {
        dict set filled $name 0
    }
    foreach pair $pairs {
        lassign $pair d c r mc mr
        if {[dict exists $placed $c,$r]} { continue }
        set best ""
        foreach {name units} $caps {
            if {$name in $followers} { continue }
            set have [dict get $filled $name]
            if {$have >= $units} { continue }
            set fraction [expr {double($have) / $units}]
            if {$best eq "" || $fraction < $bestfraction} {
                set best $name
                set bestfraction $fraction
            }
        }
        if {![dict exists $partner $best]} {
            dict set placed $c,$r $best
            dict set placed $mc,$mr $best
            dict incr filled $best 2
            continue
        }

        # hand the pair and its image to the couple
        set second [dict get $partner $best]
        set own [list $c $r $mc $mr]
        set image [list [expr {$columns - 1 - $c}] $r $c $mr]
        if {[lindex $image 0] == $c || $r == $mr} {
            set image $own
            set own [free_pair $pairs $placed $image 1 $columns $rows]
        } elseif {[dict exists $placed [lindex $image 0],$r]} {
            set image [free_pair $pairs $placed $own 0 $columns $rows]
        }
        foreach {who where} [list $best $own $second $image] {
            lassign $where pc pr qc qr
            dict set placed $pc,$pr $who
            dict set placed $qc,$qr $who
            dict incr filled $who 2
        }
    }
    return $placed
}

# Next free pair in order other than skip; with own_image set, the next that is its own mirror image, if one is left
proc lemur::mimarray::free_pair {pairs placed skip own_image columns rows} {
    foreach pair $pairs {
        lassign $pair d c r mc mr
        if {[dict exists $placed $c,$r] || [list $c $r $mc $mr] eq $skip} { continue }
        set self [expr {$columns - 1 - $c == $c || $rows - 1 - $r == $r}]
        if {$own_image && !$self} { continue }
        return [list $c $r $mc $mr]
    }
    if {$own_image} {
        return [free_pair $pairs $placed $skip 0 $columns $rows]
    }
    fail "no free position is left for a mirror pair"
}

# Depth of each name in a sequence along an edge, for nested spines
#
# Each name is joined by a spine from its first to its last place in the
# sequence, and a spine may not cross the tooth of another name. A name whose
# span holds another's lies outside it. Returns a dict from name to depth,
# 0 outermost.
proc lemur::mimarray::nesting {sequence edge} {
    set sequence [lsearch -all -inline -not -exact $sequence ""]
    set first [dict create]
    set last [dict create]
    set index 0
    foreach name $sequence {
        if {![dict exists $first $name]} { dict set first $name $index }
        dict set last $name $index
        incr index
    }
    set depth [dict create]
    dict for {name start} $first {
        dict set depth $name 0
    }
    dict for {inner low} $first {
        set high [dict get $last $inner]
        dict for {outer start} $first {
            set end [dict get $last $outer]
            if {$outer eq $inner || $end < $low || $start > $high} { continue }
            if {$low < $start && $end < $high} { continue }
            set inside [lrange $sequence [expr {$low + 1}] [expr {$high - 1}]]
            if {$start > $low || $end < $high || $outer in $inside} {
                fail "$inner and $outer take turns along the $edge edge, so their spines would cross"
            }
            dict incr depth $inner
        }
    }
    return $depth
}

# Levels of a nesting counted from the inside, 0 nearest the array, and their count
proc lemur::mimarray::levels {depth} {
    set deepest 0
    dict for {name value} $depth {
        set deepest [expr {max($deepest, $value)}]
    }
    set levels [dict create]
    dict for {name value} $depth {
        dict set levels $name [expr {$deepest - $value}]
    }
    return [list $levels [expr {$deepest + 1}]]
}

# Route the array: the owner of each tooth, the tracks of each channel and the spine levels
#
# A column holds one capacitor of each side, whose units take their top
# plates to the gap beside it, low to the left and high to the right. A
# column without a unit of a side gets the tooth of that side's first
# capacitor, so an array of two capacitors is wired the same whatever the
# placement. Bottom plates of the low side go down and left, those of the
# high side up and right. Capacitors that share a row take stacked tracks,
# the one whose track the other's straps would cross being farther out.
proc lemur::mimarray::route {columns rows caps} {
    set placed [placement $columns $rows $caps]
    set sides [sides $caps]
    set first [dict create]
    foreach {name units} $caps {
        set side [dict get $sides $name]
        if {![dict exists $first $side]} { dict set first $side $name }
    }

    # find the tooth of each side in each column
    set teeth [dict create low {} high {}]
    for {set c 0} {$c < $columns} {incr c} {
        foreach side {low high} {
            set here {}
            for {set r 0} {$r < $rows} {incr r} {
                set name [dict get $placed $c,$r]
                if {[dict get $sides $name] eq $side && $name ni $here} { lappend here $name }
            }
            if {[llength $here] > 1} {
                fail "column $c holds [join $here { and }], which both take their top plates to the $side side; a column may hold one capacitor of each side"
            }
            if {$here eq "" && [dict exists $first $side]} { set here [dict get $first $side] }
            dict lappend teeth $side $here
        }
    }

    # stack the bottom-plate tracks of each row, nearest first
    set tracks [dict create low {} high {}]
    for {set r 0} {$r < $rows} {incr r} {
        foreach side {low high} {
            set groups [dict create]
            for {set c 0} {$c < $columns} {incr c} {
                set name [dict get $placed $c,$r]
                if {[dict get $sides $name] ne $side} { continue }
                dict lappend groups $name $c
            }
            set stack {}
            dict for {name where} $groups {
                lappend stack [list $name [lindex $where 0] [lindex $where end]]
            }
            set stack [lsort -integer -index 1 $stack]
            for {set k 1} {$k < [llength $stack]} {incr k} {
                if {[lindex $stack $k-1 2] > [lindex $stack $k 1]} {
                    fail "row $r mixes the units of [lindex $stack $k-1 0] and [lindex $stack $k 0], which both take their bottom plates to the $side side"
                }
            }
            if {$side eq "high"} { set stack [lreverse $stack] }
            if {$stack eq "" && [dict exists $first $side]} {
                set stack [list [list [dict get $first $side] 0 [expr {$columns - 1}]]]
            }
            dict lappend tracks $side $stack
        }
    }

    # nest the spines along each edge
    set route [dict create placed $placed sides $sides teeth $teeth tracks $tracks]
    foreach {key side edge} {bottom low bottom top high top} {
        lassign [levels [nesting [dict get $teeth $side] $edge]] levels count
        dict set route $key $levels
        dict set route ${key}_levels $count
    }
    set left {}
    foreach stack [dict get $tracks low] {
        foreach track [lreverse $stack] { lappend left [lindex $track 0] }
    }
    set right {}
    foreach stack [dict get $tracks high] {
        foreach track $stack { lappend right [lindex $track 0] }
    }
    foreach {key sequence} [list left $left right $right] {
        lassign [levels [nesting $sequence $key]] levels count
        dict set route $key $levels
        dict set route ${key}_levels $count
    }
    set most [dict create low 1 high 1]
    foreach side {low high} {
        foreach stack [dict get $tracks $side] {
            dict set most $side [expr {max([dict get $most $side], [llength $stack])}]
        }
    }
    dict set route slots $most
    return $route
}

# Check the parameters of an array, {unit columns rows caps}, and return its route
#
# unit is the side of a unit in um, columns and rows the size of the active
# grid, and caps the list of capacitors and their unit counts.
proc lemur::mimarray::check {params} {
    variable mim
    parameters mimarray $params {unit columns rows caps}
    dict with params {}
    number "unit size" $unit $mim(capm_min) $mim(capm_max)
    count "columns" $columns 1 20
    count "rows" $rows 1 20
    check_caps $caps
    return [route $columns $rows $caps]
}

# Draw one unit at (x, y): bottom plate, capacitor, contacts and top pad
proc lemur::mimarray::draw_unit {x y unit} {
    variable mim
    set m $mim(margin)
    rect metal3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $unit + $m}] [expr {$y + $unit + $m}]
    rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
    rect metal4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $unit - 0.1}] [expr {$y + $unit - 0.1}]
}

# Draw the array: active grid of columns x rows inside a ring of dummy units
#
# Top plates of the low side run left on metal4 to a tooth in the gap left
# of their column, and the teeth run down to a spine below the array. Those
# of the high side run right and up. Every gap keeps a grounded metal4 line
# between its two teeth. Bottom plates run on metal3 to tracks in the
# channels between the rows, joined by spines left (low) and right (high).
# A metal2 plane on VSS lies under the whole array.
proc lemur::mimarray::draw {params} {
    variable mim
    set route [check $params]
    dict with params {}
    set placed [dict get $route placed]
    set sides [dict get $route sides]
    set tracks [dict get $route tracks]
    set below [dict get $route slots high]
    set above [dict get $route slots low]
    set gap_y [expr {$mim(gap_y) + ($below + $above - 2) * $mim(track)}]
    set px [expr {$unit + $mim(gap_x)}]
    set py [expr {$unit + $gap_y}]
    set nc [expr {$columns + 2}]
    set nr [expr {$rows + 2}]
    set m $mim(margin)
    set half [expr {$mim(bus) / 2.0}]
    set t $mim(tab)

    # place the gap and channel lines: in gap i (left of column i) the high
    # tooth, ground, the low tooth; in channel j (below row j) the high
    # side's tracks low and the low side's high
    for {set i 1} {$i < $nc} {incr i} {
        set pad [expr {($i - 1) * $px + $unit - 0.1}]
        set xtb($i) [expr {$pad + $mim(sense) + $half}]
        set xgnd($i) [expr {$xtb($i) + $mim(bus) + $mim(space)}]
        set xta($i) [expr {$xgnd($i) + $mim(bus) + $mim(space)}]
    }
    for {set j 1} {$j < $nr} {incr j} {
        set top [expr {($j - 1) * $py + $unit}]
        set base [expr {$top + 1.34 + $half}]
        for {set k 0} {$k < $below} {incr k} {
            set yup($j,$k) [expr {$base + $k * $mim(track)}]
        }
        for {set k 0} {$k < $above} {incr k} {
            set ydown($j,$k) [expr {$base + ($below + $above - 1 - $k) * $mim(track)}]
        }
    }

    # outline the wiring around the ring, with room for every spine level
    set step $mim(side_step)
    set rise $mim(spine_step)
    set xmin [expr {-$m - $t - 0.5 - 1.0 - ([dict get $route left_levels] - 1) * $step}]
    set xmax [expr {($nc - 1) * $px + $unit + $m + $t + 0.5 + 1.0 + ([dict get $route right_levels] - 1) * $step}]
    set ymin [expr {-$m - $t - 0.5 - $mim(bus) - 0.5 - ([dict get $route bottom_levels] - 1) * $rise}]
    set ymax [expr {($nr - 1) * $py + $unit + $m + $t + 0.5 + $mim(bus) + 0.5 + ([dict get $route top_levels] - 1) * $rise}]
    set yta [expr {$ymin + 0.5 + $half + ([dict get $route bottom_levels] - 1) * $rise}]
    set ytb [expr {$ymax - 0.5 - $half - ([dict get $route top_levels] - 1) * $rise}]
    set xba [expr {$xmin + 0.5 + ([dict get $route left_levels] - 1) * $step}]
    set xbb [expr {$xmax - 0.5 - ([dict get $route right_levels] - 1) * $step}]

    # find each capacitor's bottom-plate track in each channel
    for {set r 0} {$r < $rows} {incr r} {
        set k 0
        foreach track [lindex [dict get $tracks low] $r] {
            set down([lindex $track 0],$r) $k
            incr k
        }
        set k 0
        foreach track [lindex [dict get $tracks high] $r] {
            set up([lindex $track 0],$r) $k
            incr k
        }
    }

    # draw the units
    for {set i 0} {$i < $nc} {incr i} {
        for {set j 0} {$j < $nr} {incr j} {
            set x [expr {$i * $px}]
            set y [expr {$j * $py}]
            set xc [expr {$x + $unit / 2.0}]
            set yc [expr {$y + $unit / 2.0}]
            draw_unit $x $y $unit
            set ring [expr {$i == 0 || $j == 0 || $i == $nc - 1 || $j == $nr - 1}]
            if {$ring} {

                # ground a dummy through a tab pointing out of the array
                if {$i == 0} {
                    ground_pad [expr {$x - $m - $t}] [expr {$yc - 1}] [expr {$x + 0.1}] [expr {$yc + 1}]
                } elseif {$i == $nc - 1} {
                    ground_pad [expr {$x + $unit - 0.1}] [expr {$yc - 1}] [expr {$x + $unit + $m + $t}] [expr {$yc + 1}]
                } elseif {$j == 0} {
                    ground_pad [expr {$xc - 1}] [expr {$y - $m - $t}] [expr {$xc + 1}] [expr {$y + 0.1}]
                } else {
                    ground_pad [expr {$xc - 1}] [expr {$y + $unit - 0.1}] [expr {$xc + 1}] [expr {$y + $unit + $m + $t}]
                }
                continue
            }
            set name [dict get $placed [expr {$i - 1}],[expr {$j - 1}]]
            if {[dict get $sides $name] eq "low"} {
                set yt $ydown($j,$down($name,[expr {$j - 1}]))
                rect metal3 [expr {$xc - 0.5}] [expr {$yt - $half}] [expr {$xc + 0.5}] [expr {$y - $m}]
                rect metal4 [expr {$xta($i) - $half}] [expr {$yc - 0.5}] [expr {$x + 0.1}] [expr {$yc + 0.5}]
            } else {
                set yt $yup([expr {$j + 1}],$up($name,[expr {$j - 1}]))
                rect metal3 [expr {$xc - 0.5}] [expr {$y + $unit + $m}] [expr {$xc + 0.5}] [expr {$yt + $half}]
                rect metal4 [expr {$x + $unit - 0.1}] [expr {$yc - 0.5}] [expr {$xtb([expr {$i + 1}]) + $half}] [expr {$yc + 0.5}]
            }
        }
    }

    # lay the teeth and the ground lines in the gaps
    set yinner [expr {$yta + $half + $mim(sense)}]
    set youter [expr {$ytb - $half - $mim(sense)}]
    set ylow [expr {$yta + $half + $mim(space)}]
    set yhigh [expr {$ytb - $half - $mim(space)}]
    for {set i 1} {$i < $nc} {incr i} {
        if {$i <= $columns} {
            set name [lindex [dict get $route teeth low] [expr {$i - 1}]]
            if {$name ne ""} {
                set y0 [expr {$yta - [dict get $route bottom $name] * $rise}]
                rect metal4 [expr {$xta($i) - $half}] [expr {$y0 - $half}] [expr {$xta($i) + $half}] $youter
                lappend tooth(low,$name) $xta($i)
            }
        }
        if {$i >= 2} {
            set name [lindex [dict get $route teeth high] [expr {$i - 2}]]
            if {$name ne ""} {
                set y1 [expr {$ytb + [dict get $route top $name] * $rise}]
                rect metal4 [expr {$xtb($i) - $half}] $yinner [expr {$xtb($i) + $half}] [expr {$y1 + $half}]
                lappend tooth(high,$name) $xtb($i)
            }
        }
        rect metal4 [expr {$xgnd($i) - $half}] $ylow [expr {$xgnd($i) + $half}] $yhigh
        foreach yend [list $ylow $yhigh] {
            set y0 [expr {$yend == $ylow ? $ylow : $yhigh - 1.0}]
            ground_pad [expr {$xgnd($i) - $half}] $y0 [expr {$xgnd($i) + $half}] [expr {$y0 + 1.0}]
        }
    }

    # join each capacitor's teeth by its spine
    foreach {name units} $caps {
        set side [dict get $sides $name]
        if {![info exists tooth($side,$name)]} { continue }
        set x0 [expr {[lindex $tooth($side,$name) 0] - $half}]
        set x1 [expr {[lindex $tooth($side,$name) end] + $half}]
        if {$side eq "low"} {
            set ys [expr {$yta - [dict get $route bottom $name] * $rise}]
            set toppin [list $x0 [expr {$ys - 0.1}] [expr {$x0 + 0.2}] [expr {$ys + 0.1}]]
        } else {
            set ys [expr {$ytb + [dict get $route top $name] * $rise}]
            set toppin [list [expr {$x1 - 0.2}] [expr {$ys - 0.1}] $x1 [expr {$ys + 0.1}]]
        }
        if {[llength $tooth($side,$name)] > 1} {
            rect metal4 $x0 [expr {$ys - $half}] $x1 [expr {$ys + $half}]
        }
        set pins(T$name) [list metal4 {*}$toppin]
    }

    # lay the bottom-plate tracks in the channels and join them by spines
    for {set r 0} {$r < $rows} {incr r} {
        set j [expr {$r + 1}]
        set stack [lindex [dict get $tracks low] $r]
        set k 0
        foreach track $stack {
            lassign $track name c0 c1
            set x [expr {$xba - [dict get $route left $name] * $step}]
            set xend [expr {($nc - 2) * $px + $unit}]
            if {$k < [llength $stack] - 1} { set xend [expr {($c1 + 1) * $px + $unit / 2.0 + 0.5}] }
            rect metal3 [expr {$x - 0.5}] [expr {$ydown($j,$k) - $half}] $xend [expr {$ydown($j,$k) + $half}]
            lappend channel(low,$name) [list $x $ydown($j,$k)]
            incr k
        }
        set j [expr {$r + 2}]
        set stack [lindex [dict get $tracks high] $r]
        set k 0
        foreach track $stack {
            lassign $track name c0 c1
            set x [expr {$xbb + [dict get $route right $name] * $step}]
            set xstart $px
            if {$k < [llength $stack] - 1} { set xstart [expr {($c0 + 1) * $px + $unit / 2.0 - 0.5}] }
            rect metal3 $xstart [expr {$yup($j,$k) - $half}] [expr {$x + 0.5}] [expr {$yup($j,$k) + $half}]
            lappend channel(high,$name) [list $x $yup($j,$k)]
            incr k
        }
    }
    foreach {name units} $caps {
        set side [dict get $sides $name]
        if {![info exists channel($side,$name)]} { continue }
        set ends [lsort -real -index 1 $channel($side,$name)]
        lassign [lindex $ends 0] x y0
        set y1 [lindex $ends end 1]
        if {[llength $ends] > 1} {
            rect metal3 [expr {$x - 0.5}] [expr {$y0 - $half}] [expr {$x + 0.5}] [expr {$y1 + $half}]
        }
        set pins(B$name) [list metal3 [expr {$x - 0.1}] [expr {$y0 - 0.1}] [expr {$x + 0.1}] [expr {$y0 + 0.1}]]
    }

    # lay the ground plane and mark the ports
    rect metal2 [expr {$xmin - 0.5}] [expr {$ymin - 0.5}] [expr {$xmax + 0.5}] [expr {$ymax + 0.5}]
    foreach plate {T B} {
        foreach {name units} $caps {
            pin $plate$name {*}$pins($plate$name)
        }
    }
    pin VSS metal2 [expr {$xmin - 0.5}] [expr {$ymin - 0.5}] [expr {$xmin - 0.3}] [expr {$ymin - 0.3}]
}

# Subcircuit lines of an array, with the sense, ground and driven nets that
# the ring and shield check reads
proc lemur::mimarray::netlist {cell params} {
    dict with params {}
    set ring [expr {($columns + 2) * ($rows + 2) - $columns * $rows}]
    set tops [lmap {name units} $caps {string cat T $name}]
    set bottoms [lmap {name units} $caps {string cat B $name}]
    set lines [list "* sense: [join $tops]" "* ground: VSS" "* driven: [join $bottoms]" ".subckt $cell [join $tops] [join $bottoms] VSS"]
    foreach {name units} $caps {
        lappend lines [format "X%s T%s B%s sky130_fd_pr__cap_mim_m3_1 W=%g L=%g m=%d" $name $name $name $unit $unit $units]
    }
    lappend lines [format "XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 W=%g L=%g m=%d" $unit $unit $ring]
    return $lines
}

# Rings of an array: none, it holds no device diffusion
proc lemur::mimarray::rings {params} {
    return {}
}
