# Front-end constants, conditions and the MiM capacitance formula

source [file join $root analysis frontend.tcl]

# A parameter of the PDK's capacitor corner file, as a number
proc pdk_cap_param {corner name} {
    set f [open [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$corner.spice]]
    set text [read $f]
    close $f
    if {![regexp "\\.param $name = \\{(\[^+\]+)\\+corner_factor\\*(\[^\}\]+)\\}" $text -> base delta]} {
        error "no $name in parameters_cap_$corner.spice"
    }
    return [expr {$base + $delta}]
}

test "frontend: MiM capacitance against the area formula" {
    expect {abs([frontend::mim 22.2 22.2] - 2.0e-15 * 22.35 * 22.35) < 1e-18}
}
test "frontend: MiM capacitance at each corner against the PDK's cap_mim_m3_1 parameters" {
    foreach corner {nom high low} {
        set area [pdk_cap_param $corner sw_cap_mim_ca]
        set grow [expr {[pdk_cap_param $corner sw_cap_mim_dw] * 1e6}]
        set want [expr {$area * (14 + $grow) * (3 + $grow)}]
        set got [frontend::mim 14 3 $corner]
        expect {abs($got / $want - 1) < 1e-9} "$corner: $got F, the PDK gives $want F"
    }
}
test "frontend: an unknown capacitor corner fails" {
    expect_error "frontend: no capacitor corner 'typ'*" {frontend::mim 14 14 typ}
}
test "frontend: the side of a square MiM capacitor gives back its capacitance" {
    set side [frontend::mim_side 1.0e-12]
    expect {$side == 22.21} "1 pF gives a side of $side um"
    expect {abs([frontend::mim $side $side] / 1.0e-12 - 1) < 1e-3}
}
test "frontend: nine conditions, each with a known corner" {
    expect {[llength $frontend::conditions] == 9}
    foreach condition $frontend::conditions {
        lassign $condition process temp res cap
        expect {$process in {tt ss ff} && $res in {nom high low} && $cap in {nom high low}} "condition $condition"
        frontend::mim 1 1 $cap
    }
}
