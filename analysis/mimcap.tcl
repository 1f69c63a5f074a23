# MiM capacitance from the PDK's coefficients

namespace eval mimcap {
    # cap_mim_m3_1 coefficients of the PDK's Magic device generator
    variable area_ff_um2 2.00
    variable perimeter_ff_um 0.19
}

# Capacitance in pF of units square units of side w um
proc mimcap::capacitance_pf {w units} {
    variable area_ff_um2
    variable perimeter_ff_um
    set unit_ff [expr {$area_ff_um2 * $w * $w + $perimeter_ff_um * 4.0 * $w}]
    return [expr {$units * $unit_ff / 1000.0}]
}
