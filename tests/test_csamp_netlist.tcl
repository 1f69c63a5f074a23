# Reader of the csamp netlist

source [file join $root analysis netlist.tcl]

# Compare the csamp netlist with the written expectation, device by device
proc same_csamp {netlist expect {cell csamp}} {
    set devices [netlist::read_netlist $netlist $cell]
    set wanted [testlib::lines $expect]
    expect {[dict size $devices] == [llength $wanted]} "[dict size $devices] devices, expected [llength $wanted]"
    foreach line $wanted {
        set values [lassign $line name model]
        expect {[dict exists $devices $name]} "no device $name"
        expect {[lindex [dict get $devices $name] 1] eq $model} "$name is [lindex [dict get $devices $name] 1], expected $model"
        set keys [switch -glob -- $model {*fet* {list w l m} *res* {list l} *cap* {list w l m} default {list}}]
        expect {[llength $values] == [llength $keys]} "$name gives [llength $values] sizes, expected [llength $keys]"
        foreach key $keys value $values {
            set got [netlist::param $devices $name $key 1]
            expect {abs($got - $value) < 1e-9} "$name $key is $got, expected $value"
        }
    }
}

# A csamp subcircuit of one device line
proc one_device {line} {
    set path [file join [testlib::tempdir csamp] csamp.spice]
    set f [open $path w]
    puts $f ".subckt csamp A B\n$line\n.ends"
    close $f
    set devices [netlist::read_netlist $path]
    file delete -force [file dirname $path]
    return $devices
}

test "netlist: the csamp schematic holds the expected devices" {
    same_csamp build/netlist/csamp.spice tests/cases/csamp.expect
}
test "netlist: the frontend schematic holds the expected devices" {
    same_csamp build/netlist/frontend.spice tests/cases/frontend.expect frontend
}
test "netlist: the frontend's capacitors are 4 and 2 units" {
    set devices [netlist::read_netlist build/netlist/frontend.spice frontend]
    expect {[netlist::param $devices XCIN1 m] == 4 && [netlist::param $devices XCF2 m] == 2}
}
test "netlist: a changed size in the csamp netlist is found" {
    set path [file join [testlib::tempdir csamp] csamp.spice]
    set f [open build/netlist/csamp.spice]
    set text [string map {"L=20 W=0.8" "L=20 W=1.6"} [read $f]]
    close $f
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    expect_error "*XM1 w is 1.6, expected 0.8*" {same_csamp $path tests/cases/csamp.expect}
    file delete -force [file dirname $path]
}
test "netlist: a netlist without csamp fails" {
    expect_error "netlist: *holds no subcircuit csamp" {netlist::read_netlist tests/cases/ccpair_small_wrong_m.spice}
}
test "netlist: a missing netlist fails" {
    expect_error "netlist: no netlist at build/netlist/nokit.spice" {netlist::read_netlist build/netlist/nokit.spice}
}
test "netlist: a continued line with a quoted expression is read whole" {
    set devices [one_device "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=20\n+ ad='int((nf+1)/2) * W' W=0.8 m=4"]
    lassign [dict get $devices XM1] nodes model
    expect {$nodes eq {D G S B} && $model eq "sky130_fd_pr__nfet_g5v0d10v5"} "nodes $nodes, model $model"
    expect {[netlist::param $devices XM1 w] == 0.8 && [netlist::param $devices XM1 m] == 4}
}
test "netlist: a missing device, a missing parameter and a garbled one fail" {
    set devices [one_device "XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 L=2x W=0.8"]
    expect_error "netlist: the netlist has no device XM3" {netlist::param $devices XM3 w}
    expect_error "netlist: device XM1 has no parameter m" {netlist::param $devices XM1 m}
    expect {[netlist::param $devices XM1 m 1] == 1} "the default of m is not taken"
    expect_error "netlist: device XM1 has l='2x', not a number" {netlist::param $devices XM1 l}
}
test "netlist: sizes of the csamp schematic" {
    set sizes [netlist::sizes [netlist::read_netlist build/netlist/csamp.spice]]
    expect {[dict get $sizes pair] eq {0.8 20 4}} "pair [dict get $sizes pair]"
    expect {[dict get $sizes c1] eq {22.2 22.2} && [dict get $sizes cm] eq {3 3}} "C1 [dict get $sizes c1], C_M [dict get $sizes cm]"
    expect {[dict get $sizes rz] == 90 && [dict get $sizes rt1] == 90} "R_Z [dict get $sizes rz], R_T1 [dict get $sizes rt1]"
}
test "netlist: trim-string length at codes 0, 6 and 7" {
    set sizes [dict create rcm0 105 rcm1 20 rcm2 40 rcm3 80]
    expect {[netlist::rcm_length $sizes 0] == 245} "code 0 gives [netlist::rcm_length $sizes 0]"
    expect {[netlist::rcm_length $sizes 6] == 125} "code 6 gives [netlist::rcm_length $sizes 6]"
    expect {[netlist::rcm_length $sizes 7] == 105} "code 7 gives [netlist::rcm_length $sizes 7]"
}
test "netlist: a trim code past 7 or under 0 fails" {
    set sizes [dict create rcm0 105 rcm1 20 rcm2 40 rcm3 80]
    expect_error "netlist: trim code '8' is not a whole number from 0 to 7" {netlist::rcm_length $sizes 8}
    expect_error "netlist: trim code '-1' is not*" {netlist::rcm_length $sizes -1}
}

