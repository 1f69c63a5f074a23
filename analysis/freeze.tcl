#!/usr/bin/env tclsh
# Freeze study of the closed loop

source [file join [file dirname [file normalize [info script]]] size_stage.tcl]

namespace eval freeze {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # differential input steps in V
    variable inputs {0.025 0.25}

    # times after PHIA at which the waveforms are set side by side, in s
    variable times {0.5e-6 1e-6 1.5e-6 2e-6 3e-6 4e-6 5e-6 6e-6 8e-6 10e-6}

    # longest step of the integrator in s, and the band around the held output
    variable step 2e-9
    variable band 1e-3

    # figures of a stage-analysis row that the model reads
    variable figures {gm1 gm3avg ro1 ro3 c1 cm cl beta ctot ta vth3}
}

# Fail with a message that names this script
proc freeze::fail {message} {
    error "freeze: $message"
}

# Condition of the front end at a process and temperature
proc freeze::condition_of {process temp} {
    foreach condition $::frontend::conditions {
        if {[lindex $condition 0] eq $process && [lindex $condition 1] == $temp} {
            return $condition
        }
    }
    fail "no condition $process, $temp C among the front end's conditions"
}

# Parameters of the model (4.43) at one condition, from its stage-analysis row
#
# X carries C_M as well as C1, as in the amplification time of the stage
# analysis. The input reaches the summing node through C_in/C_tot, so the
# settled output is -C_in/C_f times the input.
proc freeze::model {row} {
    namespace upvar ::frontend constants frontend
    variable figures
    foreach key {process temp} {
        if {![dict exists $row $key]} {
            fail "operating point has no $key"
        }
    }
    set where "[dict get $row process], [dict get $row temp] C"
    foreach key $figures {
        if {![dict exists $row $key]} {
            fail "operating point at $where has no figure $key"
        }
        set value [dict get $row $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value] || $value <= 0} {
            fail "operating point at $where gives $key = '$value', not a positive number"
        }
    }

    set corner [lindex [condition_of [dict get $row process] [dict get $row temp]] 3]
    set cin [expr {$frontend(cin_units) * [frontend::mim $frontend(unit_um) $frontend(unit_um) $corner]}]

    set model [dict create process [dict get $row process] temp [dict get $row temp] \
        gm1 [dict get $row gm1] gm3 [dict get $row gm3avg] ro1 [dict get $row ro1] ro3 [dict get $row ro3] \
        c1 [expr {[dict get $row c1] + [dict get $row cm]}] cl [dict get $row cl] beta [dict get $row beta] \
        coupling [expr {$cin / [dict get $row ctot]}] ta [dict get $row ta] vth3 [dict get $row vth3]]
    dict set model wn [expr {sqrt([dict get $model gm1] * [dict get $model gm3] * [dict get $model beta] \
        / ([dict get $model c1] * [dict get $model cl]))}]
    return $model
}

# Slopes of v_x and v_out, both differential, at one state of the loop
proc freeze::slope {model input damped vx vo} {
    dict with model {}
    set vg [expr {-$input * $coupling - $beta * $vo}]
    set first [expr {-$gm1 * $vg}]
    set second [expr {-$gm3 * $vx}]
    if {$damped} {
        set first [expr {$first - $vx / $ro1}]
        set second [expr {$second - $vo / $ro3}]
    }
    return [list [expr {$first / $c1}] [expr {$second / $cl}]]
}

# Model output after an input step at ascending times, held from t_a on
#
# The loop is integrated by RK4 with equal steps of at most the step of the
# study between the times asked for. With damped false the loop is (4.43)
# as it stands, and with damped true r_o1 and r_o3 load X and the output.
proc freeze::response {model input times damped} {
    variable step
    set stop [dict get $model ta]
    set t 0.0
    set vx 0.0
    set vo 0.0
    set values {}
    foreach time $times {
        if {![string is double -strict $time] || $time < $t} {
            fail "times must be numbers that ascend from 0, not '$times'"
        }

        # integrate up to the time, or to the freeze at t_a
        set target [expr {min($time, $stop)}]
        if {$target > $t} {
            set count [expr {max(1, int(ceil(($target - $t) / $step - 1e-9)))}]
            set h [expr {($target - $t) / $count}]
            for {set i 0} {$i < $count} {incr i} {
                lassign [slope $model $input $damped $vx $vo] kx1 ko1
                lassign [slope $model $input $damped [expr {$vx + $h / 2 * $kx1}] [expr {$vo + $h / 2 * $ko1}]] kx2 ko2
                lassign [slope $model $input $damped [expr {$vx + $h / 2 * $kx2}] [expr {$vo + $h / 2 * $ko2}]] kx3 ko3
                lassign [slope $model $input $damped [expr {$vx + $h * $kx3}] [expr {$vo + $h * $ko3}]] kx4 ko4
                set vx [expr {$vx + $h / 6 * ($kx1 + 2 * $kx2 + 2 * $kx3 + $kx4)}]
                set vo [expr {$vo + $h / 6 * ($ko1 + 2 * $ko2 + 2 * $ko3 + $ko4)}]
            }
            set t $target
        }
        lappend values $vo
    }
    return $values
}

