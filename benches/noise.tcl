#!/usr/bin/env tclsh
# Noise of the front end in the time domain

set here [file dirname [file normalize [info script]]]
source [file join $here .. analysis spice.tcl]
source [file join $here .. analysis frontend.tcl]

namespace eval noise {
    variable here $::here

    # source step, just under 20 ns so that no source breakpoint lands within
    # rounding of a phase edge, which stopped the transient at 3.4 us
    variable step 19.9937e-9
    variable boltzmann 1.380649e-23

    # frequencies of the two-point flicker fit and the check between them
    variable fit_low 1e3
    variable fit_high 1e7
    variable fit_middle 1e5

    # corners of the first-order sections that make up the 1/f part, one a
    # decade over the band that 32 conversions of 13.5 us can see
    variable flicker_corners {1e3 1e4 1e5 1e6 1e7}

    # kit devices that the bench knows, by model name
    variable transistors {^sky130_fd_pr__([np])fet_(g5v0d10v5|01v8|01v8_lvt)$}
    variable resistors {^sky130_fd_pr__res_(xhigh_po|high_po)(_[0-9]+p[0-9]+)?$}
    variable capacitors {^sky130_fd_pr__cap_mim_m3_[12]$}

    # schematic whose device roles an extracted netlist takes over
    variable schematic [file join $here .. build netlist frontend.spice]
}

proc noise::fail {message} {
    error "noise: $message"
}

# Split a netlist line into words, keeping quoted and braced expressions whole
proc noise::words {line} {
    set words {}
    set word ""
    set depth 0
    set quote 0
    foreach char [split $line ""] {
        if {$quote} {
            append word $char
            if {$char eq "'"} { set quote 0 }
        } elseif {$char eq "'"} {
            append word $char
            set quote 1
        } elseif {$char eq "\{"} {
            append word $char
            incr depth
        } elseif {$char eq "\}"} {
            append word $char
            incr depth -1
        } elseif {$depth == 0 && [string is space $char]} {
            if {$word ne ""} { lappend words $word }
            set word ""
        } else {
            append word $char
        }
    }
    if {$quote || $depth != 0} {
        fail "unclosed expression in '$line'"
    }
    if {$word ne ""} { lappend words $word }

    # join "key = value" written with spaces
    set joined {}
    foreach word $words {
        if {$word eq "=" || [string index $word 0] eq "=" || ([llength $joined] > 0 && [string index [lindex $joined end] end] eq "=")} {
            if {[llength $joined] == 0} { fail "a line starts with '=': '$line'" }
            lset joined end "[lindex $joined end]$word"
        } else {
            lappend joined $word
        }
    }
    return $joined
}

# Subcircuits of a netlist file: name -> {ports elements}
proc noise::read_cells {path} {
    if {![file readable $path]} {
        fail "no netlist at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set text [regsub -all {\n\+} $text " "]

    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [words $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$cell ne ""} { fail "$path line $number: .subckt inside $cell" }
                set cell [string tolower [lindex $words 1]]
                set ports [lmap word [lrange $words 2 end] {string tolower $word}]
                if {$cell eq "" || [lsearch -glob $ports *=*] >= 0} {
                    fail "$path line $number: the bench reads subcircuits without parameters: '$line'"
                }
                dict set cells $cell [list $ports {}]
            }
            .ends {
                if {$cell eq ""} { fail "$path line $number: .ends outside a subcircuit" }
                set cell ""
            }
            .end { break }
            .* {
                fail "$path line $number: the bench cannot read '$line'"
            }
            default {
                if {$cell eq ""} { fail "$path line $number: a device outside a subcircuit: '$line'" }
                set elements [lindex [dict get $cells $cell] 1]
                lappend elements $words
                dict set cells $cell [list [lindex [dict get $cells $cell] 0] $elements]
            }
        }
    }
    if {$cell ne ""} { fail "$path: subcircuit $cell has no .ends" }
    return $cells
}

# Nodes, model and parameter words of one element line
proc noise::parts {words} {
    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0 || [llength $params] > 0} {
            lappend params $word
        } else {
            lappend nodes [string tolower $word]
        }
    }
    return [list $nodes $params]
}

# Devices of a cell with its subcircuits expanded
#
# Each device is a dict of name (the instance path), kind (transistor,
# resistor or capacitor), type (n or p for a transistor), prefix (X, M, R
# or C), nodes, model and params. Inner nets are named by their instance
# path, as xamp.x, so that a probe reads them as in the hierarchy.
proc noise::flatten {cells top} {
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        fail "the netlist holds no subcircuit $top"
    }
    set devices {}
    expand $cells $top "" "" [dict create] devices
    if {[llength $devices] == 0} {
        fail "subcircuit $top holds no device"
    }
    return $devices
}

