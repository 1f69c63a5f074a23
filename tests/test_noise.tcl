# Noise bench: its sources against known answers, and the netlists it must refuse

source [file join $root benches noise.tcl]

namespace eval noisetest {
    variable temp 27
    variable vdd 3.3
    variable boltzmann 1.380649e-23
    variable header "[spice::models tt nom nom]\n.temp 27\n.option seed=1"
    variable folder [testlib::tempdir noise]
}

# Devices of a case cell, classified, with the named transistors made pair devices
#
# A lone transistor whose gate is a port reaches nothing but that gate, so
# connectivity makes it a switch; the source cases name their pair device.
proc noisetest::devices {cell {pairs {}}} {
    set cells [noise::read_cells [file join $::root tests cases $cell.spice]]
    set ports [lindex [dict get $cells $cell] 0]
    set devices [noise::classify [noise::flatten $cells $cell] $ports]
    return [list $ports [lmap device $devices {
        expr {[dict get $device name] in $pairs ? [dict set device role pair] : $device}
    }]]
}

# Levels of the nets of a case cell at the operating point of its testbench
proc noisetest::levels {cell ports devices bench} {
    variable header
    variable folder
    set nets {}
    foreach device $devices {
        foreach net [dict get $device nodes] {
            if {$net ne "0" && $net ni $nets} { lappend nets $net }
        }
    }
    set lines [list "$cell: operating point" $header [noise::write_cell $cell $ports $devices {}] {*}$bench \
        "X1 [join $ports] $cell" ".control" "set num_threads=1" "op"]
    set names {}
    set index 0
    foreach net $nets {
        incr index
        set probe [expr {$net in $ports ? $net : "x1.$net"}]
        lappend lines "echo \"level_$index = \$&v($probe)\""
        lappend names level_$index
    }
    lappend lines ".endc" ".end"
    set values [noise::run $folder ${cell}_op $lines $names]
    set levels [dict create]
    set index 0
    foreach net $nets {
        incr index
        dict set levels $net [dict get $values level_$index]
    }
    return $levels
}

# Samples of one node on a uniform grid from a transient of a noisy case cell
proc noisetest::samples {cell ports devices sources bench node grid stop} {
    variable header
    variable folder
    set data [file join $folder $cell.data]
    file delete $data
    set step $noise::step
    set lines [list "$cell: transient with noise" $header [noise::write_cell $cell $ports $devices $sources] {*}$bench \
        "X1 [join $ports] $cell" ".control" "set num_threads=1" "save v($node)" \
        "tran $grid $stop 0 $step" "linearize v($node)" "wrdata $data v($node)" "echo \"done = 1\"" ".endc" ".end"]
    noise::run $folder ${cell}_tran $lines {done}
    set f [open $data]
    set values {}
    foreach line [split [read $f] \n] {
        if {[llength $line] == 2} { lappend values [lindex $line 1] }
    }
    close $f
    if {[llength $values] < 100} {
        error "the transient of $cell wrote [llength $values] samples"
    }
    return $values
}

