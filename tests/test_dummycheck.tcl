# Dummy check

source [file join $root checks dummycheck.tcl]
source [file join $root primitives generate.tcl]

# Run the check as a command; returns {code output}
proc dummycheck_run {args} {
    set code [catch {exec tclsh checks/dummycheck.tcl {*}$args 2>@1} output]
    return [list $code $output]
}

# The check must fail on a case with a message matching the pattern
proc dummy_refused {cell mag pattern} {
    lassign [dummycheck_run -cell $cell $mag] code output
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*$pattern*" $output]} "no '$pattern' in: $output"
}

# Layout text of a .mag file without its timestamp line
proc dummy_layout_text {path} {
    set f [open $path]
    set lines [lsearch -all -inline -not -glob [split [read $f] \n] "timestamp *"]
    close $f
    return [join $lines \n]
}

# expected rows against counts worked out from the patterns
test "dummycheck: ccpair_medium has two rows of ABBA with a dummy at each end" {
    # 8 fingers a device over 2 rows is 2 finger pairs a device in each row:
    # ABBA, 8 fingers and 2 dummies
    set rows [lemur::dummies ccpair_medium]
    expect {[llength $rows] == 2} "[llength $rows] rows, expected 2"
    foreach row $rows {
        expect {[dict get $row devices] == 10} "[dict get $row devices] devices, expected 10"
        expect {[dict get $row left] eq "S" && [dict get $row right] eq "S"} "dummies on [dict get $row left] and [dict get $row right]"
        expect {[dict get $row w] == 2 && [dict get $row l] == 1} "W [dict get $row w] L [dict get $row l]"
        expect {[dict get $row type] eq "nfet_g5v0d10v5"} "type [dict get $row type]"
    }
}
test "dummycheck: a 2-row pair of 4 fingers a device has rows of AB and BA" {
    # 1 finger pair a device in each row: 4 fingers and 2 dummies
    set rows [lemur::ccpair::dummies {type nfet_g5v0d10v5 w 1 l 0.5 fingers 4 rows 2}]
    expect {[llength $rows] == 2} "[llength $rows] rows, expected 2"
    expect {[lmap row $rows {dict get $row devices}] eq "6 6"} "devices [lmap row $rows {dict get $row devices}], expected 6 6"
}
test "dummycheck: mirror_ratio4 has one row of O O R O O with its dummies" {
    # 1 reference pair and 4 output pairs: 10 fingers and 2 dummies
    set rows [lemur::dummies mirror_ratio4]
    expect {[llength $rows] == 1} "[llength $rows] rows, expected 1"
    set row [lindex $rows 0]
    expect {[dict get $row devices] == 12} "[dict get $row devices] devices, expected 12"
    expect {[dict get $row left] eq "S" && [dict get $row right] eq "S"} "dummies on [dict get $row left] and [dict get $row right]"
}
test "dummycheck: a switch and a ring have no dummy rows" {
    expect {[lemur::dummies tgate_w1] eq ""}
    expect {[lemur::dummies guardring_small] eq ""}
}
test "dummycheck: an unknown cell has no expected rows" {
    expect_error "*unknown cell 'nokit'*" {lemur::dummies nokit}
}

# planted defects and the cell as generated
test "dummycheck: ccpair_medium without the poly of the lower row's right dummy" {
    dummy_refused ccpair_medium tests/cases/dummy_removed_ccpair_medium.mag "row 1 right end is not a dummy on S: gate GA"
}
test "dummycheck: mirror_p_ratio1 without the poly of its left dummy" {
    dummy_refused mirror_p_ratio1 tests/cases/dummy_removed_mirror_p_ratio1.mag "row 1 left end is not a dummy on S: gate D1"
}
test "dummycheck: a removed dummy leaves a row short of one device" {
    dummy_refused ccpair_medium tests/cases/dummy_removed_ccpair_medium.mag "row 1 has 9 devices, expected 10"
}
test "dummycheck: a dummy gate on GB" {
    dummy_refused ccpair_small tests/cases/dummy_wrong_net.mag "row 1 left end is not a dummy on S: gate GB"
}
test "dummycheck: ccpair_small as generated passes" {
    lassign [dummycheck_run -cell ccpair_small tests/cases/dummy_ok.mag] code output
    expect {$code == 0} $output
    expect {[string match "*dummycheck dummy_ok: pass*" $output]} $output
}
test "dummycheck: a layout of another size" {
    dummy_refused mirror_ratio1 tests/cases/dummy_ok.mag "has W 1.000, expected 2.000"
}