proc noise::expand {cells cell path prefix netmap devicesName} {
    upvar 1 $devicesName devices
    lassign [dict get $cells $cell] ports elements
    foreach words $elements {
        set name [lindex $words 0]
        set letter [string toupper [string index $name 0]]
        lassign [parts $words] nodes params
        set full [expr {$path eq "" ? $name : "$path.$name"}]

        # map each node to the flat net
        set flat {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend flat [dict get $netmap $node]
            } elseif {$node in {0 gnd}} {
                lappend flat 0
            } else {
                lappend flat $prefix$node
            }
        }

        switch -- $letter {
            X {
                set model [lindex $nodes end]
                set pins [lrange $flat 0 end-1]
                if {[dict exists $cells $model]} {
                    set inner [lindex [dict get $cells $model] 0]
                    if {[llength $inner] != [llength $pins]} {
                        fail "$full connects [llength $pins] nodes to $model, which has [llength $inner] ports"
                    }
                    set map [dict create]
                    foreach port $inner pin $pins { dict set map $port $pin }
                    expand $cells $model $full "$prefix[string tolower $name]." $map devices
                    continue
                }
                lappend devices [device $full X $pins $model $params]
            }
            M {
                if {[llength $flat] < 5} { fail "transistor $full has too few nodes" }
                lappend devices [device $full M [lrange $flat 0 3] [lindex $nodes 4] [concat [lrange $nodes 5 end] $params]]
            }
            R - C {
                if {[llength $flat] < 3} { fail "element $full has no value" }
                set kind [expr {$letter eq "R" ? "resistor" : "capacitor"}]
                lappend devices [dict create name $full kind $kind type "" prefix $letter \
                    nodes [lrange $flat 0 1] model [lindex $nodes 2] params [concat [lrange $nodes 3 end] $params]]
            }
            default {
                fail "$full is an element that the noise bench does not know: '[join $words]'"
            }
        }
    }
}

# One kit device, classified by its model
proc noise::device {name prefix pins model params} {
    variable transistors
    variable resistors
    variable capacitors
    set model [string tolower $model]
    if {[regexp $transistors $model -> type]} {
        set kind transistor
        set count 4
    } elseif {[regexp $resistors $model]} {
        set kind resistor
        set type ""
        set count 3
    } elseif {[regexp $capacitors $model]} {
        set kind capacitor
        set type ""
        set count 2
    } else {
        fail "device $name has model $model, which the noise bench does not know, so it would have no noise source"
    }
    if {[llength $pins] != $count} {
        fail "device $name ($model) has [llength $pins] pins, expected $count"
    }
    return [dict create name $name kind $kind type $type prefix $prefix nodes $pins model $model params $params]
}

# Value of a numeric parameter of a device, default when it is not given
proc noise::parameter {device key default} {
    foreach word [dict get $device params] {
        if {[regexp -nocase "^${key}=(.*)\$" $word -> value]} {
            if {![string is double -strict $value]} {
                fail "device [dict get $device name] has $key=$value, which the noise bench cannot read as a number"
            }
            return $value
        }
    }
    return $default
}

# Transistors in parallel joined into one device, as LVS joins them
#
# Fingers of one model, L, gate and body between the same two nets are one
# device, named after its first finger. Each finger keeps its own line, and
# flip marks a finger whose drain is the device's source. A transistor whose
# drain is its source is a shorted dummy and stays alone.
proc noise::merge {devices} {
    set merged {}
    set groups [dict create]
    foreach device $devices {
        if {[dict get $device kind] ne "transistor"} {
            lappend merged $device
            continue
        }
        lassign [dict get $device nodes] drain gate source body
        set finger [dict create prefix [dict get $device prefix] name [dict get $device name] \
            model [dict get $device model] params [dict get $device params] flip 0]
        set length [parameter $device l ""]
        set key [list [dict get $device model] $length $gate $body [lsort [list $drain $source]]]
        if {$drain eq $source || ![dict exists $groups $key]} {
            dict set device fingers [list $finger]
            lappend merged $device
            if {$drain ne $source} { dict set groups $key [expr {[llength $merged] - 1}] }
            continue
        }
        set position [dict get $groups $key]
        set group [lindex $merged $position]
        dict set finger flip [expr {$drain ne [lindex [dict get $group nodes] 0]}]
        dict lappend group fingers $finger
        lset merged $position $group
    }
    return $merged
}

# Drawn width of a device over its fingers, multipliers counted
proc noise::width {device} {
    set total 0.0
    foreach finger [dict get $device fingers] {
        set finger [dict merge $device $finger]
        set total [expr {$total + [parameter $finger w 0] * [parameter $finger m 1]}]
    }
    return $total
}

