#!/usr/bin/env tclsh
# Noise budget of the front end

source [file join [file dirname [file normalize [info script]]] size_stage.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches noise.tcl]

namespace eval noise_budget {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the specification's limit on the input-referred rms noise, in mV
    variable limit_mv 0.5

    variable boltzmann 1.380649e-23

    # frequencies at which the .noise spectra are read: the white density
    # well above the flicker corner, and the point the 1/f term is fitted at
    variable white_hz 1e8
    variable flicker_hz 1e3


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

# Length in s of the noise bench's record, whose inverse is the lowest
# frequency of the flicker noise that the bench can see
proc noise_budget::record_s {} {
    set record $::frontend::noise_record
    return [expr {[dict get $record conversions] * [dict get $record period]}]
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
    set lowest [expr {1.0 / [record_s]}]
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

# Response of the held output to a charge at the drain of M1, and the M1, M2 term from it
#
# Two noiseless transients of the bench's record, one conversion for each
# instant after PHIA, inject a short current pulse of +charge and -charge
# from M1's drain to its source at that instant of its conversion, as the
# bench's noise source of M1 is connected. Half their difference over the
# charge is h(t) of the held differential output, read at the bench's read
# time. The first conversion starts from the operating point and carries no
# pulse. M1's white density is the bench's own, S(t) = S/I_D |I_D(t)|, with
# I_D(t) the mean of the two runs at the start of each pulse. A white
# current of one-sided density S gives the output a variance of the
# integral of S(t)/2 h(t)^2, and M2 adds the same by symmetry at 0 V input.
proc noise_budget::pulse_response {setup folder header {spacing 0.2e-6} {charge 5e-15}} {
    namespace upvar ::frontend constants frontend
    set record $::frontend::noise_record
    set period [dict get $record period]
    set phia [dict get $record phia]
    set read [dict get $record read]
    set width $::noise::step

    # find M1 and its sizing
    set index 0
    set m1 ""
    foreach device [dict get $setup devices] {
        incr index
        if {[dict get $device role] eq "pair" && [regexp -nocase {(^|\.)xm1$} [dict get $device name]]} {
            set m1 $index
            lassign [dict get $device nodes] drain gate source
        }
    }
    if {$m1 eq ""} {
        fail "the front end has no pair device M1"
    }
    set figures [dict get $setup sources $m1]
    set per_amp [expr {[dict get $figures density] / [dict get $figures current]}]

    # one instant a conversion, from PHIA to the read time
    set instants {}
    for {set k 0} {$k * $spacing <= $read + 1e-12} {incr k} {
        lappend instants [expr {$k * $spacing}]
    }
    set count [expr {[llength $instants] + 1}]

    # write the two transients
    set decks {}
    foreach {tag sign} {plus 1 minus -1} {
        set amplitude [format %.6g [expr {$sign * $charge / $width}]]
        set wave {0 0}
        set k 0
        foreach instant $instants {
            incr k
            set start [expr {$k * $period + $phia + $instant}]
            foreach {time level} [list $start 0 [expr {$start + 1e-9}] $amplitude \
                    [expr {$start + $width}] $amplitude [expr {$start + $width + 1e-9}] 0] {
                lappend wave [format %.9e $time] $level
            }
        }
        set cell [noise::write_cell frontend [dict get $setup ports] [dict get $setup devices] {} \
            [list "Ipulse $drain $source PWL([join $wave])"]]
        set lines [list "noise: held output after a charge at the drain of M1 ($tag)" $header $cell \
            ".include [file join $::noise::here frontend.inc]" \
            ".param period=$period tsample=[dict get $record sample] tphia=$phia tend=[expr {$phia + $read + 0.2e-6}] code=[dict get $setup code]" \
            ".control" "set num_threads=1" "save v(outp) v(outn) v.xdut.vsense$m1#branch" \
            "tran $width [expr {$count * $period}] 0 $width" "let vdiff = v(outp) - v(outn)"]
        set k 0
        foreach instant $instants {
            incr k
            set at [expr {$k * $period + $phia + $read}]
            set start [expr {$k * $period + $phia + $instant}]
            lappend lines "meas tran vout_$k find vdiff at=$at" \
                "meas tran drain_$k find i(v.xdut.vsense$m1) at=$start"
        }
        lappend lines ".endc" ".end"
        set deck [file join $folder pulse_$tag.sp]
        set f [open $deck w]
        puts $f [join $lines \n]
        close $f
        lappend decks $deck
    }
    puts "two transients of $count conversions, a charge of [expr {$charge * 1e15}] fC at the drain of M1"
    spice::run_decks $decks

    # response and density at each instant
    set names {}
    for {set k 1} {$k <= [llength $instants]} {incr k} { lappend names vout_$k drain_$k }
    set plus [spice::read_log [file join $folder pulse_plus.log] $names]
    set minus [spice::read_log [file join $folder pulse_minus.log] $names]
    set points {}
    set k 0
    foreach instant $instants {
        incr k
        set response [expr {([dict get $plus vout_$k] - [dict get $minus vout_$k]) / (2 * $charge)}]
        set current [expr {abs([dict get $plus drain_$k] + [dict get $minus drain_$k]) / 2}]
        lappend points [list [expr {$instant + $width / 2}] $response [expr {$per_amp * $current}]]
    }
    set variance [weighted_integral $points]
    set gain [expr {double($frontend(cin_units)) / $frontend(cf_units)}]
    return [dict create points $points variance $variance noise_mv [expr {sqrt(2 * $variance) / $gain * 1e3}]]
}

# Integral of S(t)/2 h(t)^2 over points {t h S}, by the trapezoid rule
proc noise_budget::weighted_integral {points} {
    if {[llength $points] < 2} {
        fail "an integral needs two or more points, not [llength $points]"
    }
    set sum 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 h0 s0
        lassign $second t1 h1 s1
        foreach value [list $t0 $h0 $s0 $t1 $h1 $s1] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                fail "a point of the integral holds '$value', not a number"
            }
        }
        if {$t1 <= $t0} {
            fail "the points of the integral are not in time order at $t1 s"
        }
        set sum [expr {$sum + ($t1 - $t0) * ($s0 * $h0 * $h0 + $s1 * $h1 * $h1) / 4.0}]
    }
    return $sum
}

