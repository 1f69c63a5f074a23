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
        default {
            fail "no netlist for the kind '$kind'"
        }
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}