# Standard deviation of a list of numbers
proc noisetest::deviation {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Names of a front end's devices by role, printed
proc noisetest::roles {netlist} {
    lassign [noise::front_end $netlist] ports devices
    set roles [dict create pair {} switch {} dummy {} resistor {} capacitor {}]
    set fingers 0
    foreach device $devices {
        dict lappend roles [dict get $device role] [dict get $device name]
        if {[dict get $device role] eq "pair"} { incr fingers [llength [dict get $device fingers]] }
    }
    puts "  pair devices: [dict get $roles pair] ($fingers fingers)"
    puts "  [join [lmap role {switch dummy resistor capacitor} {string cat [llength [dict get $roles $role]] " " $role}] {, }]"
    return $roles
}

test "noise: the front end's pair devices and switches, by connectivity" {
    set cells [noise::read_cells build/netlist/frontend.spice]
    set devices [noise::classify [noise::flatten $cells frontend] [lindex [dict get $cells frontend] 0]]
    set roles [dict create]
    foreach device $devices { dict lappend roles [dict get $device role] [dict get $device name] }
    puts "  pair devices: [dict get $roles pair]"
    puts "  [llength [dict get $roles switch]] switches, [llength [dict get $roles resistor]] resistors, [llength [dict get $roles capacitor]] capacitors"
    expect {[lsort [dict get $roles pair]] eq [lsort {XAMP.XM1 XAMP.XM2 XAMP.XM3 XAMP.XM4}]} "pair devices [dict get $roles pair]"
    expect {"XAMP.XMS0" in [dict get $roles switch] && "XDA.XMN2" in [dict get $roles switch]}
    expect {[llength [dict get $roles resistor]] == 7}
}

test "noise: the schematic front end keeps its own roles" {
    set roles [noisetest::roles build/netlist/frontend.spice]
    expect {[lsort [dict get $roles pair]] eq {XAMP.XM1 XAMP.XM2 XAMP.XM3 XAMP.XM4}} "pair devices [dict get $roles pair]"
    expect {[llength [dict get $roles switch]] == 39 && [llength [dict get $roles dummy]] == 0}
}

test "noise: the front end with csamp extracted has the four pair devices M1 to M4" {
    set roles [noisetest::roles [file join $::root tests cases noise_mixed.spice]]
    expect {[lsort [dict get $roles pair]] eq {XAMP.XM1 XAMP.XM2 XAMP.XM3 XAMP.XM4}} "pair devices [dict get $roles pair]"
    expect {[llength [dict get $roles dummy]] > 0} "no shorted dummy was found"
    expect {"XAMP.XMS0" in [dict get $roles switch] && "XAMP.XM11" in [dict get $roles switch]}
}

test "noise: the extracted front end has the four pair devices M1 to M4" {
    set extracted build/extracted/frontend.spice
    if {![file exists $extracted] || [file mtime $extracted] < [file mtime build/gds/frontend.gds]} {
        puts "  extracting the front end"
        if {[catch {exec signoff extract signoff/frontend.toml frontend 2>@1} output]} {
            error "signoff extract failed: $output"
        }
    }
    set roles [noisetest::roles $extracted]
    expect {[lsort [dict get $roles pair]] eq {XAMP.XM1 XAMP.XM2 XAMP.XM3 XAMP.XM4}} "pair devices [dict get $roles pair]"
    expect {[llength [dict get $roles switch]] == 39} "[llength [dict get $roles switch]] switches"
}

test "noise: wiring capacitance on a gate net keeps a switch, and a shorted dummy gets no source" {
    lassign [noisetest::devices noise_roles] ports devices
    set roles [lmap device $devices {list [dict get $device name] [dict get $device role]}]
    puts "  roles: $roles"
    expect {$roles eq {{XM1 pair} {XM2 switch} {XM3 dummy} {Cw1 capacitor} {Cw2 capacitor} {RL resistor}}}
    noise::check_sources $devices [dict create 1 {sigma 1e-9 flicker 0 current 1e-6} 2 {sigma 1e-9} 6 {sigma 1e-9}]
    set cell [noise::write_cell noise_roles $ports $devices {}]
    expect {[regexp -line {^Xn3 s s s vss } $cell] && ![string match *Vsense3* $cell]} "the dummy was written as:\n$cell"
}

test "noise: parallel fingers are one device, and a flipped finger keeps its drain" {
    set devices [noise::merge [list \
        [noise::device XA M {d g s b} sky130_fd_pr__nfet_g5v0d10v5 {w=0.8 l=20}] \
        [noise::device XB M {s g d b} sky130_fd_pr__nfet_g5v0d10v5 {w=0.8 l=20}] \
        [noise::device XC M {d g s b} sky130_fd_pr__nfet_g5v0d10v5 {w=0.8 l=1}]]]
    expect {[llength $devices] == 2} "[llength $devices] devices"
    set device [lindex $devices 0]
    expect {[noise::width $device] == 1.6}
    set lines [split [noise::device_line $device 1 noise_d1] \n]
    puts "  [join $lines {; }]"
    expect {[lindex $lines 0 1] eq "noise_d1" && [lindex $lines 1 3] eq "noise_d1" && [lindex $lines 1 1] eq "s"}
}

test "noise: a netlist transistor that the schematic lacks fails" {
    set f [open [file join $::root tests cases noise_mixed.spice]]
    set text [read $f]
    close $f
    set path [file join $noisetest::folder noise_extra.spice]
    set f [open $path w]
    puts $f [regsub -line {^(\.ends csamp)$} $text "XEXTRA n1 INP n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n\\1"]
    close $f
    expect_error "noise: transistor XAMP.XEXTRA * has no counterpart in the schematic" {noise::front_end $path}
}

test "noise: a pair device of another width than the schematic's fails" {
    set f [open [file join $::root tests cases noise_mixed.spice]]
    set text [read $f]
    close $f
    set path [file join $noisetest::folder noise_narrow.spice]
    set f [open $path w]
    puts $f [regsub -line {^X13 OUTN y t2 VSS (.*) w=2 l=1$} $text {X13 OUTN y t2 VSS \1 w=1 l=1}]
    close $f
    expect_error "noise: transistor XAMP.X* has W 7.0 against 8.0 of XAMP.XM4 in the schematic" {noise::front_end $path}
}

test "noise: a schematic without the front end fails" {
    expect_error "noise: the schematic * holds no subcircuit frontend" \
        {noise::front_end [file join $::root tests cases noise_mixed.spice] [file join $::root tests cases noise_pair.spice]}
}

test "noise: a resistor across a capacitor against kT/C" {
    variable noisetest::temp
    lassign [noisetest::devices noise_rc] ports devices
    set bench {"Vss vss 0 0"}
    set levels [noisetest::levels noise_rc $ports $devices $bench]
    set sources [noise::size $devices $noisetest::header {} [list $levels] $noisetest::vdd $noisetest::temp $noisetest::folder]
    set resistance [dict get $sources 1 resistance]
    set values [noisetest::samples noise_rc $ports $devices $sources $bench a 20n 1m]
    set measured [noisetest::deviation [lrange $values 500 end]]
    set hand [expr {sqrt($noisetest::boltzmann * ($noisetest::temp + 273.15) / 1e-12)}]
    puts [format "  R %.1f kOhm; transient %.2f uV, hand sqrt(kT/C) %.2f uV" [expr {$resistance / 1e3}] [expr {$measured * 1e6}] [expr {$hand * 1e6}]]
    expect {abs($measured / $hand - 1) <= 0.1} "ratio [expr {$measured / $hand}]"
}

test "noise: a biased transistor with a capacitive load against integrated .noise" {
    lassign [noisetest::devices noise_pair XM1] ports devices
    set bench {"Vdd vdd 0 3.3" "Vss vss 0 0" "Vg g 0 1.37"}
    set levels [noisetest::levels noise_pair $ports $devices $bench]
    set sources [noise::size $devices $noisetest::header $levels [list $levels] $noisetest::vdd $noisetest::temp $noisetest::folder]
    set values [noisetest::samples noise_pair $ports $devices $sources $bench d 20n 1m]
    set measured [noisetest::deviation [lrange $values 500 end]]

    # output noise of the same circuit from .noise over the transient's band
    set lines [list "noise_pair: .noise" $noisetest::header [noise::write_cell noise_pair $ports $devices {}] \
        {*}[lreplace $bench end end "Vg g 0 1.37 AC 1"] \
        "X1 [join $ports] noise_pair" ".control" "set num_threads=1" "noise v(d) Vg dec 20 1k 1g" \
        "echo \"total = \$&onoise_total\"" ".endc" ".end"]
    set hand [dict get [noise::run $noisetest::folder noise_pair_ac $lines {total}] total]
    set figures [dict get $sources 1]
    puts [format "  I_D %.3g A, S %.3g A2/Hz, 1/f corner %.0f Hz, drain at %.3f V" [dict get $figures current] \
        [dict get $figures density] [dict get $figures corner] [dict get $levels d]]
    puts [format "  transient %.2f uV, integrated .noise from 1 kHz %.2f uV" [expr {$measured * 1e6}] [expr {$hand * 1e6}]]
    expect {abs($measured / $hand - 1) <= 0.1} "ratio [expr {$measured / $hand}]"
}

test "noise: a single integrating stage against (4.26)" {
    lassign [noisetest::devices noise_integrator XM1] ports devices
    set levels [noisetest::levels noise_integrator $ports $devices {"Vd d 0 2" "Vss vss 0 0" "Vg g 0 1.37"}]
    set sources [noise::size $devices $noisetest::header $levels [list $levels] $noisetest::vdd $noisetest::temp $noisetest::folder]

    # (4.26) holds thermal noise alone, so the flicker term is left out here
    dict set sources 1 flicker 0
    set current [dict get $sources 1 current]
    set density [dict get $sources 1 density]
    set bench [list "Ibias 0 d $current" "Vss vss 0 0" "Vg g 0 1.37"]
    set window 0.5e-6
    set values [noisetest::samples noise_integrator $ports $devices $sources $bench d $window 1m]
    set steps {}
    foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
        lappend steps [expr {$after - $before}]
    }
    set measured [expr {[noisetest::deviation [lrange $steps 10 end]] ** 2}]

    # E[v^2] = 2kT gamma g_m t / C^2, with the one-sided density S = 4kT gamma g_m
    set hand [expr {$density * $window / (2 * 1e-12 ** 2)}]
    puts [format "  I_D %.3g A, S %.3g A2/Hz, t %.1f us, C 1 pF" $current $density [expr {$window * 1e6}]]
    puts [format "  transient variance %.4g V2 (%.1f uV rms), hand (4.26) %.4g V2 (%.1f uV rms)" \
        $measured [expr {sqrt($measured) * 1e6}] $hand [expr {sqrt($hand) * 1e6}]]
    expect {abs($measured / $hand - 1) <= 0.1} "ratio [expr {$measured / $hand}]"
}

