# SPICE netlists of the generated cells

# Model name of a device type
proc lemur::model {type} {
    return "sky130_fd_pr__$type"
}

# One device line
proc lemur::device_line {name d g s b type w l m} {
    return [format "X%s %s %s %s %s %s W=%g L=%g m=%d" $name $d $g $s $b [model $type] $w $l $m]
}

# Netlist of a cell from its kind and parameters
proc lemur::netlist {cell kind params} {
    set lines [list "* $cell, written by primitives/build.tcl from its generator parameters"]
    switch -- $kind {
        guardring {
            lappend lines ".subckt $cell B"
        }
        ccpair {
            lassign $params type w l fingers rows
            lappend lines ".subckt $cell DA DB GA GB S B"
            lappend lines [device_line A DA GA S B $type $w $l $fingers]
            lappend lines [device_line B DB GB S B $type $w $l $fingers]
            lappend lines [device_line DUMMY S S S B $type $w $l [expr {2 * $rows}]]
        }
        mirror {
            lassign $params type w l ratio fingers
            lappend lines ".subckt $cell D1 D2 S B"
            lappend lines [device_line REF D1 D1 S B $type $w $l $fingers]
            lappend lines [device_line OUT D2 D1 S B $type $w $l [expr {$ratio * $fingers}]]
            lappend lines [device_line DUMMY S S S B $type $w $l 2]
        }
        tgate {
            lassign $params wn wp l
            lappend lines ".subckt $cell A B GN GP VDD VSS"
            lappend lines [device_line N A GN B VSS nfet_g5v0d10v5 $wn $l 1]
            lappend lines [device_line P A GP B VDD pfet_g5v0d10v5 $wp $l 1]
        }
        mimarray {
            lassign $params unit columns rows caps
            set ring [expr {($columns + 2) * ($rows + 2) - $columns * $rows}]
            lappend lines "* sense: TA TB"
            lappend lines "* ground: VSS"
            lappend lines "* driven: BA BB"
            lappend lines ".subckt $cell TA TB BA BB VSS"
            foreach {name units} $caps {
                lappend lines [format "X%s T%s B%s sky130_fd_pr__cap_mim_m3_1 W=%g L=%g m=%d" $name $name $name $unit $unit $units]
            }
            lappend lines [format "XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 W=%g L=%g m=%d" $unit $unit $ring]
        }
        default {
            fail "no netlist for the kind '$kind'"
        }
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}