# The M1, M2 term at tt, 27 C by two simulations: the pulse response, and
# the noise bench with the white sources of M1 and M2 alone
#
# Both use the sources sized by the bench, with the models and seed that
# signoff gives the noise row at that condition.
proc noise_budget::pulse_study {netlist folder {conversions 64}} {
    file mkdir $folder
    set header [file join $folder header.spice]
    set f [open $header w]
    puts $f [join [list [spice::models tt nom nom] ".option seed=1" ".temp 27" ".param vdd=$::frontend::constants(vdd)"] \n]
    close $f
    set header ".include $header"
    puts "Second simulation of the M1, M2 term at tt, 27 C"
    set setup [noise::prepare $folder $header [file normalize $netlist] 27 $::frontend::constants(vdd)]
    set pulse [pulse_response $setup $folder $header]

    # the bench with M1 and M2 alone, white parts only
    set pair {}
    foreach device [dict get $setup devices] {
        if {[dict get $device role] eq "pair" && [regexp -nocase {(^|\.)xm[12]$} [dict get $device name]]} {
            lappend pair [dict get $device name]
        }
    }
    if {[llength $pair] != 2} {
        fail "the front end has pair devices [join $pair {, }], not M1 and M2"
    }
    set outputs [noise::conversions $folder $header [noise::select $setup $pair 0] $conversions]
    lassign [noise::input_rms $outputs] bench
    return [dict merge $pulse [dict create bench_mv $bench conversions $conversions]]
}