# Net name as LVS writes it into a flat extracted netlist (xamp.x becomes xamp_x)
proc noise::lvs_net {net} {
    return [string map {. _} [string tolower $net]]
}

# Names and roles of the transistors taken from the schematic
#
# Magic numbers the devices of an extracted netlist anew (X0, X1 and on), so
# a device is found in the schematic by the nets that LVS gave it: model,
# gate, body and the two channel nets. It takes the schematic device's
# name, role and drain side. A shorted dummy is left out, and a transistor
# of either netlist without a counterpart fails.
proc noise::adopt {devices reference} {
    set known [dict create]
    foreach device $reference {
        if {[dict get $device role] ni {pair switch}} { continue }
        lassign [lmap net [dict get $device nodes] {lvs_net $net}] drain gate source body
        dict set known [list [dict get $device model] $gate $body [lsort [list $drain $source]]] $device
    }

    set adopted {}
    set found {}
    foreach device $devices {
        if {[dict get $device kind] ne "transistor"} {
            dict set device role [dict get $device kind]
            lappend adopted $device
            continue
        }
        lassign [dict get $device nodes] drain gate source body
        if {$drain eq $source} {
            dict set device role dummy
            lappend adopted $device
            continue
        }
        set key [list [dict get $device model] [lvs_net $gate] [lvs_net $body] [lsort [list [lvs_net $drain] [lvs_net $source]]]]
        if {![dict exists $known $key]} {
            fail "transistor [dict get $device name] ([dict get $device model], nets [join [dict get $device nodes] { }]) has no counterpart in the schematic"
        }
        set match [dict get $known $key]
        set name [dict get $match name]
        if {$name in $found} {
            fail "two transistors of the netlist match $name of the schematic"
        }
        lappend found $name

        # compare sizes as LVS does, within 1 %
        foreach {what mine theirs} [list W [width $device] [width $match] \
                L [parameter $device l 0] [parameter [dict merge $match [lindex [dict get $match fingers] 0]] l 0]] {
            if {!($theirs > 0) || abs($mine / $theirs - 1) > 0.01} {
                fail "transistor [dict get $device name] has $what $mine against $theirs of $name in the schematic"
            }
        }

        # take the schematic's drain side
        if {[lvs_net $drain] ne [lvs_net [lindex [dict get $match nodes] 0]]} {
            dict set device nodes [list $source $gate $drain $body]
            dict set device fingers [lmap finger [dict get $device fingers] {dict set finger flip [expr {![dict get $finger flip]}]}]
        }
        dict set device name $name
        dict set device role [dict get $match role]
        lappend adopted $device
    }
    foreach device $reference {
        if {[dict get $device role] in {pair switch} && [dict get $device name] ni $found} {
            fail "transistor [dict get $device name] of the schematic is not in the netlist"
        }
    }
    return $adopted
}

# Ports and classified devices of the frontend cell of a netlist
#
# The roles come from connectivity on the schematic and reach the given
# netlist through adopt, so that an extracted netlist, whose parasitic
# capacitors and dummies blur the connectivity, gets the schematic's roles.
proc noise::front_end {netlist {source ""}} {
    variable schematic
    if {$source eq ""} { set source $schematic }
    set reference [read_cells $source]
    if {![dict exists $reference frontend]} {
        fail "the schematic $source holds no subcircuit frontend"
    }
    set reference [classify [merge [flatten $reference frontend]] [lindex [dict get $reference frontend] 0]]

    set cells [read_cells $netlist]
    if {![dict exists $cells frontend]} {
        fail "the netlist holds no subcircuit frontend"
    }
    set ports [lindex [dict get $cells frontend] 0]
    return [list $ports [adopt [merge [flatten $cells frontend]] $reference]]
}

