#!/usr/bin/env tclsh
# Noise budget of the front end

source [file join [file dirname [file normalize [info script]]] size_stage.tcl]

namespace eval noise_budget {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the specification's limit on the input-referred rms noise, in mV
    variable limit_mv 0.5

    variable boltzmann 1.380649e-23

    # frequencies at which the .noise spectra are read: the white density
    # well above the flicker corner, and the point the 1/f term is fitted at
    variable white_hz 1e8
    variable flicker_hz 1e3

    # A record of 64 conversions of the compressed 60 us period sets the
    # lowest frequency of the flicker noise that the noise bench can see.
    variable record_s 3.84e-3

    # terms of the budget: key and column heading
    variable terms {
        sampled "sampled"
        pair    "M1,M2"
        flicker "M1 1/f"
        rz      "R_Z"
        tail    "R_T1"
        second  "M3,M4"
        switch  "PHI2 sw"
        reset   "reset"
    }
}

# Fail with a message that names this script
proc noise_budget::fail {message} {
    error "noise: $message"
}

# Name of a condition as signoff writes its folder (tt_temp_27)
proc noise_budget::folder_name {condition} {
    lassign $condition process temp
    return "${process}_temp_$temp"
}

# Noise deck of one condition
#
# The first pair sits at the reset operating point with the tail released,
# the second pair as at the start of amplification, both as in the stage
# analysis. Each drain current is copied to a node by a noiseless CCVS, and
# .noise reads the difference of the two, in which the tail's own noise
# cancels and each device's noise counts once. A PHI2 switch (on, 1 mV
# across it) gives R_on.
proc noise_budget::density_deck {sizes switch condition} {
    namespace upvar ::frontend constants frontend
    variable white_hz
    variable flicker_hz
    lassign $condition process temp res cap
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set xhigh sky130_fd_pr__res_xhigh_po_0p35
    lassign [dict get $sizes pair] w1 l1 m1
    lassign [dict get $sizes second] w3 l3 m3
    lassign [dict get $sizes enable] we le
    lassign $switch ws ls ms
    set rcm [netlist::rcm_length $sizes $frontend(code)]
    set vdd $frontend(vdd)
    set prefix msky130_fd_pr__nfet_g5v0d10v5

    set deck [list "* noise densities at $process, $temp C" [spice::models $process $res $cap] \
        ".option scale=1e-6" ".temp $temp" "VDD vdd 0 $vdd"]

    # bias the first pair at the reset operating point
    lappend deck "VG1 g1 0 $frontend(sum_start) AC 1" "VDA vdd da 0" "VDB vdd db 0" \
        "XPA da g1 t1 0 $nfet W=$w1 L=$l1 m=$m1" "XPB db g1 t1 0 $nfet W=$w1 L=$l1 m=$m1" \
        "XRT t1 r1 0 $xhigh L=[dict get $sizes rt1]" "XEN1 r1 vdd 0 0 $nfet W=$we L=$le" \
        "HPA pa 0 VDA 1" "HPB pb 0 VDB 1"

    # bias the second pair as at the start of amplification
    lappend deck "VG3 g3 0 $vdd AC 1" "VQA vdd qa 0" "VQB vdd qb 0" \
        "XQA qa g3 t3 0 $nfet W=$w3 L=$l3 m=$m3" "XQB qb g3 t3 0 $nfet W=$w3 L=$l3 m=$m3" \
        "XRCM t3 r3 0 $xhigh L=$rcm" "XEN3 r3 vdd 0 0 $nfet W=$we L=$le" \
        "HQA qpa 0 VQA 1" "HQB qpb 0 VQB 1"

    # hold a PHI2 switch on with 1 mV across it
    lappend deck "VSW sw 0 1m" "XSW sw vdd 0 0 $nfet W=$ws L=$ls m=$ms"

    # print the operating point, then both spectra at two frequencies
    set decades [expr {round(log10($white_hz / $flicker_hz))}]
    lappend deck ".control" "set num_threads=1" "op"
    foreach {name device key} [list gm1 xpa gm id1 xpa id gm3 xqa gm id3 xqa id] {
        lappend deck "let $name = @m.$device.$prefix\[$key\]" "echo \"$name = \$&$name\""
    }
    lappend deck "let ron = 1e-3 / abs(i(vsw))" "echo \"ron = \$&ron\"" \
        "noise v(pa,pb) vg1 dec 1 $flicker_hz $white_hz" \
        "noise v(qpa,qpb) vg3 dec 1 $flicker_hz $white_hz"
    foreach {pair plot} {1 noise1 3 noise3} {
        lappend deck "let low$pair = $plot.onoise_spectrum\[0\]" "echo \"low$pair = \$&low$pair\"" \
            "let high$pair = $plot.onoise_spectrum\[$decades\]" "echo \"high$pair = \$&high$pair\""
    }
    lappend deck ".endc" ".end"
    return "[join $deck \n]\n"
}