# layouts that cannot be checked
test "dummycheck: a missing file" { dummy_refused ccpair_small tests/cases/nokit.mag "no layout at" }
test "dummycheck: a garbled layout file" { dummy_refused ccpair_small tests/cases/garbled.mag "cannot be read" }
test "dummycheck: a cell without dummy rows" { dummy_refused tgate_w1 build/mag/tgate_w1.mag "no dummy rows are expected" }
test "dummycheck: a layout without devices" { dummy_refused ccpair_small build/mag/guardring_small.mag "the extraction holds no device" }
test "dummycheck: a layout that holds a subcell is checked on a flattened copy" {
    set dir [testlib::tempdir hier]
    set mag [testlib::hierarchy $dir hier {{tests/cases/dummy_ok.mag 5 5}}]
    lassign [dummycheck_run -cell ccpair_small -nets S=dummy_ok_0.S $mag] code output
    file delete -force $dir
    expect {$code == 0} $output
    expect {[string match "*dummycheck hier: pass*" $output]} $output
}
test "dummycheck: a removed dummy inside a subcell" {
    set dir [testlib::tempdir hier]
    set mag [testlib::hierarchy $dir hier {{tests/cases/dummy_removed_ccpair_medium.mag 0 0}}]
    lassign [dummycheck_run -cell ccpair_medium -nets S=dummy_removed_ccpair_medium_0.S $mag] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*row 1 right end is not a dummy on dummy_removed_ccpair_medium_0.S*" $output]} $output
}
test "dummycheck: a garbled device line" {
    set dir [testlib::tempdir ext]
    set f [open [file join $dir garbled.ext] w]
    puts $f {device msubckt sky130_fd_pr__nfet_g5v0d10v5 68 0 69 1 l=100 "B" "S"}
    close $f
    expect_error "*cannot read 'device msubckt*" {dummycheck::read_ext [file join $dir garbled.ext]}
    file delete -force $dir
}

# every built pair and mirror must pass, and no other cell is checked
lassign [dummycheck_run] code output
set checked [lmap line [split $output \n] {
    if {![regexp {^dummycheck (\S+):} $line -> cell]} { continue }
    set cell
}]
set paired [dict keys [dict filter $lemur::cells script {cell params} {expr {[dict get $params kind] in {ccpair mirror}}}]]
test "dummycheck: exactly the pairs and mirrors are checked" {
    expect {[lsort -unique $checked] eq [lsort $paired]} "checked {[lsort -unique $checked]}"
    expect {$code == 0} $output
}
foreach cell $paired {
    test "dummycheck: $cell passes" {
        expect {[string match "*dummycheck $cell: pass*" $output]} [join [lsearch -all -inline [split $output \n] "*$cell*"] "; "]
    }
}

# csamp's pairs, checked in the windows and with the net maps of its manifest
set csamp_manifest build/mag/csamp.manifest

# Copy of csamp's manifest with the net map of M1/M2 replaced; returns its path
proc csamp_manifest_with {dir nets} {
    set manifest [manifest::read $::csamp_manifest]
    set pairs [lmap pair [dict get $manifest pairs] {
        if {[lindex $pair 0] eq "M1M2"} { lset pair 3 $nets }
        set pair
    }]
    dict set manifest pairs $pairs
    set path [file join $dir csamp.manifest]
    manifest::write $path $manifest
    return $path
}

