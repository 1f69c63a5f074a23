# Offset bench: its figure, the lone-pair hand check and the front end's sigma

source [file join $root benches readout.tcl]
source [file join $root analysis netlist.tcl]
source [file join $root primitives sizes.tcl]
source [file join $root analysis extracted.tcl]

# Points of the offset bench: the output at 0 V and at +-50 mV
proc offset_points {zero plus minus} {
    return [list [list 0 $zero] [list 0.05 $plus] [list -0.05 $minus]]
}

test "offset: the output at 0 V referred to the input by a hand gain" {
    # gain -2 between +-50 mV, so 4 mV at the output is -2 mV at the input
    lassign [readout::offset_mv [offset_points 0.004 -0.1 0.1]] offset gain
    expect {abs($gain + 2) < 1e-12 && abs($offset + 2) < 1e-9} "offset $offset mV, gain $gain"
}
test "offset: a sample just past the 12 mV bound reads past it, in both signs" {
    lassign [readout::offset_mv [offset_points -0.02402 -0.1 0.1]] offset
    expect {$offset > 12 && $offset < 12.02} "offset $offset mV"
    lassign [readout::offset_mv [offset_points 0.02402 -0.1 0.1]] offset
    expect {$offset < -12 && $offset > -12.02} "offset $offset mV"
}
test "offset: an unequal gain on the two sides is the gain between them" {
    # outputs -0.09 and +0.11 give a gain of -2 and an output offset at 0 V of its own
    lassign [readout::offset_mv [offset_points 0.01 -0.09 0.11]] offset gain
    expect {abs($gain + 2) < 1e-12 && abs($offset + 5) < 1e-9} "offset $offset mV, gain $gain"
}
test "offset: a missing point fails" {
    expect_error "readout: no point at -0.05 V input" {readout::offset_mv {{0 0.001} {0.05 -0.1}}}
}
test "offset: a gain near zero fails" {
    expect_error "*too small to refer an offset*" {readout::offset_mv [offset_points 0.001 0.001 0.001]}
}
test "offset: a garbled log fails" {
    expect_error "*vout_1 = 'inf'*not a number*" {readout::figures offset "vin_0 = 0\nvout_0 = 0.001\nvin_1 = 0.05\nvout_1 = inf\nvin_2 = -0.05\nvout_2 = 0.1"}
}

# Kit's threshold mismatch coefficient of one nfet_g5v0d10v5, in V um
proc vth_coefficient {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5\s*=\s*([0-9.eE+-]+)} $text -> value]} {
        error "no sw_mm_vth0 of nfet_g5v0d10v5 in $path"
    }
    return $value
}

# Sigma of a figure from the summary line of a signoff sim run
proc sim_sigma {output bench figure} {
    if {![regexp -line "^$bench .*mismatch: .*\\m$figure=\[^ ,\]+\\(sigma (\[0-9.eE+-\]+)\\)" $output -> sigma]} {
        error "signoff sim printed no sigma of $figure:\n$output"
    }
    return $sigma
}

set pair [dict get $lemur::cells ccpair_large]
set pair_area [expr {[dict get $pair w] * [dict get $pair l] * [dict get $pair fingers]}]
set pair_hand [expr {sqrt(2) * [vth_coefficient] * 1e3 / sqrt($pair_area)}]
set pair_sigma ""
test "offset: the lone pair's threshold spread against the kit's coefficient" {
    puts "  signoff sim of the extracted ccpair_large, 200 samples"
    set code [catch {exec signoff sim signoff/primitives.toml pairvth --samples 200 2>@1} output]
    expect {$code == 0} "signoff sim failed: $output"
    set pair_sigma [sim_sigma $output pairvth dvth_mv]
    puts [format "  threshold difference sigma: simulated %.3f mV, kit's coefficient over sqrt(W*L) %.3f mV (W*L %.0f um2)" \
        $pair_sigma $pair_hand $pair_area]
    expect {$pair_sigma > 0 && abs($pair_sigma / $pair_hand - 1) <= 0.2} "ratio [expr {$pair_sigma / $pair_hand}]"
}