# Densities of one condition from its log
#
# The spectra are differential drain currents in A/sqrt(Hz), so each
# device's density is half the square. gamma is the white density over
# 4kT g_m, and the flicker term K/f of M1 is fitted at flicker_hz.
proc noise_budget::read_densities {log temp} {
    variable boltzmann
    variable flicker_hz
    set names {gm1 id1 gm3 id3 ron low1 high1 low3 high3}
    if {[catch {spice::read_log $log $names} values]} {
        fail "operating point at $log: $values"
    }
    foreach name $names {
        set $name [expr {abs([dict get $values $name])}]
        if {[set $name] == 0} {
            fail "$log gives $name = 0"
        }
    }
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set white1 [expr {$high1 * $high1 / 2.0}]
    set white3 [expr {$high3 * $high3 / 2.0}]
    set flicker [expr {($low1 * $low1 / 2.0 - $white1) * $flicker_hz}]
    if {$flicker < 0} {
        fail "$log has less M1 noise at $flicker_hz Hz than in its white part"
    }
    return [dict create gamma1 [expr {$white1 / (4 * $kt * $gm1)}] gamma3 [expr {$white3 / (4 * $kt * $gm3)}] \
        flicker1 $flicker ron $ron s_id1 [expr {$white1 / $id1}] s_id3 [expr {$white3 / $id3}]]
}

# Noise bandwidth in Hz of the closed loop, from a summing-node voltage to the output over 1/beta
#
# With R_Z in series with C1, the loop gain is w_n^2 (1 + s R_Z C1) / s^2,
# so the closed loop is T(s) = (w_n^2 + 2 zeta w_n s) / (s^2 + 2 zeta w_n s + w_n^2).
# The integral of |T|^2 over positive frequencies is w_n (1 + 4 zeta^2) / (8 zeta).
proc noise_budget::bandwidth {wn zeta} {
    return [expr {double($wn) * (1 + 4 * $zeta * $zeta) / (8 * $zeta)}]
}

# Integral in s of |s / (s^2 + 2 zeta w_n s + w_n^2)|^2 over positive frequencies in Hz
#
# This is the shape of the loop's response to a current into the output
# (M3, M4) or to a voltage in series with C1 (R_Z), which the loop removes at DC.
proc noise_budget::band_pass {wn zeta} {
    return [expr {1.0 / (8 * $zeta * $wn)}]
}

