# Guard rings of the generated cells

# Rings of a cell as {net tap kind}, from its generator parameters
#
# A bare ring is the guard-ring primitive alone, which holds no device.
proc lemur::rings {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        fail "unknown cell '$cell'"
    }
    set params [lassign [dict get $cells $cell] kind]
    switch -- $kind {
        guardring {
            return [list [list B [lindex $params 2] bare]]
        }
        ccpair - mirror {
            set tap [expr {[lindex $params 0] eq "nfet_g5v0d10v5" ? "ptap" : "ntap"}]
            return [list [list B $tap devices]]
        }
        tgate {
            return {{VSS ptap devices} {VDD ntap devices}}
        }
        mimarray {
            return {}
        }
    }
    fail "no rings known for the kind '$kind'"
}