test "offset: the front end's sigma beside the hand budget at tt, 27 C" {
    # the pair's spread reaches the input scaled by C_tot/C_in, where C_tot
    # holds C_in, C_f, C_M and the gate of M1
    namespace upvar ::frontend constants frontend
    set unit [frontend::mim $frontend(unit_um) $frontend(unit_um)]
    set amplifier [netlist::sizes [netlist::read_netlist build/netlist/csamp.spice]]
    set cin [expr {$frontend(cin_units) * $unit}]
    lassign [dict get $amplifier pair] w l fingers
    set gate [expr {$w * $l * $fingers * $frontend(oxide)}]
    set ctot [expr {$cin + $frontend(cf_units) * $unit + [frontend::mim {*}[dict get $amplifier cm]] + $gate}]
    set budget [expr {$pair_hand * $ctot / $cin}]
    puts "  signoff sim of the offset bench on the schematic, 40 samples at tt, 27 C"
    set code [catch {exec signoff sim signoff/frontend.toml offset --schematic --samples 40 --corner tt --at temp=27 2>@1} output]
    expect {$code == 0} "signoff sim failed: $output"
    set sigma [sim_sigma $output offset offset_mv]
    puts [format "  input-referred offset sigma: front end %.3f mV, hand budget %.3f mV (pair %.3f mV times C_tot/C_in %.3f)" \
        $sigma $budget $pair_hand [expr {$ctot / $cin}]]
    expect {abs($sigma / $budget - 1) <= 0.3} "ratio [expr {$sigma / $budget}]"
}
test "offset: a sim summary without the figure fails" {
    expect_error "*printed no sigma of offset_mv*" {sim_sigma "offset tt mismatch: gain_ratio=0.99(sigma 0.1)" offset offset_mv}
}

# Offset of one sample in a signoff values.csv, by its condition and sample number
proc csv_sample {path where} {
    if {![file readable $path]} {
        error "no values.csv at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    foreach line $lines {
        if {[regexp {^offset_peak,"?([^",]+)"?,([^,]+),mV,} $line -> place value] && $place eq $where} {
            if {![string is double -strict $value]} {
                error "$path gives '$value' for $where"
            }
            return $value
        }
    }
    error "$path has no offset_peak of $where"
}

test "offset: one mismatch sample through the own runner gives signoff's figure" {
    # sample 1 at tt, 125 C, where the kit's compatibility mode moves the draw
    puts "  signoff sim of the offset bench on the schematic, samples 1 and 2 at tt, 125 C"
    set code [catch {exec signoff sim signoff/frontend.toml offset --schematic --samples 2 --corner tt --at temp=125 2>@1} output]
    expect {$code == 0} "signoff sim failed: $output"
    set signed [csv_sample build/signoff/frontend.sim.offset/spec/values.csv "tt temp=125.0 sample 1"]

    set dir [testlib::tempdir offset_seed]
    set deck [file join $dir offset_seed1.sp]
    set f [open $deck w]
    puts -nonewline $f [spice::bench_deck benches/offset.sp build/netlist/frontend.spice {tt 125 nom nom} {} 1]
    close $f
    set f [open [spice::run_deck $deck]]
    set own [dict get [readout::figures offset [read $f]] offset_mv]
    close $f
    file delete -force $dir
    puts [format "  seed 1: signoff %.6f mV, own runner %.6f mV" $signed $own]
    expect {abs($own - $signed) <= 0.001} "differ by [expr {$own - $signed}] mV"
}
test "offset: a values.csv without the sample or with a garbled figure fails" {
    set dir [testlib::tempdir offset_csv]
    set path [file join $dir values.csv]
    set f [open $path w]
    puts $f "row,where,value,unit,netlist\noffset_peak,tt temp=125.0 sample 1,abc,mV,schematic"
    close $f
    expect_error "*gives 'abc' for tt temp=125.0 sample 1" {csv_sample $path "tt temp=125.0 sample 1"}
    expect_error "*has no offset_peak of tt temp=125.0 sample 2" {csv_sample $path "tt temp=125.0 sample 2"}
    file delete -force $dir
    expect_error "no values.csv at *" {csv_sample $path "tt temp=125.0 sample 1"}
}

# Offset deck that searches its own code instead of reading the table
#
# The includes are given whole paths, because the deck is written outside
# benches/.
proc searched_deck {path {source benches/offset.sp}} {
    set f [open $source]
    set lines [split [read $f] \n]
    close $f
    set folder [file dirname [file normalize $source]]
    set found 0
    set out {}
    foreach line $lines {
        if {[regexp {^\.include\s+trim_codes\.inc\s*$} $line]} {
            set line ".include [file join $folder trim_search.inc]"
            incr found
        } elseif {[regexp {^\.include\s+(\S+)\s*$} $line -> name]} {
            set line ".include [file join $folder $name]"
        }
        lappend out $line
    }
    if {$found != 1} {
        error "$source includes trim_codes.inc $found times, not once"
    }
    set f [open $path w]
    puts $f [join $out \n]
    close $f
    return $path
}

