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
# alone 0.1 to 0.2 s.
proc spice::models {process res cap} {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list parameters_fet_$process parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_resistors models_capacitors] {
        lappend lines ".include [file join $folder $file.spice]"
    }
    lappend lines ".include [file join [file dirname $folder] rescap sky130_fd_pr__model__res.model.spice]"
    return [join $lines \n]
}

# ngspice's own message in a log: its error lines, else its last line
proc spice::message {log {fallback ""}} {
    set lines {}
    if {[file readable $log]} {
        set f [open $log]
        set lines [lmap line [split [read $f] \n] {string trim $line}]
        close $f
    }
    set errors [lsearch -all -inline -regexp $lines {(?i)^error\y}]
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
proc spice::run_deck {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} output]} {
        fail "ngspice failed on $deck: [message $log $output]"
    }
    return $log
}

# Run ngspice on decks named *.sp, four processes at a time, each writing DECK.log
proc spice::run_decks {decks} {
    if {[llength $decks] == 0} { return }
    # name each deck whose run fails, so that its log can be read after
    set command {ngspice -b "$0" > "${0%.sp}.log" 2>&1 || echo "$0"}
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
# The deck's title line is dropped, and the models, temperature, supply and
# netlist go in front. Lines in overrides come last, where a .param wins.
proc spice::bench_deck {deck netlist condition {overrides {}}} {
    lassign $condition process temp res cap
    set body [lrange [deck_lines $deck] 1 end]
    set lines [list "* [file tail $deck] at $process, $temp C" [models $process $res $cap] \
        ".temp $temp" ".param vdd=3.3" ".include [file normalize $netlist]" {*}$body {*}$overrides ".end"]
    return "[join $lines \n]\n"
}
