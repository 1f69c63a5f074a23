# Generated netlists against written expectations

# Devices of a netlist as a list of {name model W L m}
proc netlist_devices {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set devices {}
    foreach line [split $text \n] {
        if {![string match -nocase X* $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        set entry [list [lindex $words 0] [lindex $words 5]]
        foreach key {W L m} {
            set value ""
            foreach word [lrange $words 6 end] {
                if {[regexp -nocase "^$key=(.*)\$" $word -> value]} { break }
            }
            if {![string is double -strict $value]} {
                error "$path: no numeric $key in '$line'"
            }
            lappend entry $value
        }
        lappend devices $entry
    }
    return $devices
}

# Compare the two lists device by device
proc same_devices {netlist expect} {
    set got [netlist_devices $netlist]
    set want [testlib::lines $expect]
    expect {[llength $got] == [llength $want]} "[llength $got] devices, expected [llength $want]"
    foreach g $got w $want {
        lassign $g gname gmodel gw gl gm
        lassign $w wname wmodel ww wl wm
        expect {$gname eq $wname && $gmodel eq $wmodel} "device $gname $gmodel, expected $wname $wmodel"
        foreach key {W L m} a [list $gw $gl $gm] b [list $ww $wl $wm] {
            expect {abs($a - $b) < 1e-9} "$gname $key is $a, expected $b"
        }
    }
}

test "ccpair_small netlist matches its expectation" {
    same_devices build/netlist/ccpair_small.spice tests/cases/ccpair_small.expect
}
test "mirror_ratio2 netlist matches its expectation" {
    same_devices build/netlist/mirror_ratio2.spice tests/cases/mirror_ratio2.expect
}
test "tgate_w4 netlist matches its expectation" {
    same_devices build/netlist/tgate_w4.spice tests/cases/tgate_w4.expect
}
test "a netlist with a changed m fails the comparison" {
    expect_error "*m is 4, expected 2*" {same_devices tests/cases/ccpair_small_wrong_m.spice tests/cases/ccpair_small.expect}
}
test "a missing netlist fails" {
    expect_error "*no such file*" {same_devices build/netlist/nokit.spice tests/cases/ccpair_small.expect}
}
test "a garbled device line fails" {
    expect_error "*no numeric W*" {same_devices tests/cases/garbled.spice tests/cases/ccpair_small.expect}
}
