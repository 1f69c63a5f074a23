# MiM unit array with centroid placement and dummy ring

namespace eval lemur::mimarray {
    namespace path ::lemur

    # sizes of the array in um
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
    }
}

# Place the units of each capacitor in the active grid
#
# Positions come in pairs that are point-symmetric about the centre of the
# grid, so every capacitor built from whole pairs has its centroid there.
# Pairs nearest the centre are handed out first, each to the capacitor that
# is least filled so far. Returns a dict from "column,row" to the name.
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

    set placed [dict create]
    foreach {name units} $caps {
        dict set filled $name 0
    }
    foreach pair $pairs {
        lassign $pair d c r mc mr
        set best ""
        foreach {name units} $caps {
            set have [dict get $filled $name]
            if {$have >= $units} { continue }
            set fraction [expr {double($have) / $units}]
            if {$best eq "" || $fraction < $bestfraction} {
                set best $name
                set bestfraction $fraction
            }
        }
        dict set placed $c,$r $best
        dict set placed $mc,$mr $best
        dict incr filled $best 2
    }
    return $placed
}

# Check the parameters of an array, {unit columns rows caps}, and return the placement
#
# unit is the side of a unit in um, columns and rows the size of the active
# grid, and caps a dict of the two capacitors A and B and their unit counts.
proc lemur::mimarray::check {params} {
    variable mim
    parameters mimarray $params {unit columns rows caps}
    dict with params {}
    number "unit size" $unit $mim(capm_min) $mim(capm_max)
    count "columns" $columns 1 20
    count "rows" $rows 1 20
    if {[llength $caps] != 4} {
        fail "the array routes exactly two capacitors, got '$caps'"
    }
    foreach {name units} $caps {
        if {$name ni {A B}} {
            fail "capacitor '$name' is not A or B"
        }
        count "units of $name" $units 2 400
        if {$units % 2 != 0} {
            fail "$name has $units units, and the common centroid needs them in pairs"
        }
    }
    return [placement $columns $rows $caps]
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
# Bottom plates of A run down to a metal3 bus in the channel below their row,
# those of B up to a bus in the channel above. Top plates of A run left on
# metal4 to a bus in the gap left of their column, those of B right. Every
# gap keeps a grounded metal4 line between the two top-plate buses, and a
# metal2 plane on VSS lies under the whole array.
proc lemur::mimarray::draw {params} {
    variable mim
    set placed [check $params]
    dict with params {}
    set px [expr {$unit + $mim(gap_x)}]
    set py [expr {$unit + $mim(gap_y)}]
    set nc [expr {$columns + 2}]
    set nr [expr {$rows + 2}]
    set m $mim(margin)
    set half [expr {$mim(bus) / 2.0}]
    set t $mim(tab)

    # place the gap and channel lines: in gap i (left of column i) TB,
    # ground, TA; in channel j (below row j) BB low and BA high
    set edge [expr {0.1 + $mim(sense)}]
    for {set i 1} {$i < $nc} {incr i} {
        set pad [expr {($i - 1) * $px + $unit - 0.1}]
        set xtb($i) [expr {$pad + $mim(sense) + $half}]
        set xgnd($i) [expr {$xtb($i) + $mim(bus) + $mim(space)}]
        set xta($i) [expr {$xgnd($i) + $mim(bus) + $mim(space)}]
    }
    for {set j 1} {$j < $nr} {incr j} {
        set top [expr {($j - 1) * $py + $unit}]
        set ybb($j) [expr {$top + 1.34 + $half}]
        set yba($j) [expr {$ybb($j) + $mim(bus) + $mim(space)}]
    }

    # outline the wiring around the ring
    set xmin [expr {-$m - $t - 0.5 - 1.0}]
    set xmax [expr {($nc - 1) * $px + $unit + $m + $t + 0.5 + 1.0}]
    set ymin [expr {-$m - $t - 0.5 - $mim(bus) - 0.5}]
    set ymax [expr {($nr - 1) * $py + $unit + $m + $t + 0.5 + $mim(bus) + 0.5}]
    set yta [expr {$ymin + 0.5 + $half}]
    set ytb [expr {$ymax - 0.5 - $half}]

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
            if {$name eq "A"} {
                rect metal3 [expr {$xc - 0.5}] [expr {$yba($j) - $half}] [expr {$xc + 0.5}] [expr {$y - $m}]
                rect metal4 [expr {$xta($i) - $half}] [expr {$yc - 0.5}] [expr {$x + 0.1}] [expr {$yc + 0.5}]
            } else {
                rect metal3 [expr {$xc - 0.5}] [expr {$y + $unit + $m}] [expr {$xc + 0.5}] [expr {$ybb([expr {$j + 1}]) + $half}]
                rect metal4 [expr {$x + $unit - 0.1}] [expr {$yc - 0.5}] [expr {$xtb([expr {$i + 1}]) + $half}] [expr {$yc + 0.5}]
            }
        }
    }

    # lay the top-plate buses and ground lines in the gaps
    set ylow [expr {$yta + $half + $mim(space)}]
    set yhigh [expr {$ytb - $half - $mim(space)}]
    for {set i 1} {$i < $nc} {incr i} {
        if {$i <= $columns} {
            rect metal4 [expr {$xta($i) - $half}] [expr {$yta - $half}] [expr {$xta($i) + $half}] [expr {$ytb - $half - $mim(sense)}]
        }
        if {$i >= 2} {
            rect metal4 [expr {$xtb($i) - $half}] [expr {$yta + $half + $mim(sense)}] [expr {$xtb($i) + $half}] [expr {$ytb + $half}]
        }
        rect metal4 [expr {$xgnd($i) - $half}] $ylow [expr {$xgnd($i) + $half}] $yhigh
        foreach yend [list $ylow $yhigh] {
            set y0 [expr {$yend == $ylow ? $ylow : $yhigh - 1.0}]
            ground_pad [expr {$xgnd($i) - $half}] $y0 [expr {$xgnd($i) + $half}] [expr {$y0 + 1.0}]
        }
    }
    set xa0 [expr {$xta(1) - $half}]
    set xa1 [expr {$xta($columns) + $half}]
    set xb0 [expr {$xtb(2) - $half}]
    set xb1 [expr {$xtb([expr {$columns + 1}]) + $half}]
    rect metal4 $xa0 [expr {$yta - $half}] $xa1 [expr {$yta + $half}]
    rect metal4 $xb0 [expr {$ytb - $half}] $xb1 [expr {$ytb + $half}]

    # lay the bottom-plate buses in the channels, joined at the left (A) and right (B)
    set xba [expr {$xmin + 0.5}]
    set xbb [expr {$xmax - 0.5}]
    for {set j 1} {$j < $nr} {incr j} {
        if {$j <= $rows} {
            rect metal3 [expr {$xba - 0.5}] [expr {$yba($j) - $half}] [expr {($nc - 2) * $px + $unit}] [expr {$yba($j) + $half}]
        }
        if {$j >= 2} {
            rect metal3 $px [expr {$ybb($j) - $half}] [expr {$xbb + 0.5}] [expr {$ybb($j) + $half}]
        }
    }
    rect metal3 [expr {$xba - 0.5}] [expr {$yba(1) - $half}] [expr {$xba + 0.5}] [expr {$yba($rows) + $half}]
    rect metal3 [expr {$xbb - 0.5}] [expr {$ybb(2) - $half}] [expr {$xbb + 0.5}] [expr {$ybb([expr {$rows + 1}]) + $half}]

    # lay the ground plane and mark the ports
    rect metal2 [expr {$xmin - 0.5}] [expr {$ymin - 0.5}] [expr {$xmax + 0.5}] [expr {$ymax + 0.5}]
    pin TA metal4 $xa0 [expr {$yta - 0.1}] [expr {$xa0 + 0.2}] [expr {$yta + 0.1}]
    pin TB metal4 [expr {$xb1 - 0.2}] [expr {$ytb - 0.1}] $xb1 [expr {$ytb + 0.1}]
    pin BA metal3 [expr {$xba - 0.1}] [expr {$yba(1) - 0.1}] [expr {$xba + 0.1}] [expr {$yba(1) + 0.1}]
    pin BB metal3 [expr {$xbb - 0.1}] [expr {$ybb(2) - 0.1}] [expr {$xbb + 0.1}] [expr {$ybb(2) + 0.1}]
    pin VSS metal2 [expr {$xmin - 0.5}] [expr {$ymin - 0.5}] [expr {$xmin - 0.3}] [expr {$ymin - 0.3}]
}

# Subcircuit lines of an array, with the sense, ground and driven nets that
# the ring and shield check reads
proc lemur::mimarray::netlist {cell params} {
    dict with params {}
    set ring [expr {($columns + 2) * ($rows + 2) - $columns * $rows}]
    set lines [list "* sense: TA TB" "* ground: VSS" "* driven: BA BB" ".subckt $cell TA TB BA BB VSS"]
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
