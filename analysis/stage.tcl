# Stage sizing: operating-point decks, figures by (4.4) and verdicts of the design bounds

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] frontend.tcl]

namespace eval stage {
    # design bounds that the sizing is held to
    variable bounds
    array set bounds {
        zeta_min       0.5
        settle_min     5
        cm_ratio_max   0.5
        range_margin   1
        loop_gain_min  100
        gate_end_min   1.4
    }

    # gate voltages at which the first-stage current is tabulated
    variable gate_steps {2.2 2.1 2.0 1.9 1.8 1.7 1.6 1.5 1.4 1.3 1.2}
}

# Fail with a message that names this script
proc stage::fail {message} {
    error "stage: $message"
}

# Operating-point deck of one condition
#
# Each test circuit stands alone: the pair at the reset operating point with
# the tail released, the pair again at lower gate voltages, the second stage
# at the start of amplification, one M3 near its threshold, a pair driven
# differentially for the linear range, and each resistor at 1 V.
proc stage::op_deck {sizes condition gates datafile} {
    namespace upvar ::frontend constants frontend
    lassign $condition process temp res cap
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set xhigh sky130_fd_pr__res_xhigh_po_0p35
    lassign [dict get $sizes pair] w1 l1 m1
    lassign [dict get $sizes second] w3 l3 m3
    lassign [dict get $sizes enable] we le
    lassign [dict get $sizes trim] ws ls
    set rt1 [dict get $sizes rt1]
    set rcm [netlist::rcm_length $sizes $frontend(code)]
    set vdd $frontend(vdd)
    set start $frontend(sum_start)

    set deck [list "* stage sizing operating points at $process, $temp C" [spice::models $process $res $cap] \
        ".option scale=1e-6" ".temp $temp" "VDD vdd 0 $vdd"]

    # bias the pair at the reset point and at lower gate voltages
    set index 0
    foreach gate $gates {
        lappend deck "VG$index g$index 0 $gate" \
            "XPA$index vdd g$index t$index 0 $nfet W=$w1 L=$l1 m=$m1" \
            "XPB$index vdd g$index t$index 0 $nfet W=$w1 L=$l1 m=$m1" \
            "XRT$index t$index r$index 0 $xhigh L=$rt1" \
            "XEN$index r$index vdd 0 0 $nfet W=$we L=$le"
        incr index
    }

    # bias the second stage as at the start of amplification
    lappend deck "XQA vdd vdd qt 0 $nfet W=$w3 L=$l3 m=$m3" \
        "XQB vdd vdd qt 0 $nfet W=$w3 L=$l3 m=$m3" \
        "XRCM qt qr 0 $xhigh L=$rcm" \
        "XENQ qr vdd 0 0 $nfet W=$we L=$le"

    # hold one M3 near its threshold, source grounded
    lappend deck "VGTH gth 0 0.9" "VDTH dth 0 1.65" "XQT dth gth 0 0 $nfet W=$w3 L=$l3 m=$m3"

    # drive a pair differentially
    lappend deck "VDIFF dp 0 0" "EDA ga 0 VOL='$start + v(dp) / 2'" "EDB gb 0 VOL='$start - v(dp) / 2'" \
        "VIA vdd ia 0" "VIB vdd ib 0" \
        "XLA ia ga tl 0 $nfet W=$w1 L=$l1 m=$m1" "XLB ib gb tl 0 $nfet W=$w1 L=$l1 m=$m1" \
        "XRTL tl rl 0 $xhigh L=$rt1" "XENL rl vdd 0 0 $nfet W=$we L=$le"

    # put each resistor across 1 V
    foreach {name length} [list rz [dict get $sizes rz] rt1 $rt1 rcm $rcm] {
        lappend deck "V$name n$name 0 1" "XR$name n$name 0 0 $xhigh L=$length"
    }

    # print the device figures, then sweep the differential pair
    lappend deck ".control" "set num_threads=1" "op"
    set prefix "msky130_fd_pr__nfet_g5v0d10v5"
    for {set i 0} {$i < [llength $gates]} {incr i} {
        lappend deck "let id1_$i = @m.xpa$i.$prefix\[id\]"
        lappend deck "echo \"id1_$i = \$&id1_$i\""
    }
    foreach {name device key} [list gm1 xpa0 gm gds1 xpa0 gds vth1 xpa0 vth cgg1 xpa0 cgg \
            id3 xqa id gm3 xqa gm gds3 xqa gds vth3 xqt vth] {
        lappend deck "let $name = @m.$device.$prefix\[$key\]" "echo \"$name = \$&$name\""
    }
    lappend deck "let vt1 = v(t0)" "echo \"vt1 = \$&vt1\""
    foreach name {rz rt1 rcm} {
        lappend deck "let r_$name = 1 / abs(i(v$name))" "echo \"r_$name = \$&r_$name\""
    }
    lappend deck "dc vdiff -0.5 0.5 0.005" "let di = i(via) - i(vib)" \
        "wrdata $datafile di" ".endc" ".end"
    return "[join $deck \n]\n"
}