test "dummycheck: both pairs of the built csamp pass" {
    lassign [dummycheck_run -manifest $csamp_manifest build/mag/csamp.mag] code output
    expect {$code == 0} $output
    foreach pair {M1M2 M3M4} {
        expect {[string match "*dummycheck csamp/$pair: pass*" $output]} "no pass for $pair in: $output"
    }
}
test "dummycheck: csamp without the poly of an end dummy of M1/M2" {
    set pair [lsearch -inline -index 0 [dummycheck::manifest_pairs $csamp_manifest] M1M2]
    lassign $pair name rows window nets
    lassign $window x0 y0 x1 y1

    # find the right end of the upper row in the extraction of the built layout
    lassign [dummycheck::extraction [file normalize build/mag/csamp.mag]] devices nodes unit
    set upper {}
    set ytop ""
    foreach device $devices {
        if {[dict get $device class] ne "msubckt"} { continue }
        set x [expr {[dict get $device x] * $unit}]
        set y [expr {[dict get $device y] * $unit}]
        if {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1} { continue }
        if {$ytop eq "" || $y > $ytop + 1e-6} {
            set ytop $y
            set upper [list $device]
        } elseif {abs($y - $ytop) < 1e-6} {
            lappend upper $device
        }
    }
    expect {[llength $upper] == 6} "[llength $upper] devices in the upper row of M1/M2, expected 6"
    set dummy [lindex [lsort -decreasing -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $upper] 0]
    foreach key {x y w l} { set $key [expr {[dict get $dummy $key] * $unit}] }

    # erase its poly and gate in a copy, and leave its diffusion
    set dir [testlib::tempdir csamp_dummy]
    file copy build/mag/csamp.mag [file join $dir csamp.mag]
    set reach [expr {$lemur::rule(gate_bus_gap) + $lemur::rule(poly_pad)}]
    set half [expr {max($lemur::rule(poly_pad), $l) / 2.0}]
    set xc [expr {$x + $l / 2.0}]
    array set layer [lemur::layers [dict get [lindex $rows 1] type]]
    set script [file join $dir erase.tcl]
    set f [open $script w]
    puts $f [join [list \
        [list cd $dir] \
        "load csamp -silent" \
        [format "box %.3fum %.3fum %.3fum %.3fum" [lemur::snap [expr {$xc - $half}]] [lemur::snap [expr {$y - $reach}]] \
            [lemur::snap [expr {$xc + $half}]] [lemur::snap [expr {$y + $w + $reach}]]] \
        "erase pc" "erase poly" "erase $layer(gate)" \
        [format "box %.3fum %.3fum %.3fum %.3fum" [lemur::snap [expr {$xc - $half}]] [lemur::snap $y] \
            [lemur::snap [expr {$xc + $half}]] [lemur::snap [expr {$y + $w}]]] \
        "paint $layer(diff)" \
        "save csamp" \
        "quit -noprompt"] \n]
    close $f
    lassign [testlib::magic $script] code output
    expect {$code == 0} "the layout was not written: $output"

    lassign [dummycheck_run -manifest $csamp_manifest [file join $dir csamp.mag]] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*dummycheck csamp/M1M2: FAIL: row 2 right end is not a dummy on T1*" $output]} $output
    expect {[string match "*dummycheck csamp/M1M2: FAIL: row 2 has 5 devices, expected 6*" $output]} $output
    expect {[string match "*dummycheck csamp/M3M4: pass*" $output]} $output
}
test "dummycheck: a window of csamp without devices" {
    lassign [dummycheck_run -cell ccpair_large -window {1000 1000 1010 1010} -nets S=T1 build/mag/csamp.mag] code output
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*the window {1000 1000 1010 1010} holds no device*" $output]} $output
}
test "dummycheck: a net map onto a net that csamp does not have" {
    set dir [testlib::tempdir csamp_nets]
    lassign [dummycheck_run -manifest [csamp_manifest_with $dir S=T9] build/mag/csamp.mag] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*dummycheck csamp/M1M2: FAIL: the net map names T9, which is no net of the layout*" $output]} $output
}
test "dummycheck: a net map from a net that ends no row" {
    set dir [testlib::tempdir csamp_nets]
    lassign [dummycheck_run -manifest [csamp_manifest_with $dir D=T1] build/mag/csamp.mag] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*dummycheck csamp/M1M2: FAIL: the net map names D, which ends no expected row*" $output]} $output
}
test "dummycheck: a window over the whole of csamp, MiM capacitors among its devices" {
    lassign [dummycheck_run -cell ccpair_large -window {-1000 -1000 1000 1000} build/mag/csamp.mag] code output
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*sky130_fd_pr__cap_mim_m3_1 at * is not a transistor*" $output]} $output
}
test "dummycheck: a manifest over a missing layout" {
    lassign [dummycheck_run -manifest $csamp_manifest tests/cases/nokit.mag] code output
    expect {$code != 0} "the check passed: $output"
    foreach pair {M1M2 M3M4} {
        expect {[string match "*dummycheck nokit/$pair: FAIL: no layout at*" $output]} $output
    }
}
test "dummycheck: an unreadable window" {
    lassign [dummycheck_run -cell ccpair_large -window {-63.1 95.73 63.105} build/mag/csamp.mag] code output
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*cannot read the window*" $output]} $output
}
test "dummycheck: csamp's manifest names the rows of its pairs" {
    set pairs [dummycheck::manifest_pairs $csamp_manifest]
    expect {[lmap pair $pairs {lindex $pair 0}] eq "M1M2 M3M4"} "pairs [lmap pair $pairs {lindex $pair 0}]"
    lassign [lsearch -inline -index 0 $pairs M1M2] - rows - nets
    expect {$rows eq [lemur::dummies ccpair_large]} "M1/M2 rows are not those of ccpair_large: $rows"
    expect {$nets eq {S T1}} "M1/M2 net map $nets"
    lassign [lsearch -inline -index 0 $pairs M3M4] - rows - nets
    expect {[lmap row $rows {dict get $row devices}] eq "10"} "M3/M4 rows [lmap row $rows {dict get $row devices}], expected one of 10"
    expect {$nets eq {S T2}} "M3/M4 net map $nets"
}