# Offset and trim code of one offset log
proc offset_log {log} {
    set f [open $log]
    set text [read $f]
    close $f
    set code [dict get [spice::parse_log $text trim_code $log] trim_code]
    return [list [dict get [readout::figures offset $text] offset_mv] $code]
}

# Decks on the extracted front end at tt, 27 C: five seeds at the table's
# code and at their own searched code, and one without mismatch
set offset_dir [testlib::tempdir offset_extracted]
set offset_ran 0
set typical {tt 27 nom nom}
test "offset: the extracted front end's decks run at tt, 27 C" {
    puts "  signoff extract of the front end"
    if {[catch {exec signoff extract signoff/frontend.toml frontend 2>@1} output]} {
        error "signoff extract failed: $output"
    }
    set netlist build/extracted/frontend.spice
    set searched [searched_deck [file join $offset_dir offset_searched.sp]]
    set decks {}
    for {set seed 1} {$seed <= 5} {incr seed} {
        foreach {kind deck} [list table benches/offset.sp search $searched] {
            set path [file join $offset_dir ${kind}_$seed.sp]
            set f [open $path w]
            puts -nonewline $f [spice::bench_deck $deck $netlist $typical {} $seed]
            close $f
            lappend decks $path
        }
    }
    set path [file join $offset_dir nominal.sp]
    set f [open $path w]
    puts -nonewline $f [spice::bench_deck benches/offset.sp $netlist $typical]
    close $f
    lappend decks $path
    puts "  ngspice on [llength $decks] offset decks"
    spice::run_decks $decks
    set offset_ran 1
}

test "offset: the table's code and each sample's own search agree within 0.2 mV at tt, 27 C" {
    expect {$offset_ran} "the offset decks did not run"
    set worst 0.0
    for {set seed 1} {$seed <= 5} {incr seed} {
        lassign [offset_log [file join $offset_dir table_$seed.log]] table table_code
        lassign [offset_log [file join $offset_dir search_$seed.log]] search search_code
        set difference [expr {$table - $search}]
        set worst [expr {max($worst, abs($difference))}]
        puts [format "  seed %d: table code %d %+.3f mV, searched code %d %+.3f mV, difference %+.4f mV" \
            $seed $table_code $table $search_code $search $difference]
    }
    expect {$worst <= 0.2} "the largest difference is $worst mV"
}

test "offset: the extracted front end without mismatch beside its SUMP-SUMN difference" {
    expect {$offset_ran} "the offset decks did not run"
    lassign [offset_log [file join $offset_dir nominal.log]] offset code
    set difference [dict get [extracted::frontend_table build/extracted/frontend.spice] difference]
    set budget $extracted::frontend_limit
    puts [format "  offset without mismatch %+.3f mV at code %d, SUMP - SUMN %+.2f fF (%+.3f mV at 0.5 mV per fF)" \
        $offset $code [expr {$difference * 1e15}] [expr {$difference * 1e15 * 0.5}]]

    # the summing nodes may differ by the layout budget, worth 0.5 mV per fF
    expect {abs($offset) <= 0.5 * $budget * 1e15} "offset $offset mV, past [expr {0.5 * $budget * 1e15}] mV"
}

test "offset: a searched deck needs exactly one table include" {
    set dir [testlib::tempdir offset_include]
    set f [open benches/offset.sp]
    set text [read $f]
    close $f
    foreach {name body} [list none [string map {trim_codes.inc frontend.inc} $text] twice "$text\n.include trim_codes.inc"] {
        set source [file join $dir $name.sp]
        set f [open $source w]
        puts $f $body
        close $f
        expect_error "*includes trim_codes.inc * times, not once" {searched_deck [file join $dir out.sp] $source}
    }
    file delete -force $dir
}
test "offset: a log without the trim code fails" {
    set dir [testlib::tempdir offset_code]
    set log [file join $dir run.log]
    set f [open $log w]
    puts $f "vin_0 = 0\nvout_0 = 0.001\nvin_1 = 0.05\nvout_1 = -0.1\nvin_2 = -0.05\nvout_2 = 0.1"
    close $f
    expect_error "*has no value for trim_code" {offset_log $log}
    file delete -force $dir
}
file delete -force $offset_dir