# Variances in V^2 of every term, referred to the differential input
#
# A voltage at the summing node reaches the output as T(s)/beta, and the
# front end's gain is C_in/C_f, so it is referred to the input by C_tot/C_in.
# A voltage at X or a current into the output reaches the output through the
# band-pass shape and is referred to the input by C_f/C_in. Every term is
# doubled for the two sides.
proc noise_budget::terms {inputs} {
    variable boltzmann
    variable record_s
    foreach name {temp ctot cin cf c1 c1x c3 cl gm1 gm3 wn zeta settle r_rz ta gain gamma1 gamma3 flicker1 ron} {
        if {![dict exists $inputs $name]} {
            fail "no $name for the budget"
        }
        set value [dict get $inputs $name]
        if {![string is double -strict $value]} {
            fail "$name = '$value' is not a number"
        }
        set $name [expr {double($value)}]
    }
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set summing [expr {($ctot / $cin) ** 2}]
    set output [expr {($cf / $cin) ** 2}]
    set nbw [bandwidth $wn $zeta]
    set shape [band_pass $wn $zeta]

    # The charge left on the summing node when PHI1E opens is kT C_tot, and
    # the loop moves it onto C_f. Its variance holds the noise of the PHI1E
    # precharge and of the PHI1 input gates, which open after it. The node
    # then floats, so the PHI2 switches add noise only through the loop.
    set sampled [expr {2 * $kt * $ctot / ($cin * $cin)}]

    set pair [expr {2 * 4 * $kt * $gamma1 / $gm1 * $summing * $nbw}]
    set lowest [expr {1.0 / $record_s}]
    if {$nbw <= $lowest} {
        fail [format "noise bandwidth of %.4g Hz is under the record's lowest frequency of %.4g Hz" $nbw $lowest]
    }
    set flicker [expr {2 * $flicker1 / ($gm1 * $gm1) * $summing * log($nbw / $lowest)}]
    set rz [expr {2 * 4 * $kt * $r_rz * ($gm3 / $cl) ** 2 * $shape * $output}]

    # The tail noise divides equally between M1 and M2, whose gates the loop
    # holds together, so it is common mode. R_CM and the trim switches are
    # common mode to M3, M4 for the same reason.
    set tail 0.0

    set second [expr {2 * 4 * $kt * $gamma3 * $gm3 / ($cl * $cl) * $shape * $output}]

    # The PHI2 switches tie the bottom plates of C_in to VSS through the
    # whole amplification, where their 4kT R_on acts like the input itself.
    set switch [expr {2 * 4 * $kt * $ron * $nbw}]

    # The kT/C1 and kT/C3 left by the reset, (4.30) and (4.31), are an
    # initial state that the closed loop forgets as exp(-sigma t). X is
    # carried to the output by g_m3/(w_n C_L).
    set initial [expr {$kt / $c3 + ($gm3 / ($wn * $cl)) ** 2 * $kt / $c1}]
    set reset [expr {2 * $initial * exp(-2 * $settle) * $output}]

    set total [expr {$sampled + $pair + $flicker + $rz + $tail + $second + $switch + $reset}]

    # The thesis's reference is the open-loop amplifier of Section 4.4:
    # (4.37) over the square of the (4.4) gain, and (4.40), each times
    # (C_tot/C_in)^2. Its first term is printed with g_m3 squared, which
    # (4.37) over (4.2) squared does not give, so g_m3 appears once here.
    set open [expr {4 * $kt * $gamma3 * $gm3 * $ta / ($cl * $cl) + 2 * $kt / $cl \
        + 0.8 * ($gm3 / $cl) ** 2 * $kt * $gamma1 * $gm1 / ($c1x * $c1x) * $ta ** 3 \
        + 2 * ($gm3 / $cl) ** 2 * $kt / $c1x * $ta ** 2}]
    set ref437 [expr {$open / ($gain * $gain) * $summing}]
    set ref440 [expr {(36 * $kt * $gamma3 * $c1x * $c1x / ($gm1 * $gm1 * $gm3 * $ta ** 3) \
        + 18 * $kt * $c1x * $c1x * $cl / ($gm1 * $gm1 * $gm3 * $gm3 * $ta ** 4) \
        + 36 * $kt * $gamma1 / (5 * $gm1 * $ta) + 18 * $kt * $c1x / ($gm1 * $gm1 * $ta * $ta)) * $summing}]

    return [dict create sampled $sampled pair $pair flicker $flicker rz $rz tail $tail second $second \
        switch $switch reset $reset total $total ref437 $ref437 ref440 $ref440 nbw $nbw open $open]
}