# Spread of the noise bench's figure over seeds at tt, 27 C
#
# The sizing has no random part, so it is done once, and each seed runs the
# bench's record with every source on. Returns the figure of each seed and
# the figure pooled over all their conversions.
proc noise_budget::seed_spread {netlist folder seeds} {
    file mkdir $folder
    set vdd $::frontend::constants(vdd)
    set figures {}
    set pooled {}
    set setup ""
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set run [file join $folder seed$seed]
        file mkdir $run
        set header [file join $run header.spice]
        set f [open $header w]
        puts $f [join [list [spice::models tt nom nom] ".option seed=$seed" ".temp 27" ".param vdd=$vdd"] \n]
        close $f
        if {$setup eq ""} {
            set setup [noise::prepare $run ".include $header" [file normalize $netlist] 27 $vdd]
        }
        puts "seed $seed"
        set outputs [noise::conversions $run ".include $header" $setup]
        lappend figures [lindex [noise::input_rms $outputs] 0]
        lappend pooled {*}[lmap value $outputs {expr {$value - [tcl::mathop::+ {*}$outputs] / [llength $outputs]}}]
    }
    return [dict create figures $figures pooled [lindex [noise::input_rms $pooled] 0] conversions [llength $pooled]]
}

# Print the second simulation beside the budget's M1, M2 term and the thesis
proc noise_budget::pulse_report {study row} {
    puts ""
    puts "M1, M2 term at tt, 27 C, in mV rms at the differential input"
    puts [format "  %-52s %7.3f" "pulse response, integral of S(t) h(t)^2" [dict get $study noise_mv]]
    puts [format "  %-52s %7.3f" "noise bench, white sources of M1, M2 alone ([dict get $study conversions] conv.)" [dict get $study bench_mv]]
    puts [format "  %-52s %7.3f" "stationary closed-loop budget, M1, M2 white" [expr {sqrt([dict get $row pair]) * 1e3}]]
    puts [format "  %-52s %7.3f" "stationary closed-loop budget, M1, M2 1/f" [expr {sqrt([dict get $row flicker]) * 1e3}]]
    puts [format "  %-52s %7.3f" "(4.37) over the (4.4) gain, whole amplifier" [expr {sqrt([dict get $row ref437]) * 1e3}]]
    puts [format "  %-52s %7.3f" "(4.40), whole amplifier" [expr {sqrt([dict get $row ref440]) * 1e3}]]
    puts "The held output sees the first stage only in the last microseconds before the freeze,"
    puts "which the stationary budget does not model."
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
    set pulse 0
    set seeds 0
    if {[llength $argv] % 2 != 0} {
        fail "options come in pairs: $argv"
    }
    foreach {key value} $argv {
        switch -- $key {
            -netlist { set netlist $value }
            -frontend { set frontend_netlist $value }
            -dir { set dir $value }
            -measured { set measured_folder $value }
            -pulse {
                if {![string is boolean -strict $value]} { fail "-pulse takes 1 or 0, not '$value'" }
                set pulse [string is true $value]
            }
            -seeds { set seeds $value }
            default { fail "unknown option $key" }
        }
    }

    if {![string is integer -strict $seeds] || $seeds < 0 || $seeds == 1} {
        fail "-seeds takes a count of 2 or more, not '$seeds'"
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
    set study ""
    if {$pulse} {
        set study [pulse_study $frontend_netlist [file join $dir pulse]]
        pulse_report $study [lindex $rows 0]
    }
    if {$seeds > 0} {
        set spread [seed_spread $frontend_netlist [file join $dir seeds] $seeds]
        puts ""
        puts "Noise bench at tt, 27 C, every source on, [dict get $::frontend::noise_record conversions] conversions a seed, in mV rms at the input"
        set index 0
        foreach figure [dict get $spread figures] {
            incr index
            puts [format "  seed %d: %.3f" $index $figure]
        }
        puts [format "  pooled over %d conversions: %.3f" [dict get $spread conversions] [dict get $spread pooled]]
    }
    return [list $rows $met $study]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_budget::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    exit [expr {[lindex $result 1] ? 0 : 1}]
}