# Roles of the devices: pair, switch, dummy, resistor or capacitor
#
# A transistor is a switch when its gate is on a control net, a dummy when
# its drain is its source, and a pair device otherwise. Control nets are the
# outputs of inverters (an nfet to the low rail and a pfet to the high rail
# with one gate) and the ports of the cell that reach nothing but gates.
# Capacitors do not count in that test, because an extracted netlist hangs
# wiring capacitance on every gate net. Rails are the bodies of the nfets
# and of the pfets.
proc noise::classify {devices ports} {
    set low {}
    set high {}
    foreach device $devices {
        if {[dict get $device kind] ne "transistor"} { continue }
        set body [lindex [dict get $device nodes] 3]
        if {[dict get $device type] eq "n"} { lappend low $body } else { lappend high $body }
    }

    # gather what each net reaches
    set reach [dict create]
    foreach device $devices {
        if {[dict get $device kind] eq "capacitor" || [shorted $device]} { continue }
        set index 0
        foreach node [dict get $device nodes] {
            set role [expr {[dict get $device kind] eq "transistor" && $index == 1 ? "gate" : "other"}]
            dict lappend reach $node $role
            incr index
        }
    }

    # find the control nets
    set control {}
    foreach port $ports {
        if {[dict exists $reach $port] && [lsort -unique [dict get $reach $port]] eq "gate"} {
            lappend control $port
        }
    }
    foreach down $devices {
        if {[dict get $down kind] ne "transistor" || [dict get $down type] ne "n" || [shorted $down]} { continue }
        lassign [dict get $down nodes] drain gate source
        foreach {out rail} [list $drain $source $source $drain] {
            if {$rail ni $low} { continue }
            foreach up $devices {
                if {[dict get $up kind] ne "transistor" || [dict get $up type] ne "p"} { continue }
                lassign [dict get $up nodes] updrain upgate upsource
                if {$upgate eq $gate && (($updrain eq $out && $upsource in $high) || ($upsource eq $out && $updrain in $high))} {
                    lappend control $out
                }
            }
        }
    }

    set classified {}
    foreach device $devices {
        set role [dict get $device kind]
        if {$role eq "transistor"} {
            if {[shorted $device]} {
                set role dummy
            } else {
                set role [expr {[lindex [dict get $device nodes] 1] in $control ? "switch" : "pair"}]
            }
        }
        dict set device role $role
        lappend classified $device
    }
    return $classified
}

# Whether a transistor's drain is its source
proc noise::shorted {device} {
    return [expr {[dict get $device kind] eq "transistor" && [lindex [dict get $device nodes] 0] eq [lindex [dict get $device nodes] 2]}]
}

# SPICE name of device number index
proc noise::spice_name {device index} {
    return "[dict get $device prefix]n$index"
}

# Lines of one device, a line a finger, with its drain moved to another net
proc noise::device_line {device index {drain ""}} {
    set nodes [dict get $device nodes]
    if {$drain ne ""} { lset nodes 0 $drain }
    if {![dict exists $device fingers]} {
        return [join [list [spice_name $device $index] {*}$nodes [dict get $device model] {*}[dict get $device params]]]
    }
    set lines {}
    set count 0
    foreach finger [dict get $device fingers] {
        set pins $nodes
        if {[dict get $finger flip]} { set pins [lreplace $pins 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]] }
        set name [spice_name $finger $index][expr {$count > 0 ? "_$count" : ""}]
        lappend lines [join [list $name {*}$pins [dict get $finger model] {*}[dict get $finger params]]]
        incr count
    }
    return [join $lines \n]
}

# Flat copy of a cell with a zero-volt source in each transistor's drain,
# and with a noise source on every transistor and resistor when sources is given
#
# sources maps a device index to a dict: sigma, the rms of its white
# generator in A; for a pair also flicker (K of its K/f density in A^2) and
# current (its drain current at sizing); for a switch also vdd. The lines
# of extra go inside the cell.
proc noise::write_cell {name ports devices sources {extra {}}} {
    variable step
    set lines [list ".subckt $name [join $ports]"]
    set index 0
    foreach device $devices {
        incr index
        set role [dict get $device role]
        set nodes [dict get $device nodes]
        if {$role in {pair switch}} {
            lassign $nodes drain gate source body
            lappend lines [device_line $device $index noise_d$index] "Vsense$index $drain noise_d$index 0"
        } else {
            lappend lines [device_line $device $index]
        }
        if {$role eq "capacitor" || ![dict exists $sources $index]} { continue }

        # unit generator of the device
        #
        # Every part is a TRRANDOM Gaussian held for one step, whose one-sided
        # density is sigma^2 * 2 * step, because TRRANDOM follows .option seed
        # and trnoise does not (ngspice 45 gave new trnoise samples on every
        # run under .option seed, setseed and rndseed). The 1/f part of a pair
        # is a sum of first-order sections, one a decade. A section of corner
        # f_i and density 2 K ln(10) / (pi f_i) carries the power K ln(10)
        # of one decade of K/f, and the sum follows K/f within about 1 dB.
        set figures [dict get $sources $index]
        set sigma [dict get $figures sigma]
        if {$role eq "pair" && [dict get $figures flicker] > 0} {
            variable flicker_corners
            set flicker [dict get $figures flicker]
            set parts {}
            foreach corner $flicker_corners {
                set section noise_s${index}_[format %.0e $corner]
                set density [expr {2 * $flicker * log(10) / (acos(-1) * $corner)}]
                set part [format %.6g [expr {sqrt($density / (2 * $step))}]]
                set capacitance [format %.6g [expr {1.0 / (2 * acos(-1) * $corner * 1e6)}]]
                lappend lines "V$section ${section}_in 0 0 TRRANDOM(2 $step 0 $part 0)" \
                    "R$section ${section}_in $section 1e6" "C$section $section 0 $capacitance"
                lappend parts "v($section)"
            }
            lappend lines "Vwhite$index noise_g$index noise_f$index 0 TRRANDOM(2 $step 0 $sigma 0)" \
                "Bflicker$index noise_f$index 0 V=[join $parts +]"
        } else {
            lappend lines "Vwhite$index noise_g$index 0 0 TRRANDOM(2 $step 0 $sigma 0)"
        }

        # current across the device
        switch -- $role {
            pair {
                # follow sqrt|I_D|, smoothed so that its slope stays finite where the device is off
                set current [dict get $figures current]
                set floor [format %.6g [expr {1e-6 * $current}]]
                lappend lines "Bnoise$index $drain $source I=v(noise_g$index)*sqrt(sqrt(i(Vsense$index)*i(Vsense$index)+$floor*$floor)/$current)"
            }
            switch {
                # on with the gate at its rail, off at the other; a smooth step, because a
                # kinked one stopped the transient at the switch edges
                set vdd [dict get $figures vdd]
                set drive [expr {[dict get $device type] eq "n" ? "v($gate,$body)" : "v($body,$gate)"}]
                lappend lines "Bnoise$index $drain $source I=v(noise_g$index)*(0.5+0.5*tanh(8*($drive/$vdd-0.5)))"
            }
            resistor {
                lassign $nodes first second
                lappend lines "Gnoise$index $first $second noise_g$index 0 1"
            }
        }
    }
    lappend lines {*}$extra ".ends $name"
    return "[join $lines \n]\n"
}