# Inputs of the budget from a stage row and the densities of one condition
proc noise_budget::inputs {row densities condition} {
    namespace upvar ::frontend constants frontend
    lassign $condition process temp res cap
    set unit [frontend::mim $frontend(unit_um) $frontend(unit_um) $cap]
    set inputs [dict create temp $temp cin [expr {$frontend(cin_units) * $unit}] cf [expr {$frontend(cf_units) * $unit}] \
        c1x [expr {[dict get $row c1] + [dict get $row cm]}] gm3 [dict get $row gm3avg]]
    foreach name {ctot c1 c3 cl gm1 wn zeta settle r_rz ta gain} {
        dict set inputs $name [dict get $row $name]
    }
    return [dict merge $inputs $densities]
}

# rms in uV of a variance in V^2
proc noise_budget::uv {variance} {
    return [expr {sqrt($variance) * 1e6}]
}

# Whether a total variance in V^2 meets the specification's limit
proc noise_budget::met {variance} {
    variable limit_mv
    return [expr {sqrt($variance) * 1e3 <= $limit_mv}]
}

# Row with the greatest value of a key
proc noise_budget::worst {rows key} {
    set best ""
    foreach row $rows {
        if {$best eq "" || [dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    if {$best eq ""} {
        fail "no condition to pick the worst $key from"
    }
    return $best
}

# Operating points, densities and budget of every condition
proc noise_budget::run {netlist frontend_netlist dir} {
    set sizes [netlist::sizes [netlist::read_netlist $netlist]]
    set devices [netlist::read_netlist $frontend_netlist frontend]
    set switch [lmap key {w l m} {netlist::param $devices XMB1 $key 1}]
    file mkdir $dir

    # write the noise decks beside the stage decks
    set decks {}
    foreach condition $::frontend::conditions {
        set deck [file join $dir [folder_name $condition]_noise.sp]
        set f [open $deck w]
        puts -nonewline $f [density_deck $sizes $switch $condition]
        close $f
        lappend decks $deck
    }

    # run the stage analysis, then the noise decks
    if {[catch {size_stage::run_all $sizes $dir} message]} {
        fail "stage operating points: $message"
    }
    if {[catch {size_stage::analyse $sizes $dir} stage_rows]} {
        fail "stage operating points: $stage_rows"
    }
    puts "  ngspice on [llength $decks] noise decks"
    if {[catch {spice::run_decks $decks} message]} {
        fail "noise densities: $message"
    }

    # combine each stage row with its densities
    set rows {}
    foreach condition $::frontend::conditions row $stage_rows deck $decks {
        lassign $condition process temp
        set densities [read_densities [file rootname $deck].log $temp]
        set inputs [inputs $row $densities $condition]
        lappend rows [dict merge [dict create process $process temp $temp condition $condition] \
            $inputs [terms $inputs]]
    }
    return $rows
}

# Print the loop, the densities and the budget of every condition
proc noise_budget::report {rows} {
    variable terms
    variable limit_mv
    puts ""
    puts "Loop and densities (gamma from .noise at the operating points of the stage analysis)"
    puts [format "%-9s %6s %6s %8s %8s %6s %8s %8s %7s" corner gamma1 gamma3 "S/I1 aC" "S/I3 aC" zeta "fn/MHz" "NBW/MHz" "Ron/kO"]
    foreach row $rows {
        puts [format "%-9s %6.2f %6.2f %8.3f %8.3f %6.2f %8.3f %8.3f %7.2f" "[dict get $row process] [dict get $row temp]" \
            [dict get $row gamma1] [dict get $row gamma3] [expr {[dict get $row s_id1] * 1e18}] [expr {[dict get $row s_id3] * 1e18}] \
            [dict get $row zeta] [expr {[dict get $row wn] / (2 * acos(-1)) / 1e6}] [expr {[dict get $row nbw] / 1e6}] \
            [expr {[dict get $row ron] / 1e3}]]
    }
    puts ""
    puts "Input-referred noise budget in uV rms (differential input)"
    set heading [format "%-9s" corner]
    dict for {key text} $terms { append heading [format " %7s" $text] }
    append heading [format " %7s | %9s %7s" total "(4.37)/A2" "(4.40)"]
    puts $heading
    foreach row $rows {
        set line [format "%-9s" "[dict get $row process] [dict get $row temp]"]
        dict for {key text} $terms { append line [format " %7.1f" [uv [dict get $row $key]]] }
        append line [format " %7.1f | %9.1f %7.1f" [uv [dict get $row total]] [uv [dict get $row ref437]] [uv [dict get $row ref440]]]
        puts $line
    }
    set worst [worst $rows total]
    set met [met [dict get $worst total]]
    puts ""
    puts [format "  %s  input-referred noise at most %g mV: worst %.3f mV at %s %s C" [expr {$met ? "met  " : "UNMET"}] \
        $limit_mv [expr {sqrt([dict get $worst total]) * 1e3}] [dict get $worst process] [dict get $worst temp]]
    return $met
}

# Measured noise_mv of every condition from a folder of signoff runs
#
# The folder holds one subfolder a condition, named as signoff names them
# (tt_temp_27), each with the command.log of the noise bench. The last
# noise_mv line of a log counts.
proc noise_budget::read_measured {folder conditions} {
    if {![file isdirectory $folder]} {
        fail "no folder of noise runs at $folder"
    }
    set measured [dict create]
    foreach condition $conditions {
        set log [file join $folder [folder_name $condition] command.log]
        if {![file readable $log]} {
            fail "no measured noise for [lrange $condition 0 1] at $log"
        }
        set f [open $log]
        set text [read $f]
        close $f
        set value ""
        foreach line [split $text \n] {
            regexp {^\s*noise_mv\s*=\s*(\S+)\s*$} $line -> value
        }
        if {$value eq ""} {
            fail "$log has no noise_mv line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value] || $value < 0} {
            fail "$log gives noise_mv = '$value', not a noise figure"
        }
        dict set measured [folder_name $condition] $value
    }
    return $measured
}

# Rows of the comparison: tt, 27 C and the condition of the greatest measured noise
proc noise_budget::comparison {rows measured} {
    set rows [lmap row $rows {
        dict set row measured_mv [dict get $measured [folder_name [dict get $row condition]]]
    }]
    set chosen [list [lindex $rows 0]]
    set worst [worst $rows measured_mv]
    if {[dict get $worst condition] ne [dict get [lindex $rows 0] condition]} {
        lappend chosen $worst
    }
    return $chosen
}

# Print the comparison of measured noise with the budget and the thesis
proc noise_budget::compare {rows measured} {
    set chosen [comparison $rows $measured]
    puts ""
    puts "Measured against the budget and the thesis, in mV rms at the differential input"
    puts [format "%-12s %9s %9s %10s %9s" condition measured budget "(4.37)/A2" "(4.40)"]
    set labels [expr {[llength $chosen] == 1 ? {" (also the worst)"} : {"" " (worst)"}}]
    foreach row $chosen label $labels {
        puts [format "%-12s %9.3f %9.3f %10.3f %9.3f%s" "[dict get $row process] [dict get $row temp] C" \
            [dict get $row measured_mv] [expr {sqrt([dict get $row total]) * 1e3}] \
            [expr {sqrt([dict get $row ref437]) * 1e3}] [expr {sqrt([dict get $row ref440]) * 1e3}] $label]
    }
    puts "The thesis's columns hold the amplifier alone, without the sampled charge and the switches."
    return $chosen
}

proc noise_budget::main {argv} {
    variable root
    set netlist [file join $root build netlist csamp.spice]
    set frontend_netlist [file join $root build netlist frontend.spice]
    set dir [file join $root build analysis noise]
    set measured_folder ""
    if {[llength $argv] % 2 != 0} {
        fail "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -frontend { set frontend_netlist $value }
            -dir { set dir $value }
            -measured { set measured_folder $value }
            default { fail "unknown option $key" }
        }
    }

    # read the measurements first, so that a missing one fails before any run
    set measured ""
    if {$measured_folder ne ""} {
        set measured [read_measured $measured_folder $::frontend::conditions]
    }

    puts "Noise budget: operating points and .noise at nine conditions"
    set rows [run $netlist $frontend_netlist $dir]
    set met [report $rows]
    if {$measured ne ""} {
        compare $rows $measured
    }
    return [list $rows $met]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_budget::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    exit [expr {[lindex $result 1] ? 0 : 1}]
}