# the layout's sizes, all read from the csamp netlist
source [file join $root layout csamp.tcl]

# Copy of the csamp netlist with some text replaced; returns its path
proc csamp_netlist_with {dir map} {
    set f [open build/netlist/csamp.spice]
    set text [string map $map [read $f]]
    close $f
    set path [file join $dir csamp.spice]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test "netlist: the csamp layout draws its pairs at the sizes of M1, M2 and M3, M4" {
    set sizes [csamp::read_sizes]
    expect {[dict get $sizes pair1] eq {kind ccpair type nfet_g5v0d10v5 w 0.8 l 20 fingers 4 rows 2}} "M1/M2 [dict get $sizes pair1]"
    expect {[dict get $sizes pair2] eq {kind ccpair type nfet_g5v0d10v5 w 2 l 1 fingers 4 rows 1}} "M3/M4 [dict get $sizes pair2]"
    expect {[dict get $sizes rz length] == 90 && [dict get $sizes rz width] == 0.35 && [dict get $sizes rz pair] == 1} "R_Z [dict get $sizes rz]"
    expect {[dict get $sizes cap] == 22.2 && [dict get $sizes coupling] == 3} "C1 [dict get $sizes cap], C_M [dict get $sizes coupling]"
    expect {[lmap row [dict get $sizes reset] {dict get $row w}] eq {2 2 1}} "reset rows [dict get $sizes reset]"
}
test "netlist: ccpair_large of the primitives is the size of M1 and M2" {
    set sizes [netlist::sizes [netlist::read_netlist build/netlist/csamp.spice]]
    lassign [dict get $sizes pair] w l m
    set large [dict get $lemur::cells ccpair_large]
    expect {[dict get $large w] == $w && [dict get $large l] == $l && [dict get $large fingers] == $m} \
        "ccpair_large is $large, M1 has W $w, L $l and m $m"
}
test "netlist: the csamp layout stops on M1 and M2 sized apart" {
    set dir [testlib::tempdir csamp]
    set path [csamp_netlist_with $dir {"XM2 Y INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.8" "XM2 Y INN T1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1.6"}]
    set saved $csamp::netlist
    set csamp::netlist $path
    set code [catch {csamp::read_sizes} message]
    set csamp::netlist $saved
    file delete -force $dir
    expect {$code != 0} "the sizes were read"
    expect {[string match "lemur: XM1 (*w 0.8*) and XM2 (*w 1.6*) are drawn alike but sized differently in the netlist" $message]} $message
}
test "netlist: the csamp layout stops without its netlist" {
    set saved $csamp::netlist
    set csamp::netlist build/netlist/nokit.spice
    set code [catch {csamp::read_sizes} message]
    set csamp::netlist $saved
    expect {$code != 0} "the sizes were read"
    expect {[string match "lemur: netlist: no netlist at build/netlist/nokit.spice (make schematics writes it)" $message]} $message
}
