# SPICE netlists of the generated cells

# Model name of a device type
proc lemur::model {type} {
    return "sky130_fd_pr__$type"
}

# One device line
proc lemur::device_line {name d g s b type w l m} {
    return [format "X%s %s %s %s %s %s W=%g L=%g mult=%d m=%d" $name $d $g $s $b [model $type] $w $l $m $m]
}

# Netlist of a cell from its parameter dict
#
# The kind's netlist procedure gives the lines from the subcircuit's own
# comments to its last device.
proc lemur::netlist {cell params} {
    set kind [kind_of $params]
    check $params
    set lines [list "* $cell, written by primitives/build.tcl from its generator parameters"]
    lappend lines {*}[::lemur::${kind}::netlist $cell $params]
    lappend lines ".ends"
    return "[join $lines \n]\n"
}