# manifests that cannot be read
foreach {case pattern} {
    nokit "no manifest at tests/cases/nokit.manifest"
    manifest_garbled "manifest_garbled.manifest: cannot read 'rings"
    manifest_nokey "manifest_nokey.manifest lacks the key 'driven'"
    manifest_norings "manifest_norings.manifest lists no ring"
} {
    test "dummycheck: the manifest $case.manifest fails" {
        lassign [dummycheck_run -manifest tests/cases/$case.manifest build/mag/csamp.mag] code output
        expect {$code != 0} "the check passed: $output"
        expect {[string match "*$pattern*" $output]} $output
    }
}
test "dummycheck: a manifest without pairs has nothing to check" {
    lassign [dummycheck_run -manifest tests/cases/manifest_nopairs.manifest build/mag/csamp.mag] code output
    expect {$code == 0} $output
    expect {[string match "*dummycheck csamp: no pair in the manifest, nothing to check*" $output]} $output
}
test "dummycheck: a pair of a manifest with an unreadable window" {
    set dir [testlib::tempdir manifest]
    set path [file join $dir window.manifest]
    set f [open $path w]
    puts $f "rings {{VSS ptap devices}}\nsense {}\nground {}\ndriven {}\nlined {}"
    puts $f [list pairs [list [list P [dict get $lemur::cells ccpair_small] {0 0 x 1} {}]]]
    close $f
    lassign [dummycheck_run -manifest $path build/mag/csamp.mag] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*pair P: cannot read the window '0 0 x 1'*" $output]} $output
}

test "dummycheck: the case layouts regenerate unchanged" {
    set dir [testlib::tempdir dummycases]
    lassign [testlib::magic tests/cases/make_dummy_cases.tcl [list LEMUR_OUT $dir]] code output
    expect {$code == 0} "generation failed: $output"
    foreach name {dummy_ok dummy_removed_ccpair_medium dummy_removed_mirror_p_ratio1 dummy_wrong_net} {
        set fresh [file join $dir $name.mag]
        expect {[file exists $fresh]} "no $name.mag was written"
        expect {[dummy_layout_text $fresh] eq [dummy_layout_text tests/cases/$name.mag]} "$name.mag differs from its regenerated layout"
    }
    file delete -force $dir
}