# Fail unless every transistor and resistor has a source of nonzero amplitude
proc noise::check_sources {devices sources} {
    set index 0
    foreach device $devices {
        incr index
        set role [dict get $device role]
        if {$role in {capacitor dummy}} { continue }
        set name [dict get $device name]
        if {![dict exists $sources $index]} {
            fail "$role $name has no noise source"
        }
        set sigma [dict get $sources $index sigma]
        if {![string is double -strict $sigma] || !($sigma > 0) || $sigma == Inf} {
            fail "$role $name has a noise source of amplitude '$sigma'"
        }
    }
}

# Voltage of a net in a level dict
proc noise::level {levels net} {
    if {$net eq "0"} { return 0 }
    if {![dict exists $levels $net]} {
        fail "no level of net $net"
    }
    return [dict get $levels $net]
}

# Noise sources of the devices, sized in one ngspice run of standalone copies
#
# Each copy has its terminals on ideal sources at the levels of one
# operating point. A pair device is sized from .noise of its drain current
# at pair_levels. A switch takes 4kT/R_on with its gate at the rail that
# turns it on and its channel at the level of the first of states where it
# is on; a resistor takes 4kT/R at its level in the first state. R_on and R
# come from the .op of the copy, so both follow the corner and temperature.
proc noise::size {devices header pair_levels states vdd temp folder} {
    variable step
    variable boltzmann
    variable fit_low
    variable fit_high
    variable fit_middle
    set lines [list "* noise sizing" $header]
    set control {}
    set names {}
    set index 0
    foreach device $devices {
        incr index
        set role [dict get $device role]
        set nodes [dict get $device nodes]
        set copy [dict set device nodes [lmap pin {a b c d} {string cat s$index $pin}]]
        switch -- $role {
            pair {
                lassign [lmap net $nodes {level $pair_levels $net}] vd vg vs vb
                lappend lines [device_line $copy $index] \
                    "Vterm${index}a s${index}a 0 $vd" "Vterm${index}b s${index}b 0 $vg AC 1" \
                    "Vterm${index}c s${index}c 0 $vs" "Vterm${index}d s${index}d 0 $vb" \
                    "Hout$index s${index}o 0 Vterm${index}a 1"
                # each noise run makes a spectrum plot and a total plot, noise1 and noise2 first
                set plot noise[expr {[llength $control] / 7 * 2 + 1}]
                lappend control "noise v(s${index}o) Vterm${index}b dec 1 $fit_low $fit_high" \
                    "let low = $plot.onoise_spectrum\[0\]" "echo \"low_$index = \$&low\"" \
                    "let middle = $plot.onoise_spectrum\[2\]" "echo \"middle_$index = \$&middle\"" \
                    "let high = $plot.onoise_spectrum\[4\]" "echo \"high_$index = \$&high\""
                lappend names low_$index middle_$index high_$index current_$index
            }
            switch {
                lassign $nodes drain gate source body
                set on [expr {[dict get $device type] eq "n" ? $vdd : 0}]
                set channel ""
                foreach state $states {
                    set drive [expr {[level $state $gate] - [level $state $body]}]
                    if {[dict get $device type] eq "p"} { set drive [expr {-$drive}] }
                    if {$drive >= 0.75 * $vdd} {
                        set channel [expr {([level $state $drain] + [level $state $source]) / 2.0}]
                        break
                    }
                }
                set state [lindex $states 0]
                if {$channel eq ""} {
                    set channel [expr {([level $state $drain] + [level $state $source]) / 2.0}]
                }
                lappend lines [device_line $copy $index] \
                    "Vterm${index}a s${index}a 0 [expr {$channel + 0.005}]" "Vterm${index}b s${index}b 0 [expr {[level $state $body] + ($on == 0 ? -$vdd : $vdd)}]" \
                    "Vterm${index}c s${index}c 0 [expr {$channel - 0.005}]" "Vterm${index}d s${index}d 0 [level $state $body]"
                lappend names current_$index
            }
            resistor {
                set state [lindex $states 0]
                lassign $nodes first second body
                set middle [expr {([level $state $first] + [level $state $second]) / 2.0}]
                set copy [dict set copy nodes [lrange [dict get $copy nodes] 0 [expr {[llength $nodes] - 1}]]]
                lappend lines [device_line $copy $index] \
                    "Vterm${index}a s${index}a 0 [expr {$middle + 0.05}]" "Vterm${index}b s${index}b 0 [expr {$middle - 0.05}]"
                if {[llength $nodes] == 3} {
                    lappend lines "Vterm${index}c s${index}c 0 [level $state $body]"
                }
                lappend names current_$index
            }
        }
    }
    set currents [lmap name $names {expr {[string match current_* $name] ? $name : [continue]}}]
    set echo [lmap name $currents {string cat "echo \"$name = \$&i(Vterm[string range $name 8 end]a)\""}]
    lappend lines ".control" "set num_threads=1" "op" {*}$echo {*}$control ".endc" ".end"
    set deck [file join $folder noise_sizing.sp]
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
    set values [spice::read_log [spice::run_deck $deck] $names]

    # size each source
    set kt4 [expr {4 * $boltzmann * ($temp + 273.15)}]
    set sources [dict create]
    set index 0
    foreach device $devices {
        incr index
        set role [dict get $device role]
        if {$role in {capacitor dummy}} { continue }
        set current [expr {abs([dict get $values current_$index])}]
        switch -- $role {
            pair {
                lassign [lmap key {low middle high} {expr {[dict get $values ${key}_$index] ** 2}}] low middle high
                set flicker [expr {max(0.0, ($low - $high) / (1.0 / $fit_low - 1.0 / $fit_high))}]
                set white [expr {$high - $flicker / $fit_high}]
                set fitted [expr {$white + $flicker / $fit_middle}]
                dict set sources $index [dict create sigma [expr {sqrt(max(0.0, $white) / (2 * $step))}] \
                    flicker $flicker current $current density $white \
                    corner [expr {$white > 0 ? $flicker / $white : 0}] fit [expr {$fitted / $middle - 1}]]
                if {!($current > 0)} {
                    fail "pair device [dict get $device name] carries no drain current at sizing"
                }
            }
            switch {
                set resistance [expr {$current > 0 ? 0.01 / $current : Inf}]
                dict set sources $index [dict create sigma [expr {sqrt($kt4 / $resistance / (2 * $step))}] \
                    resistance $resistance vdd $vdd]
            }
            resistor {
                set resistance [expr {$current > 0 ? 0.1 / $current : Inf}]
                dict set sources $index [dict create sigma [expr {sqrt($kt4 / $resistance / (2 * $step))}] \
                    resistance $resistance]
            }
        }
    }
    check_sources $devices $sources
    return $sources
}

