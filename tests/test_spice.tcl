# ngspice runner, model include and log reader of the analysis

source [file join $root analysis spice.tcl]

# Write a file in a fresh folder and return its path
proc spice_case {tag name text} {
    set path [file join [testlib::tempdir $tag] $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test "spice: a log without a value fails" {
    expect_error "spice: *stage_missing.txt has no value for gm3" {spice::read_log tests/cases/stage_missing.txt {gm1 gm3}}
}
test "spice: a nan value fails" {
    expect_error "spice: *gives gm1 = 'nan', not a number" {spice::read_log tests/cases/stage_garbled.txt {gm1}}
}
test "spice: an inf value and a word fail" {
    expect_error "spice: the text gives gm1 = 'inf', not a number" {spice::parse_log "gm1 = inf" {gm1} "the text"}
    expect_error "spice: the text gives gm1 = '-Inf', not a number" {spice::parse_log "gm1 = -Inf" {gm1} "the text"}
    expect_error "spice: the text gives gm1 = '3.6E-06x', not a number" {spice::parse_log "gm1 = 3.6E-06x" {gm1} "the text"}
}
test "spice: a missing log fails" {
    expect_error "spice: no ngspice output at tests/cases/nokit.log" {spice::read_log tests/cases/nokit.log {gm1}}
}
test "spice: the reader takes the bench's and ngspice's forms, the last line of a name winning" {
    set text "Circuit: a\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n  current_a=3e-6\nvout                =  -1.090239e-12\nvout = -1.09024E-12\n"
    set values [spice::parse_log $text {current_a vout} "the text"]
    expect {[dict get $values current_a] == 3e-6} "current_a is [dict get $values current_a]"
    expect {[dict get $values vout] eq "-1.09024E-12"} "vout is [dict get $values vout]"
    expect {![dict exists $values TEMP]} "a line of several words was read"
}
test "spice: the continuous models at a condition, passive corners swapped in" {
    set cards [spice::models ss high low]
    foreach file {parameters_fet_ss parameters_res_high parameters_cap_low models_fet models_resistors models_capacitors} {
        expect {[regexp "\\.include \[^\n\]*continuous/$file\\.spice" $cards]} "no $file in the cards"
    }
    expect {![string match "*.lib*" $cards]} "the cards load a library section"
    foreach line [split $cards \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} {
            expect {[file readable $path]} "no model file $path"
        }
    }
}
test "spice: one deck runs and its log is read" {
    set deck [spice_case run good.sp "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end\n"]
    set values [spice::read_log [spice::run_deck $deck] {vb}]
    file delete -force [file dirname $deck]
    expect {abs([dict get $values vb] - 1.0) < 1e-9} "vb is [dict get $values vb]"
}
test "spice: a run reads the kit's start-up file and selects its compatibility mode" {
    set deck [spice_case compat mode.sp "* divider\nV1 a 0 2\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"]
    set f [open [spice::run_deck $deck]]
    set text [read $f]
    close $f
    set init [file join [file dirname $deck] .spiceinit]
    expect {[file readable $init]} "no .spiceinit beside $deck"
    file delete -force [file dirname $deck]
    expect {[string match "*Compatibility modes selected: hs a*" $text]} "the log has no compatibility line:\n$text"
}
test "spice: decks run together each select the compatibility mode" {
    set dir [testlib::tempdir compatdecks]
    set decks {}
    foreach name {a b} {
        set f [open [file join $dir $name.sp] w]
        puts $f "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end"
        close $f
        lappend decks [file join $dir $name.sp]
    }
    spice::run_decks $decks
    set found 0
    foreach deck $decks {
        set f [open [file rootname $deck].log]
        incr found [string match "*Compatibility modes selected: hs a*" [read $f]]
        close $f
    }
    file delete -force $dir
    expect {$found == 2} "$found of 2 logs show the compatibility mode"
}
test "spice: a missing kit start-up file fails and names it" {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [testlib::tempdir nokit]
    set deck [spice_case nostart mode.sp "* divider\nV1 a 0 2\nR1 a 0 1k\n.end\n"]
    set code [catch {spice::run_deck $deck} message]
    file delete -force $::env(PDK_ROOT) [file dirname $deck]
    set ::env(PDK_ROOT) $saved
    expect {$code == 1} "no error"
    expect {[string match "spice: no kit start-up file at *nokit/sky130A/libs.tech/ngspice/spinit*" $message]} "got: $message"
}
test "spice: a bench deck with a seed switches the kit's mismatch on" {
    set deck [spice_case seeded bench.sp "* bench\nR1 a 0 1k\n"]
    set seeded [spice::bench_deck $deck /nonexistent/cell.spice {tt 27 nom nom} {} 7]
    set plain [spice::bench_deck $deck /nonexistent/cell.spice {tt 27 nom nom}]
    expect {[string match "*.param MC_MM_SWITCH=1*.option seed=7*" $seeded]} "seeded deck:\n$seeded"
    expect {[string match "*.param MC_MM_SWITCH=0*" $plain] && ![string match "*MC_MM_SWITCH=1*" $plain]} "plain deck:\n$plain"
    expect_error "spice: a mismatch seed is a whole number of 1 or more, not '0'" {spice::bench_deck $deck x {tt 27 nom nom} {} 0}
    expect_error "spice: a mismatch seed is a whole number of 1 or more, not 'one'" {spice::bench_deck $deck x {tt 27 nom nom} {} one}
    file delete -force [file dirname $deck]
}
test "spice: a failing deck names itself and ngspice's message" {
    set deck [spice_case run bad.sp "* bad\nR1 a 0 1k\nXBAD a 0 nosuchmodel\n.control\nset num_threads=1\nop\n.endc\n.end\n"]
    set code [catch {spice::run_deck $deck} message]
    file delete -force [file dirname $deck]
    expect {$code == 1} "no error"
    expect {[string match "spice: ngspice failed on $deck: *unknown subckt*" $message]} "got: $message"
}
test "spice: a deck that stops on a fatal error names that error first" {
    set deck [spice_case run shorted.sp "* shorted source\nR1 a 0 1k\nV1 a a 0\n.control\nset num_threads=1\nop\necho \"level = \$&v(a)\"\n.endc\n.end\n"]
    set code [catch {spice::read_log [spice::run_deck $deck] {level}} message]
    file delete -force [file dirname $deck]
    expect {$code == 1} "no error"
    expect {[string match "spice: ngspice failed on $deck: Fatal error: instance v1 is a shorted VSRC*" $message]} "got: $message"
}
test "spice: among decks run together the failing one is named" {
    set dir [testlib::tempdir runs]
    set decks {}
    foreach name {a b c d e} {
        set text [expr {$name eq "d" ? "* bad\n.include /nonexistent/models.spice\nR1 a 0 1k\n.end\n" \
            : "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"}]
        set f [open [file join $dir $name.sp] w]
        puts -nonewline $f $text
        close $f
        lappend decks [file join $dir $name.sp]
    }
    set code [catch {spice::run_decks $decks} message]
    set logs [llength [glob -nocomplain -directory $dir *.log]]
    file delete -force $dir
    expect {$code == 1} "no error"
    expect {[string match "spice: ngspice failed on */d.sp: *Could not find include file /nonexistent/models.spice*" $message]} "got: $message"
    expect {![string match "*more decks*" $message]} "more than one deck named: $message"
    expect {$logs == 5} "$logs logs written, expected 5"
}

test "spice: a post script's log comes from SIGNOFF_DIR, and a missing one fails" {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    expect_error "spice: give a log, or run under signoff*" {spice::post_log}
    set dir [testlib::tempdir postlog]
    set ::env(SIGNOFF_DIR) $dir
    expect_error "spice: no ngspice log at $dir/run.log" {spice::post_log}
    close [open [file join $dir run.log] w]
    expect {[spice::post_log] eq [file join $dir run.log]}
    expect {[spice::post_log tests/cases/stage_missing.txt] eq "tests/cases/stage_missing.txt"}
    if {$saved eq ""} { unset ::env(SIGNOFF_DIR) } else { set ::env(SIGNOFF_DIR) $saved }
    file delete -force $dir
}
test "spice: the timing post script fails on a garbled read-out time" {
    set dir [testlib::tempdir timingpost]
    set f [open [file join $dir run.log] w]
    puts $f "read_time_s = soon"
    close $f
    close [open [file join $dir timing_waveforms.txt] w]
    set code [catch {exec env SIGNOFF_DIR=$dir tclsh benches/timing.tcl 2>@1} output]
    file delete -force $dir
    expect {$code != 0 && [string match "*read_time_s = 'soon'*not a number*" $output]} "exit $code: $output"
}
