# Wiring capacitance of an extracted netlist

namespace eval extracted {
    # nets of the front end's table and its budget on SUMP against SUMN
    variable frontend_nets {SUMP SUMN OUTP OUTN BP BN}
    variable frontend_couplings {{SUMP SUMN} {OUTP SUMP}}
    variable frontend_limit 4e-15

    # SPICE scale factors of a value
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Fail with a message that names this script
proc extracted::fail {message} {
    error "extracted: $message"
}

# Value of a SPICE number with an optional scale factor, or "" when it is none
proc extracted::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> number scale]} {
        return ""
    }
    if {$scale eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# Read the wiring capacitors of a flat extracted netlist
#
# Returns a dict of the path and the capacitors as {NET NET FARADS}, with
# the nets in lower case because SPICE names are not case-sensitive. Device
# capacitors (the MiM units) are subcircuit instances and are not read.
proc extracted::read_netlist {path} {
    if {![file readable $path]} {
        fail "no extracted netlist at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    # A hierarchical netlist would hide the wiring inside each subcircuit
    # from the nets of the cell above, so only one subcircuit is taken.
    set cells [lsearch -all -inline -regexp -nocase $lines {^\s*\.subckt\s}]
    if {[llength $cells] > 1} {
        fail "$path holds [llength $cells] subcircuits, not one flat netlist"
    }

    set capacitors {}
    foreach line $lines {
        if {![regexp -nocase {^\s*c} $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set farads [expr {[llength $words] == 4 ? [value [lindex $words 3]] : ""}]
        if {$farads eq ""} {
            fail "cannot read the capacitor line '[string trim $line]' of $path"
        }
        lappend capacitors [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]] $farads]
    }
    if {[llength $capacitors] == 0} {
        fail "$path holds no wiring capacitance"
    }
    return [dict create path $path capacitors $capacitors]
}

# Stop unless every net of a list has wiring capacitance in the netlist
proc extracted::require {netlist nets} {
    set seen {}
    foreach capacitor [dict get $netlist capacitors] {
        lappend seen {*}[lrange $capacitor 0 1]
    }
    foreach net $nets {
        if {[string tolower $net] ni $seen} {
            fail "[dict get $netlist path] has no wiring capacitance on $net"
        }
    }
}

# Capacitance from a group of nets to every net outside it
#
# A group of one net gives that net's total to all others. Capacitors
# between two nets of the group are not counted.
proc extracted::total {netlist group} {
    require $netlist $group
    set group [lmap net $group {string tolower $net}]
    set sum 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {($a in $group) != ($b in $group)} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# Capacitance between two nets
proc extracted::coupling {netlist first second} {
    require $netlist [list $first $second]
    set pair [lsort [list [string tolower $first] [string tolower $second]]]
    set sum 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {[lsort [list $a $b]] eq $pair} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# Totals of two groups of nets, which must lie within the limit of each other
#
# Returns the two totals and stops with both figures when they are further
# apart than the limit.
proc extracted::balance {netlist plus minus limit} {
    set a [total $netlist $plus]
    set b [total $netlist $minus]
    if {abs($a - $b) > $limit} {
        fail [format "%s: {%s} %.2f fF against {%s} %.2f fF, %.2f fF apart, over %.1f fF" [dict get $netlist path] \
            $plus [expr {$a * 1e15}] $minus [expr {$b * 1e15}] [expr {abs($a - $b) * 1e15}] [expr {$limit * 1e15}]]
    }
    return [list $a $b]
}

# Print the front end's table of an extracted frontend netlist
#
# Prints the total of each net, the two couplings and SUMP less SUMN
# against the budget, and returns the figures as a dict in farads. Stops
# after the table when SUMP and SUMN are further apart than the budget.
proc extracted::frontend_table {path} {
    variable frontend_nets
    variable frontend_couplings
    variable frontend_limit
    set netlist [read_netlist $path]
    require $netlist $frontend_nets
    set figures [dict create]
    puts "wiring capacitance of $path"

    # each net to all others
    foreach net $frontend_nets {
        set farads [total $netlist $net]
        dict set figures $net $farads
        puts [format "  %-14s %8.2f fF" $net [expr {$farads * 1e15}]]
    }

    # couplings
    foreach pair $frontend_couplings {
        lassign $pair first second
        set farads [coupling $netlist $first $second]
        dict set figures ${first}_$second $farads
        puts [format "  %-14s %8.2f fF" "$first to $second" [expr {$farads * 1e15}]]
    }

    # summing nodes against the budget
    set difference [expr {[dict get $figures SUMP] - [dict get $figures SUMN]}]
    dict set figures difference $difference
    set verdict [expr {abs($difference) > $frontend_limit ? "FAIL" : "pass"}]
    puts [format "  %-14s %+8.2f fF, budget %.1f fF: %s" "SUMP - SUMN" [expr {$difference * 1e15}] \
        [expr {$frontend_limit * 1e15}] $verdict]
    balance $netlist SUMP SUMN $frontend_limit
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh analysis/extracted.tcl EXTRACTED.spice"
        exit 2
    }
    if {[catch {extracted::frontend_table [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