# Values printed in a log, or a failure that names the deck
proc noise::run {folder name lines names} {
    set deck [file join $folder $name.sp]
    set f [open $deck w]
    puts $f [join $lines \n]
    close $f
    return [spice::read_log [spice::run_deck $deck] $names]
}

# Nets of the testbench that the ports of the front end connect to
proc noise::bench_ports {ports} {
    variable here
    set f [open [file join $here frontend.inc]]
    set text [read $f]
    close $f
    if {![regexp -line -nocase {^XDUT\s+(.*)\s+frontend\s*$} $text -> nets]} {
        fail "frontend.inc has no XDUT line"
    }
    set nets [string tolower $nets]
    if {[llength $nets] != [llength $ports]} {
        fail "frontend.inc connects [llength $nets] nets to a front end of [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets { dict set map $port $net }
    return $map
}

# Devices, trim code and sized noise sources of a front end
#
# folder is the run folder, header the line that loads the models and the
# condition, netlist the file that holds the subcircuit frontend. Returns a
# dict of ports, devices (classified), code and sources.
proc noise::prepare {folder header netlist temp vdd} {
    variable here
    namespace upvar ::frontend constants frontend
    set inc [file join $here frontend.inc]

    # read the devices and take their roles from the schematic
    lassign [front_end $netlist] ports devices
    set counts [dict create pair 0 switch 0 dummy 0 resistor 0 capacitor 0]
    set pairs {}
    foreach device $devices {
        dict incr counts [dict get $device role]
        if {[dict get $device role] eq "pair"} { lappend pairs "[dict get $device name] ([llength [dict get $device fingers]] fingers)" }
    }
    puts "devices: [join [lmap role {pair switch dummy resistor capacitor} {string cat [dict get $counts $role] " " $role}] {, }]"
    puts "pair devices: [join [lsort $pairs] {, }]"

    # find the trim code and sample every net in reset and in the hold
    set bench [bench_ports $ports]
    set nets {}
    foreach device $devices {
        foreach net [dict get $device nodes] {
            if {$net ne "0" && $net ni $nets} { lappend nets $net }
        }
    }
    set control {}
    set names {trim_code}
    set index 0
    foreach net $nets {
        incr index
        set probe [expr {[dict exists $bench $net] ? [dict get $bench $net] : "xdut.$net"}]
        foreach state {reset hold} {
            lappend control "meas tran ${state}_$index find v($probe) at=\$&${state}_time" "echo \"${state}_$index = \$&${state}_$index\""
            lappend names ${state}_$index
        }
    }
    puts "trim search and net levels, clean netlist"
    set values [run $folder noise_trim [list "noise: trim code and net levels" $header \
        ".include $netlist" ".include $inc" ".include [file join $here trim_search.inc]" \
        ".csparam reset_time={period + tsample - 0.5u}" ".csparam hold_time={period + tphia + 10u}" \
        ".control" "tran 100n \$&stop_time 0 100n" {*}$control ".endc" ".end"] $names]
    set code [dict get $values trim_code]
    set states {}
    foreach state {reset hold} {
        set levels [dict create]
        set index 0
        foreach net $nets {
            incr index
            dict set levels $net [dict get $values ${state}_$index]
        }
        lappend states $levels
    }
    puts "trim_code = $code"

    # reset operating point with the tails released
    #
    # The pair drains are held at VDD and the first-stage gates at the
    # summing-node level of PHIA. At the first instant of PHIA the tails are
    # still at VDD and every pair is off, so a sizing there would drop the
    # amplifier's noise.
    set high ""
    set low ""
    set drains {}
    foreach device $devices {
        if {[dict get $device role] ni {pair switch}} { continue }
        set body [lindex [dict get $device nodes] 3]
        if {[dict get $device type] eq "p"} { set high $body } else { set low $body }
        if {[dict get $device role] eq "pair"} { lappend drains [lindex [dict get $device nodes] 0] }
    }
    set extra {}
    set index 0
    foreach device $devices {
        incr index
        if {[dict get $device role] ne "pair"} { continue }
        lassign [dict get $device nodes] drain gate
        lappend extra "Vhold$index $drain $high 0"
        if {$gate ni $drains} {
            lappend extra "Vgate$index $gate $low $frontend(sum_start)"
        }
    }
    set levels [dict create VDD $vdd VSS 0 INP $frontend(vcm) INN $frontend(vcm) PHIR 0 PHI1 0 PHI1E 0 \
        PHI2 $vdd PHIA $vdd CM0 [expr {$code & 1 ? $vdd : 0}] CM1 [expr {$code & 2 ? $vdd : 0}] CM2 [expr {$code & 4 ? $vdd : 0}]]
    set lines [list "noise: reset operating point with the tails released" $header \
        [write_cell frontend $ports $devices {} $extra]]
    set pins {}
    foreach port $ports {
        set key [string toupper $port]
        if {[dict exists $levels $key]} {
            lappend lines "Vport_$port port_$port 0 [dict get $levels $key]"
        }
        lappend pins port_$port
    }
    lappend lines "XDUT [join $pins] frontend" ".control" "set num_threads=1" "op"
    set names {}
    set index 0
    foreach net $nets {
        incr index
        set probe [expr {$net in $ports ? "port_$net" : "xdut.$net"}]
        lappend lines "echo \"pair_$index = \$&v($probe)\""
        lappend names pair_$index
    }
    lappend lines ".endc" ".end"
    puts "reset operating point"
    set values [run $folder noise_reset $lines $names]
    set pair_levels [dict create]
    set index 0
    foreach net $nets {
        incr index
        dict set pair_levels $net [dict get $values pair_$index]
    }

    # size the sources
    puts "sizing from .noise and .op of standalone copies"
    set sources [size $devices $header $pair_levels $states $vdd $temp $folder]
    set index 0
    foreach device $devices {
        incr index
        if {[dict get $device role] ne "pair"} { continue }
        set figures [dict get $sources $index]
        puts [format "  %s: I_D %.4g A, S %.4g A2/Hz, 1/f corner %.4g Hz, fit at 100 kHz %+.1f %%" \
            [dict get $device name] [dict get $figures current] [dict get $figures density] \
            [dict get $figures corner] [expr {100 * [dict get $figures fit]}]]
    }
    return [dict create ports $ports devices $devices code $code sources $sources]
}

# Sources of some devices only, by name, with or without their 1/f parts
proc noise::select {setup names {flicker 1}} {
    set kept [dict create]
    set index 0
    foreach device [dict get $setup devices] {
        incr index
        if {[dict get $device name] ni $names || ![dict exists $setup sources $index]} { continue }
        set figures [dict get $setup sources $index]
        if {!$flicker && [dict exists $figures flicker]} {
            dict set figures flicker 0
        }
        dict set kept $index $figures
    }
    if {[dict size $kept] != [llength $names]} {
        fail "of the devices [join $names {, }] only [dict size $kept] have noise sources"
    }
    return [dict replace $setup sources $kept]
}

# Held differential outputs of a run of conversions with the noise sources of a setup
#
# Each conversion is read a fixed time after PHIA, where the closedloop
# bench shows the differential output already frozen, so the period is cut
# to match (see frontend::noise_record).
proc noise::conversions {folder header setup {count ""}} {
    variable here
    variable step
    set record $::frontend::noise_record
    if {$count eq ""} { set count [dict get $record conversions] }
    set period [dict get $record period]
    set phia [dict get $record phia]
    set read [dict get $record read]
    set noisy [file join $folder noise_frontend.spice]
    set f [open $noisy w]
    puts $f "* front end with noise sources"
    puts -nonewline $f [write_cell frontend [dict get $setup ports] [dict get $setup devices] [dict get $setup sources]]
    close $f
    set lines [list "noise: held output of the front end with device noise" $header ".include $noisy" \
        ".include [file join $here frontend.inc]" \
        ".param period=$period tsample=[dict get $record sample] tphia=$phia tend=[expr {$phia + $read + 0.2e-6}] code=[dict get $setup code]" \
        ".control" "set num_threads=1" "save v(outp) v(outn)" \
        "tran $step [expr {$count * $period}] 0 $step"]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set at [expr {$k * $period + $phia + $read}]
        lappend lines "meas tran p$k find v(outp) at=$at" "meas tran n$k find v(outn) at=$at" \
            "let v$k = p$k - n$k" "echo \"vout_$k = \$&v$k\""
        lappend names vout_$k
    }
    lappend lines ".endc" ".end"
    puts "transient of $count conversions, step [expr {$step * 1e9}] ns"
    set values [run $folder noise_transient $lines $names]
    return [lmap name $names {dict get $values $name}]
}