# Linear range of the pair from its differential sweep
#
# The range is the input at which the current difference falls 10 % below
# the small-signal line through the origin, taken on the worse side.
proc stage::linear_range {path} {
    if {![file readable $path]} {
        fail "no sweep data at $path"
    }
    set f [open $path]
    set points {}
    foreach line [split [read $f] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} { continue }
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
            close $f
            fail "$path has an unreadable line '$line'"
        }
        lappend points $words
    }
    close $f
    if {[llength $points] < 5} {
        fail "$path holds [llength $points] points, too few for a sweep"
    }
    set points [lsort -real -index 0 $points]

    # take the slope at the origin from the nearest point on each side
    set below ""
    set above ""
    foreach point $points {
        lassign $point v current
        if {$v < 0} { set below $point }
        if {$v > 0 && $above eq ""} { set above $point }
    }
    if {$below eq "" || $above eq ""} {
        fail "$path does not cross zero input"
    }
    lassign $below vn in
    lassign $above vp ip
    set slope [expr {($ip - $in) / ($vp - $vn)}]
    if {$slope == 0} {
        fail "$path has no slope at zero input"
    }
    # walk out from zero on each side and interpolate where the ratio crosses 0.9
    set range ""
    foreach side {1 -1} {
        set found ""
        set last ""
        foreach point [expr {$side > 0 ? $points : [lreverse $points]}] {
            lassign $point v current
            if {$v * $side <= 0} { continue }
            set ratio [expr {abs($current / ($slope * $v))}]
            if {$ratio < 0.9} {
                if {$last eq ""} {
                    set found [expr {abs($v)}]
                } else {
                    lassign $last v0 r0
                    set found [expr {abs($v0 + ($v - $v0) * ($r0 - 0.9) / ($r0 - $ratio))}]
                }
                break
            }
            set last [list $v $ratio]
        }
        if {$found eq ""} {
            fail "$path never leaves the linear band; widen the sweep"
        }
        if {$range eq "" || $found < $range} { set range $found }
    }
    return $range
}

# Current at a gate voltage, interpolated in the tabulated steps
proc stage::current_at {gates currents gate} {
    set pairs [lsort -real -index 0 [lmap g $gates c $currents {list $g $c}]]
    lassign [lindex $pairs 0] g0 c0
    if {$gate <= $g0} { return $c0 }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair g1 c1
        if {$gate <= $g1} {
            return [expr {$c0 + ($c1 - $c0) * ($gate - $g0) / ($g1 - $g0)}]
        }
        lassign $pair g0 c0
    }
    return $c0
}

# Stage gains and the open-loop gain by (4.4) over an amplification time ta
proc stage::gain44 {gm1 ro1 c1 gm3 ro3 cl ta} {
    set first [expr {$gm1 * $ro1 * (1 - exp(-$ta / ($ro1 * $c1)))}]
    set second [expr {$gm3 * $ro3 * (1 - exp(-$ta / ($ro3 * $cl)))}]
    return [list $first $second [expr {$first * $second / 3.0}]]
}

