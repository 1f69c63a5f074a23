# Front end around the amplifier: its constants, its conditions and its MiM capacitors

namespace eval frontend {
    # constants of the front end; sum_start is the summing-node level at PHIA,
    # VDD less the input common mode times C_in/C_tot, with the rail references;
    # oxide is the gate capacitance of the thick oxide in F/um2 (3.9 e0 over
    # the models' toxe of 11.6 nm)
    variable constants
    array set constants {
        vdd          3.3
        sum_start    2.2
        vcm          1.65
        unit_um      20
        cin_units    4
        cf_units     2
        oxide        2.98e-15
        full_scale   0.25
        cm_target    1.65
        code         4
        readout      5e-6
    }

    # record of the noise bench, which the noise study reads too: the count
    # of conversions, their period, the fall of PHI1E and the rise of PHIA in
    # each, and the read time after PHIA, all in s. The closedloop bench shows
    # the differential output frozen 10 us after PHIA (at most 0.95 mV change
    # from there to the read-out over the nine conditions), so the period is
    # cut to match, and the reset to 3 us, which moved a full-scale output by
    # 0.06 mV against the benches' 4 us.
    variable noise_record {conversions 32 period 13.5e-6 sample 2e-6 phia 3e-6 read 10e-6}

    # nine conditions of the specification: process, temperature in C, resistor and capacitor corner
    variable conditions {
        {tt 27 nom nom} {tt -40 nom nom} {tt 125 nom nom}
        {ss 27 high high} {ss -40 high high} {ss 125 high high}
        {ff 27 low low} {ff -40 low low} {ff 125 low low}
    }

    # include of the benches that holds the production trim codes
    variable codes_table [file join [file dirname [file dirname [file normalize [info script]]]] benches trim_codes.inc]

    # cap_mim_m3_1 at each capacitor corner: area capacitance in F/um2 and the
    # grow of each side in um (sw_cap_mim_ca and sw_cap_mim_dw of the PDK's
    # parameters_cap_nom, _high and _low)
    variable mim_corners {
        nom  {2.0e-15  0.15}
        high {2.23e-15 0.245}
        low  {1.78e-15 0.055}
    }
}

# Fail with a message that names this script
proc frontend::fail {message} {
    error "frontend: $message"
}

# MiM capacitance in F of one w x l um capacitor at a capacitor corner
#
# This is the PDK's model of cap_mim_m3_1: the area capacitance times the
# area with each side grown. It has no perimeter term.
proc frontend::mim {w l {corner nom}} {
    variable mim_corners
    if {![dict exists $mim_corners $corner]} {
        fail "no capacitor corner '$corner'; known: [join [dict keys $mim_corners] {, }]"
    }
    lassign [dict get $mim_corners $corner] area grow
    return [expr {$area * ($w + $grow) * ($l + $grow)}]
}

# Side in um of a square MiM capacitor of a given capacitance in F at the typical corner
proc frontend::mim_side {capacitance} {
    variable mim_corners
    lassign [dict get $mim_corners nom] area grow
    return [format %.2f [expr {sqrt($capacitance / $area) - $grow}]]
}

# Production trim codes of the process corners, from the deck include that holds them
#
# Returns a dict of process and code. Stops unless every process of the
# conditions has exactly one whole code of 0 to 7.
proc frontend::production_codes {{path ""}} {
    variable conditions
    if {$path eq ""} {
        variable codes_table
        set path $codes_table
    }
    if {![file readable $path]} {
        fail "no table of production codes at $path"
    }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    # read every code line, garbled ones included
    set codes [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*\.csparam\s+production_code_(\w+)\s*=\s*(\S*)\s*$} $line -> process code]} { continue }
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            fail "$path gives production code '$code' for $process, not a whole number of 0 to 7"
        }
        if {[dict exists $codes $process]} {
            fail "$path gives $process two production codes"
        }
        dict set codes $process $code
    }

    # every process of the conditions
    foreach process [lsort -unique [lmap condition $conditions {lindex $condition 0}]] {
        if {![dict exists $codes $process]} {
            fail "$path has no production code for $process"
        }
    }
    return $codes
}
