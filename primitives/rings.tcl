# Guard rings and dummy rows of the generated cells

# Checked generator parameters of a generated cell
proc lemur::cell_params {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail "unknown cell '$cell'"
    }
    set params [dict get $cells $cell]
    check $params
    return $params
}

# Rings of a cell as {net tap kind}, from its generator parameters
#
# A bare ring is the guard-ring primitive alone, which holds no device.
proc lemur::rings {cell} {
    set params [cell_params $cell]
    return [::lemur::[kind_of $params]::rings $params]
}

# Device rows of a cell that end in dummies, from its generator parameters
#
# Each row is a dict of the device type, w, l, the count of devices in the
# row and the nets of its left and right dummy, bottom row first. A kind
# without dummy devices defines no lemur::KIND::dummies and has no rows.
proc lemur::dummies {cell} {
    set params [cell_params $cell]
    set kind [kind_of $params]
    if {[namespace which -command ::lemur::${kind}::dummies] eq ""} {
        return {}
    }
    return [::lemur::${kind}::dummies $params]
}