# Figures of one condition from its operating point
proc stage::figures {sizes op range condition} {
    namespace upvar ::frontend constants frontend
    variable gate_steps
    lassign $condition process temp res cap
    lassign [dict get $sizes c1] c1w c1l
    lassign [dict get $sizes cm] cmw cml
    lassign [dict get $sizes c3] c3w c3l
    set c1 [frontend::mim $c1w $c1l $cap]
    set cm [frontend::mim $cmw $cml $cap]
    set c3 [frontend::mim $c3w $c3l $cap]
    set unit [frontend::mim $frontend(unit_um) $frontend(unit_um) $cap]
    set cin [expr {$frontend(cin_units) * $unit}]
    set cf [expr {$frontend(cf_units) * $unit}]
    set vdd $frontend(vdd)

    foreach name {gm1 gds1 vth1 cgg1 id3 gm3 gds3 vth3 vt1 r_rz r_rt1 r_rcm} {
        set $name [expr {abs([dict get $op $name])}]
    }
    set currents {}
    for {set i 0} {$i < [llength $gate_steps]} {incr i} {
        lappend currents [expr {abs([dict get $op id1_$i])}]
    }
    set id1 [lindex $currents 0]
    set ctot [expr {$cin + $cf + $cm + $cgg1}]
    set beta [expr {$cf / $ctot}]
    set cl [expr {$c3 + $cf * (1 - $beta)}]
    set step [expr {$frontend(full_scale) * $cin / $ctot}]

    # find the summing-node common-mode drop at the read-out: the outputs
    # fall to the target, X and Y to the threshold of M3, and the tail from VDD
    set drop [expr {(($vdd - $frontend(cm_target)) * $cf + ($vdd - $vth3) * $cm + ($vdd - $vt1) * $cgg1) / $ctot}]
    set gate_end [expr {$frontend(sum_start) - $drop}]
    set id1_end [current_at $gate_steps $currents $gate_end]

    # compute the amplification time, the gains by (4.4) and the closed loop
    set c1x [expr {$c1 + $cm}]
    set id_mean [expr {($id1 + $id1_end) / 2.0}]
    set ta [expr {$c1x * ($vdd - $vth3) / $id_mean}]
    set gm3avg [expr {$gm3 / 2.0}]
    set ro1 [expr {1.0 / $gds1}]
    set ro3 [expr {1.0 / $gds3}]
    lassign [gain44 $gm1 $ro1 $c1x $gm3avg $ro3 $cl $ta] stage1 stage2 gain

    # repeat (4.4) for the open loop, gates held at the summing-node start and each output loaded by C_f(1 - beta)
    set ta_open [expr {$c1x * ($vdd - $vth3) / $id1}]
    set gain_bench [lindex [gain44 $gm1 $ro1 $c1x $gm3avg $ro3 $cl $ta_open] 2]

    set wn [expr {sqrt($beta * $gm1 * $gm3avg / ($c1 * $cl))}]
    set zeta [expr {$r_rz * sqrt($beta * $gm1 * $gm3avg * $c1 / $cl) / 2.0}]
    set sigma [expr {$zeta <= 1 ? $zeta * $wn : $wn * ($zeta - sqrt($zeta * $zeta - 1))}]
    set cm_ratio [expr {$gm1 * $cm * $ta / ($ctot * $c1)}]

    return [dict create process $process temp $temp id1 $id1 gm1 $gm1 ro1 $ro1 vov1 [expr {2 * $id1 / $gm1}] \
        id3 $id3 gm3avg $gm3avg ro3 $ro3 vth3 $vth3 ta $ta \
        stage1 $stage1 stage2 $stage2 gain $gain loop_gain [expr {$gain * $beta}] \
        ta_open $ta_open gain_bench $gain_bench load [expr {$cf * (1 - $beta)}] \
        beta $beta cl $cl ctot $ctot wn $wn zeta $zeta sigma $sigma settle [expr {$sigma * min($ta, $frontend(readout))}] \
        cm_ratio $cm_ratio step $step range $range drop $drop gate_end $gate_end id1_end $id1_end \
        r_rz $r_rz r_rt1 $r_rt1 r_rcm $r_rcm c1 $c1 cm $cm c3 $c3]
}

# Row with the least or greatest value of a figure
proc stage::worst {rows key sense} {
    set best ""
    foreach row $rows {
        set value [dict get $row $key]
        if {$best eq "" || ($sense eq "least" ? $value < [dict get $best $key] : $value > [dict get $best $key])} {
            set best $row
        }
    }
    if {$best eq ""} {
        fail "no condition to pick the worst $key from"
    }
    return $best
}