# Deck of the front end's closed-loop step at one condition
#
# The trim search runs at the deck's own input of 0 V before the step is
# set. The largest step is 20 ns, finer than the benches' 100 ns, to resolve
# the 0.1 % band around the held output.
proc freeze::deck {netlist condition input data} {
    variable root
    set overrides [list ".include [file join $root benches trim_search.inc]" \
        ".control" "setplot const" "alterparam vin = $input" "reset" \
        "tran 100n \$&stop_time 0 20n" \
        "let vout = v(outp) - v(outn)" "let vx = v(xdut.xamp.x)" "let vy = v(xdut.xamp.y)" \
        "set wr_singlescale" "wrdata $data vout vx vy" \
        "echo \"phia_at = \$&phia_time\"" "echo \"read_at = \$&read_time\"" ".endc"]
    return [spice::bench_deck [file join $root benches frontend.inc] $netlist $condition $overrides]
}

# Rows {time vout vx vy} of a waveform written by the deck
proc freeze::read_wave {path} {
    if {![file readable $path]} {
        fail "no waveform at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set rows {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq ""} { continue }
        if {[llength $words] != 4} {
            fail "$path has an unreadable line '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                fail "$path has an unreadable line '$line'"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 10} {
        fail "$path holds [llength $rows] points, too few for a waveform"
    }
    return $rows
}

# Value of one column of the waveform at a time, interpolated
proc freeze::value_at {wave column time} {
    set last ""
    foreach row $wave {
        set t [lindex $row 0]
        if {$t >= $time} {
            if {$last eq "" || $t == $time} {
                return [lindex $row $column]
            }
            set t0 [lindex $last 0]
            set v0 [lindex $last $column]
            return [expr {$v0 + ([lindex $row $column] - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set last $row
    }
    fail "the waveform ends at [lindex $last 0] s, before [format %.4g $time] s"
}

# First time after start at which a column falls through a level, interpolated
proc freeze::fall_time {wave column start level} {
    set last ""
    foreach row $wave {
        if {[lindex $row 0] < $start} { continue }
        if {$last ne "" && [lindex $last $column] > $level && [lindex $row $column] <= $level} {
            lassign $last t0
            set v0 [lindex $last $column]
            set v1 [lindex $row $column]
            return [expr {$t0 + ([lindex $row 0] - $t0) * ($v0 - $level) / ($v0 - $v1)}]
        }
        set last $row
    }
    return ""
}

# Circuit figures of one run: outputs at the times, held output, crossings and band time
#
# Times are taken after PHIA. The band time is the last time the differential
# output leaves the band around its held value at the read-out.
proc freeze::circuit {wave phia readout vth3 times} {
    variable band
    set held [value_at $wave 1 [expr {$phia + $readout}]]
    set samples [lmap time $times {value_at $wave 1 [expr {$phia + $time}]}]
    set crossings {}
    foreach column {2 3} node {X Y} {
        set t [fall_time $wave $column $phia $vth3]
        if {$t eq "" || $t > $phia + $readout} {
            fail "$node never falls to the threshold of M3 ([format %.3f $vth3] V) before the read-out"
        }
        lappend crossings [expr {$t - $phia}]
    }

    # walk back from the read-out to the last point outside the band
    set limit [expr {$band * abs($held)}]
    set inside ""
    set settled ""
    foreach row [lreverse $wave] {
        set t [lindex $row 0]
        if {$t > $phia + $readout} { continue }
        set deviation [expr {abs([lindex $row 1] - $held)}]
        if {$deviation > $limit} {
            if {$inside eq ""} {
                fail "the output is outside the band at the read-out"
            }
            lassign $inside t1 d1
            set settled [expr {$t + ($t1 - $t) * ($deviation - $limit) / ($deviation - $d1) - $phia}]
            break
        }
        set inside [list $t $deviation]
        if {$t <= $phia} { break }
    }
    if {$settled eq ""} {
        fail "the output never leaves the band after PHIA"
    }
    return [dict create held $held samples $samples x_cross [lindex $crossings 0] \
        y_cross [lindex $crossings 1] settled $settled]
}

# Model against circuit at one condition and input
proc freeze::report {model circuit input readout code} {
    namespace upvar ::frontend constants frontend
    variable times
    set ideal [expr {-$input * $frontend(cin_units) / double($frontend(cf_units))}]
    set all [concat $times $readout]
    set plain [response $model $input $all 0]
    set damped [response $model $input $all 1]
    set measured [concat [dict get $circuit samples] [dict get $circuit held]]

    puts ""
    puts [format "%s, %s C, input %g mV, trim code %d: ideal output %.1f mV; outputs as fractions of it" \
        [dict get $model process] [dict get $model temp] [expr {$input * 1e3}] $code [expr {$ideal * 1e3}]]
    puts [format "  %-16s %9s %19s %19s" "after PHIA" circuit "(4.43) without r_o" "(4.43) with r_o"]
    foreach time $all a $measured b $plain c $damped {
        set label [format "%.1f us" [expr {$time * 1e6}]]
        if {$time == $readout} { append label " read-out" }
        puts [format "  %-16s %9.4f %19.4f %19.4f" $label [expr {$a / $ideal}] [expr {$b / $ideal}] [expr {$c / $ideal}]]
    }
    puts [format "  freeze: model at t_a %.2f us; circuit X at vth3 (%.3f V) %.2f us, Y %.2f us, within 0.1 %% of held from %.2f us" \
        [expr {[dict get $model ta] * 1e6}] [dict get $model vth3] [expr {[dict get $circuit x_cross] * 1e6}] \
        [expr {[dict get $circuit y_cross] * 1e6}] [expr {[dict get $circuit settled] * 1e6}]]
    puts [format "  held: circuit %.4f, model (4.43) without r_o %.4f, with r_o %.4f" \
        [expr {[lindex $measured end] / $ideal}] [expr {[lindex $plain end] / $ideal}] [expr {[lindex $damped end] / $ideal}]]
    return [dict create process [dict get $model process] temp [dict get $model temp] input $input ideal $ideal \
        times $all circuit $measured plain $plain damped $damped x_cross [dict get $circuit x_cross] \
        y_cross [dict get $circuit y_cross] settled [dict get $circuit settled] ta [dict get $model ta]]
}

proc freeze::main {argv} {
    variable root
    variable inputs
    variable times
    set csamp [file join $root build netlist csamp.spice]
    set netlist [file join $root build netlist frontend.spice]
    set dir [file join $root build analysis freeze]
    if {[llength $argv] % 2 != 0} {
        fail "option [lindex $argv end] has no value"
    }
    foreach {key value} $argv {
        switch -- $key {
            -csamp { set csamp $value }
            -netlist { set netlist $value }
            -dir { set dir $value }
            default { fail "unknown option $key" }
        }
    }
    if {![file readable $netlist]} {
        fail "no front-end netlist at $netlist"
    }
    set netlist [file normalize $netlist]

    # operating points of the nine conditions
    puts "Freeze study: operating points of the stage analysis"
    set sizes [netlist::sizes [netlist::read_netlist $csamp]]
    size_stage::run_all $sizes [file join $dir stage]
    set rows [size_stage::analyse $sizes [file join $dir stage]]

    # pick tt, 27 C and the slowest condition
    set typical ""
    foreach row $rows {
        if {[dict get $row process] eq "tt" && [dict get $row temp] == 27} { set typical $row }
    }
    if {$typical eq ""} {
        fail "the stage analysis gives no row at tt, 27 C"
    }
    set chosen [list $typical]
    set slowest [stage::worst $rows ta greatest]
    if {[dict get $slowest process] ne "tt" || [dict get $slowest temp] != 27} {
        lappend chosen $slowest
    }
    set models [lmap row $chosen {model $row}]

    puts ""
    puts "Figures of the closed-loop model (4.43) (C1 includes C_M, g_m3 is the average over the amplification)"
    puts [format "%-10s %7s %7s %8s %7s %7s %7s %6s %6s %6s %6s" \
        condition "gm1/uS" "gm3/uS" "ro1/MO" "ro3/MO" "C1/pF" "CL/pF" beta "fn/kHz" "ta/us" "wn*ta"]
    foreach model $models {
        dict with model {}
        puts [format "%-10s %7.2f %7.2f %8.0f %7.2f %7.3f %7.3f %6.3f %6.0f %6.2f %6.1f" "$process $temp" \
            [expr {$gm1 * 1e6}] [expr {$gm3 * 1e6}] [expr {$ro1 / 1e6}] [expr {$ro3 / 1e6}] [expr {$c1 * 1e12}] \
            [expr {$cl * 1e12}] $beta [expr {$wn / 2e3 / acos(-1)}] [expr {$ta * 1e6}] [expr {$wn * $ta}]]
    }

    # write and run the circuit's steps
    set decks {}
    foreach model $models {
        set condition [condition_of [dict get $model process] [dict get $model temp]]
        foreach input $inputs {
            set name [format "%s_%s_%gmv" [dict get $model process] [dict get $model temp] [expr {$input * 1e3}]]
            set path [file join $dir $name.sp]
            set f [open $path w]
            puts -nonewline $f [deck $netlist $condition $input [file join $dir $name.data]]
            close $f
            lappend decks $path
        }
    }
    puts ""
    puts "  ngspice on [llength $decks] front-end steps"
    spice::run_decks $decks

    # compare model and circuit
    set results {}
    set index 0
    foreach model $models {
        foreach input $inputs {
            set deck [lindex $decks $index]
            set timing [spice::read_log [file rootname $deck].log {phia_at read_at trim_code}]
            set phia [dict get $timing phia_at]
            set readout [expr {[dict get $timing read_at] - $phia}]
            set wave [read_wave [file rootname $deck].data]
            set circuit [circuit $wave $phia $readout [dict get $model vth3] $times]
            lappend results [report $model $circuit $input $readout [dict get $timing trim_code]]
            incr index
        }
    }
    puts ""
    puts "The comparison carries no pass mark."
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {freeze::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