test "noise: a transistor of an unknown model fails" {
    expect_error "*XM1 has model nokit_nfet, which the noise bench does not know*" {noisetest::devices noise_unknown}
}

test "noise: an element of an unknown kind fails" {
    expect_error "*D1 is an element that the noise bench does not know*" {noisetest::devices noise_diode}
}

test "noise: a pair source of zero amplitude fails" {
    lassign [noisetest::devices noise_pair XM1] ports devices
    set sources [dict create 1 {sigma 0 flicker 0 current 1e-6} 3 {sigma 1e-9}]
    expect_error "noise: pair XM1 has a noise source of amplitude '0'" {noise::check_sources $devices $sources}
}

test "noise: a device without a source fails" {
    lassign [noisetest::devices noise_pair XM1] ports devices
    set sources [dict create 1 {sigma 1e-9 flicker 0 current 1e-6}]
    expect_error "noise: resistor RL has no noise source" {noise::check_sources $devices $sources}
}

test "noise: a missing netlist fails" {
    expect_error "noise: no netlist at *" {noise::read_cells [file join $::root tests cases noise_absent.spice]}
}

test "noise: a garbled netlist fails" {
    expect_error "noise: unclosed expression*" {noise::read_cells [file join $::root tests cases noise_garbled.spice]}
}

test "noise: the bench outside signoff fails" {
    set code [catch {exec env -u SIGNOFF_DIR tclsh [file join $::root benches noise.tcl] 2>@1} output]
    expect {$code != 0 && [string match "*SIGNOFF_DIR is not set*" $output]} "exit $code: $output"
}