# Verdicts of the design bounds over all conditions: {text met} pairs
#
# Each bound names its figure, which end of it is worse, the limit, how a
# value compares with it, the format of the printed value, and the text of
# the verdict.
proc stage::verdicts {rows} {
    variable bounds
    set checks [list \
        zeta least $bounds(zeta_min) >= %.2f "damping zeta at least $bounds(zeta_min)" \
        settle least $bounds(settle_min) >= %.1f "at least $bounds(settle_min) loop time constants between PHIA and the freeze or the read-out" \
        cm_ratio greatest $bounds(cm_ratio_max) < %.3f "C_M regeneration g_m1*C_M*t_a/(C_tot*C1) under $bounds(cm_ratio_max)" \
        range_margin least $bounds(range_margin) >= %.2f "first-stage linear range over the full-scale step at least $bounds(range_margin) times" \
        loop_gain least $bounds(loop_gain_min) >= %.0f "loop gain A*beta above $bounds(loop_gain_min) for a settled gain error under 1 %" \
        gate_end least $bounds(gate_end_min) >= "%.2f V" "gates of M1, M2 at the read-out at $bounds(gate_end_min) V or above"]
    set rows [lmap row $rows {dict set row range_margin [expr {[dict get $row range] / [dict get $row step]}]}]
    set lines {}
    foreach {key sense limit compare form text} $checks {
        set row [worst $rows $key $sense]
        set value [dict get $row $key]
        set where "[dict get $row process] [dict get $row temp] C"
        lappend lines [list "$text: worst [format $form $value] at $where" [expr "$value $compare $limit"]]
    }
    return $lines
}

# Open-loop deck at tt, 27 C: csamp driven through reset and amplification
#
# The gates are held at the summing-node level of PHIA +- vin/2 and each output is loaded by a MiM
# capacitor of C_f(1 - beta), the load that the front end's feedback
# capacitors present, so the outputs fall as far as they will in the loop.
# The amplification time is taken where X falls through the freeze level.
proc stage::openloop_deck {netlist load vin code freeze} {
    namespace upvar ::frontend constants frontend
    set side [frontend::mim_side $load]
    set start $frontend(sum_start)
    set vdd $frontend(vdd)
    set bits [lmap bit {0 1 2} {expr {(($code >> $bit) & 1) ? $vdd : 0}}]
    set deck [list "* csamp open loop at tt, 27 C" [spice::models tt nom nom] ".temp 27" ".include $netlist" \
        "VDD vdd 0 $vdd" "VSS vss 0 0" \
        "VRSTB rstb 0 PWL(0 0 5u 0 5.01u $vdd)" "VEN en 0 PWL(0 0 5.02u 0 5.03u $vdd)" \
        "VINP inp 0 [expr {$start + $vin / 2.0}]" "VINN inn 0 [expr {$start - $vin / 2.0}]" \
        "VCM0 cm0 0 [lindex $bits 0]" "VCM1 cm1 0 [lindex $bits 1]" "VCM2 cm2 0 [lindex $bits 2]" \
        "XLP outp vss sky130_fd_pr__cap_mim_m3_1 W=$side L=$side" \
        "XLN outn vss sky130_fd_pr__cap_mim_m3_1 W=$side L=$side" \
        "XDUT vdd vss inp inn outp outn rstb en cm0 cm1 cm2 csamp" \
        ".control" "set num_threads=1" "tran 10n 15u" \
        "let held = v(outp) - v(outn)" "meas tran vout find held at=15u" \
        "let gain_sim = vout / $vin" "echo \"gain_sim = \$&gain_sim\"" \
        "meas tran vcm_out find v(outp) at=15u" "echo \"vcm_out = \$&vcm_out\"" \
        "meas tran crossing when v(xdut.x)=$freeze fall=1" "let ta_sim = crossing - 5.02e-6" \
        "echo \"ta_sim = \$&ta_sim\"" ".endc" ".end"]
    return "[join $deck \n]\n"
}

# Ratio of the simulated open-loop gain to the (4.4) figure
proc stage::openloop_ratio {simulated calculated} {
    if {$calculated <= 0 || $simulated <= 0} {
        fail "open-loop gains must be positive: simulated $simulated, (4.4) $calculated"
    }
    return [expr {$simulated / $calculated}]
}
