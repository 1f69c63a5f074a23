# Guard rings of the generated cells

# Rings of a cell as {net tap kind}, from its generator parameters
#
# A bare ring is the guard-ring primitive alone, which holds no device.
proc lemur::rings {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail "unknown cell '$cell'"
    }
    set params [dict get $cells $cell]
    set kind [kind_of $params]
    check $params
    return [::lemur::${kind}::rings $params]
}