# Input-referred rms in mV of held outputs, less their mean, and their mean in mV at the output
proc noise::input_rms {outputs} {
    namespace upvar ::frontend constants frontend
    set count [llength $outputs]
    if {$count < 2} {
        fail "an rms needs two or more conversions, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$outputs] / double($count)}]
    set sum 0.0
    foreach value $outputs { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set rms [expr {sqrt($sum / ($count - 1))}]
    set gain [expr {double($frontend(cin_units)) / $frontend(cf_units)}]
    return [list [expr {$rms / $gain * 1e3}] [expr {$mean * 1e3}] [expr {$rms * 1e3}]]
}

proc noise::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; run the bench under signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header ".include $::env(SIGNOFF_HEADER)"
    set setup [prepare $folder $header $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)]
    puts "note: each conversion is read [expr {[dict get $::frontend::noise_record read] * 1e6}] us after PHIA, where the closedloop bench shows the differential output already frozen"
    set outputs [conversions $folder $header $setup]
    lassign [input_rms $outputs] noise mean rms
    puts [format "conversions = %d" [llength $outputs]]
    puts [format "mean_mv = %.6g" $mean]
    puts [format "output_rms_mv = %.6g" $rms]
    puts [format "noise_mv = %.6g" $noise]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise::main} message]} {
        puts stderr $message
        exit 1
    }
}
