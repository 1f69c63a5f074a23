# ngspice runs, the PDK models they include, and the figures they print

namespace eval spice {}

# Fail with a message that names this script
proc spice::fail {message} {
    error "spice: $message"
}

# Model cards of the PDK for one condition, with the passive corners swapped in
#
# The continuous model files are included directly rather than the kit's
# library section: loading the whole section takes 7 to 9 s a run
# (benchmarks/model_load.tcl measured 6.8 to 8.6 s), the continuous models
# alone 0.1 to 0.2 s. With mismatch set, the kit's mismatch switch is on,
# and .option seed then draws the sample that signoff draws for that seed.
proc spice::models {process res cap {mismatch 0}} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [list ".param MC_MM_SWITCH=[expr {$mismatch ? 1 : 0}]" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_resistors models_capacitors] {
        lappend lines ".include [file join $folder $file.spice]"
    }
    lappend lines ".include [file join [file dirname $folder] rescap sky130_fd_pr__model__res.model.spice]"
    return [join $lines \n]
}

# The kit's ngspice start-up file
proc spice::kit_init {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
}

# Put the kit's start-up file in a run folder as its .spiceinit
#
# The kit's file selects the compatibility mode (ngbehavior=hsa) that
# signoff runs in. Without it a deck with mismatch or random sources draws
# other numbers for the same seed, while deterministic decks agree.
proc spice::init_folder {folder} {
    set kit [kit_init]
    if {![file readable $kit]} {
        fail "no kit start-up file at $kit, which every ngspice run reads"
    }
    set f [open $kit]
    set text [read $f]
    close $f
    set f [open [file join $folder .spiceinit] w]
    puts $f [string trimright $text \n]
    puts $f "set num_threads=1"
    close $f
    return [file normalize $folder]
}

# ngspice's own message in a log: its error lines, else its last line
proc spice::message {log {fallback ""}} {
    set lines {}
    if {[file readable $log]} {
        set f [open $log]
        set lines [lmap line [split [read $f] \n] {string trim $line}]
        close $f
    }
    set errors [lsearch -all -inline -regexp $lines {(?i)^(fatal\s+)?error\y}]
    if {[llength $errors] > 0} {
        return [join [lrange $errors 0 1] "; "]
    }
    set last [lindex [lsearch -all -inline -not -exact $lines ""] end]
    if {$last ne ""} {
        return $last
    }
    return [expr {$fallback ne "" ? $fallback : "no output in $log"}]
}

# Run ngspice on one deck, writing DECK.log beside it; returns the log
#
# ngspice reads the .spiceinit of SPICE_USERINIT_DIR before that of the
# current folder, so the deck's own folder is named there.
proc spice::run_deck {deck} {
    set log [file rootname $deck].log
    set folder [init_folder [file dirname $deck]]
    if {[catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b $deck > $log 2>@1} output]} {
        fail "ngspice failed on $deck: [message $log $output]"
    }
    return $log
}

# Run ngspice on decks named *.sp, four processes at a time, each writing DECK.log
proc spice::run_decks {decks} {
    if {[llength $decks] == 0} { return }
    foreach folder [lsort -unique [lmap deck $decks {file dirname $deck}]] {
        init_folder $folder
    }

    # name each deck whose run fails, so that its log can be read after
    set command {SPICE_USERINIT_DIR="$(cd "$(dirname "$0")" && pwd)" ngspice -b "$0" > "${0%.sp}.log" 2>&1 || echo "$0"}
    if {[catch {exec xargs -P 4 -n 1 sh -c $command << [join $decks \n]} failed]} {
        fail "ngspice failed: $failed"
    }

    # name the first failed deck in the given order, and count the others
    set failed [split $failed \n]
    set failed [lmap deck $decks {expr {$deck in $failed ? $deck : [continue]}}]
    if {[llength $failed] > 0} {
        set deck [lindex $failed 0]
        set more [expr {[llength $failed] - 1}]
        set more [expr {$more == 0 ? "" : $more == 1 ? " (and 1 more deck)" : " (and $more more decks)"}]
        fail "ngspice failed on $deck: [message [file rootname $deck].log]$more"
    }
}

# Path of the ngspice log that a post script reads: the given one, or the
# run.log of the signoff run folder in SIGNOFF_DIR
proc spice::post_log {{given ""}} {
    set path $given
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            fail "give a log, or run under signoff with SIGNOFF_DIR set"
        }
        set path [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {![file readable $path]} {
        fail "no ngspice log at $path"
    }
    return $path
}

# Figures printed as "name = value" in an ngspice log
#
# Every name must be given as a finite number; the last line of a name wins.
proc spice::read_log {path names} {
    if {![file readable $path]} {
        fail "no ngspice output at $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return [parse_log $text $names $path]
}

# Figures printed as "name = value" in a text that came from where
proc spice::parse_log {text names where} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$where has no value for $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$where gives $name = '$value', not a number"
        }
    }
    return $values
}

# Lines of a deck with the project files it includes read in, less its .end
#
# An include is looked for beside the including file, as signoff does.
proc spice::deck_lines {path} {
    if {![file readable $path]} {
        fail "no deck at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {![file readable $included]} {
                fail "$path includes $name, which is not at $included"
            }
            lappend kept {*}[deck_lines $included]
        } elseif {[string tolower [string trim $line]] ne ".end"} {
            lappend kept $line
        }
    }
    return $kept
}

# A bench deck made whole for one condition, as signoff would run it
#
# The deck's title line is dropped, and the models, seed, temperature,
# supply and netlist go in front. A seed of 1 or more draws that mismatch
# sample, as signoff's sample of the same number. Lines in overrides come
# last, where a .param wins.
proc spice::bench_deck {deck netlist condition {overrides {}} {seed ""}} {
    lassign $condition process temp res cap
    set mismatch [expr {$seed ne ""}]
    if {$mismatch && !([string is integer -strict $seed] && $seed >= 1)} {
        fail "a mismatch seed is a whole number of 1 or more, not '$seed'"
    }
    set body [lrange [deck_lines $deck] 1 end]
    set lines [list "* [file tail $deck] at $process, $temp C" [models $process $res $cap $mismatch] \
        ".option seed=[expr {$mismatch ? $seed : 1}]" ".temp $temp" ".param vdd=3.3" ".include [file normalize $netlist]" \
        {*}$body {*}$overrides ".end"]
    return "[join $lines \n]\n"
}
