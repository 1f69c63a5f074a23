# Ring and shield check

source [file join $root checks ringcheck.tcl]
source [file join $root primitives generate.tcl]

# Run the check as a command; returns {code output}
proc ringcheck_run {args} {
    set code [catch {exec tclsh checks/ringcheck.tcl {*}$args 2>@1} output]
    return [list $code $output]
}

# The check must fail on a case with a message matching the pattern
proc refused_case {expect mag pattern} {
    lassign [ringcheck_run -expect tests/cases/$expect $mag] code output
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*$pattern*" $output]} "no '$pattern' in: $output"
}

# The check must pass a case
proc passed_case {expect mag} {
    lassign [ringcheck_run -expect tests/cases/$expect $mag] code output
    expect {$code == 0} $output
}

set rings ring_rings.expect
test "ringcheck: a whole ring deleted" { refused_case $rings tests/cases/ring_deleted.mag "ring B has no shapes" }
test "ringcheck: a gap of one grid step" { refused_case $rings tests/cases/ring_gap.mag "ring B is open" }
test "ringcheck: a ring closed only at a corner" { refused_case $rings tests/cases/ring_corner.mag "ring B is open" }
test "ringcheck: a ring that encloses no device" { refused_case $rings tests/cases/ring_empty.mag "ring B encloses no device" }
test "ringcheck: a device outside every ring" { refused_case $rings tests/cases/ring_outside.mag "(30.000, 0.000) lies outside every closed ring" }
test "ringcheck: a poly resistor body outside every ring" { refused_case no_rings.expect build/mag/resistor_l20.mag "lies outside every closed ring" }
test "ringcheck: a missing SUMP label" { refused_case sense.expect tests/cases/sense_missing.mag "sense net SUMP has no shapes" }
test "ringcheck: a sense net with an unshielded neighbour" { refused_case sense.expect tests/cases/sense_neighbour.mag "has a non-ground neighbour" }
test "ringcheck: a sense net off its ground plane" { refused_case sense.expect tests/cases/sense_uncovered.mag "no ground or driven plate below" }
test "ringcheck: a via stack over its own landing passes" {
    passed_case sense.expect tests/cases/sense_stack.mag
}
test "ringcheck: via stack pads hanging past their own landing" { refused_case sense.expect tests/cases/sense_stack_overhang.mag "SUMP on MET3 at (14.600, 4.600) has no ground or driven plate below it at (14.600, 5.300)" }
test "ringcheck: a sense run over its own metal1 that has no ground below" {
    refused_case sense.expect tests/cases/sense_stack_chain.mag "SUMP on MET1 at (2.000, 4.800) has no ground or driven plate below"
}
test "ringcheck: another net between a sense net and its ground plane" { refused_case sense.expect tests/cases/sense_between.mag "SUMP on MET4 at (0.000, 0.000) has another net on MET3 at (5.000, 0.250) below it" }
test "ringcheck: another net under the metal3 pad of a via stack" { refused_case sense.expect tests/cases/sense_under_pad.mag "SUMP on MET3 at (11.350, 1.350) has another net on MET2" }
test "ringcheck: another net over a sense net" { refused_case sense.expect tests/cases/sense_over.mag "SUMP on MET1 at (0.000, 0.000) has another net on MET2 at (0.000, 0.000) above it" }
test "ringcheck: a sense net on metal5 over another net" { refused_case sense.expect tests/cases/sense_metal5.mag "SUMP on MET5 at (-2.000, 10.600) has another net on MET4" }
test "ringcheck: a MiM top plate over its own bottom plate passes" {
    passed_case sense.expect tests/cases/sense_capacitor.mag
}
test "ringcheck: the bottom-plate net carried on under the top plate's exit" {
    refused_case sense.expect tests/cases/sense_capacitor_exit.mag "SUMP on MET4 at (0.240, 1.390) has another net on MET3 at (3.280, 1.390) below it"
}
test "ringcheck: another net one layer down just outside a sense net's edge" { refused_case sense.expect tests/cases/sense_beside_below.mag "SUMP on MET4" }
test "ringcheck: a sense net's li run beside another net's li" { refused_case sense.expect tests/cases/sense_li_run.mag "SUMP on LI" }
test "ringcheck: a missing file" { refused_case sense.expect tests/cases/nokit.mag "no layout at" }
test "ringcheck: a garbled layout file" { refused_case sense.expect tests/cases/garbled.mag "cannot be read" }
test "ringcheck: a garbled expected list" {
    expect_error "*cannot read 'rungs*" {ringcheck::read_expected tests/cases/garbled.expect}
}
test "ringcheck: a garbled CIF statement" {
    expect_error "*cannot read 'B 10 20 x 5'*" {ringcheck::read_cif tests/cases/garbled.cif}
}
test "ringcheck: a shielded sense net passes" {
    passed_case sense.expect tests/cases/sense_ok.mag
}

# runs of a lined net and the ground lines beside them
set lined lined.expect
test "ringcheck: a lined run with a ground line on both sides passes" { passed_case $lined tests/cases/lined_ok.mag }
test "ringcheck: a lined run without its upper ground line" {
    refused_case $lined tests/cases/lined_missing.mag "lined net SUMP on MET4 at (2.000, 4.750) has no ground line on its above side from (3.000, 5.250) to (17.000, 5.250)"
}
test "ringcheck: a ground line that starts 1.1 um past the run's end" {
    refused_case $lined tests/cases/lined_short.mag "has no ground line on its above side from (3.000, 5.250) to (3.100, 5.250)"
}
test "ringcheck: a ground line that starts 0.9 um past the run's end passes" { passed_case $lined tests/cases/lined_near.mag }
test "ringcheck: a line beside a lined run that is not ground" {
    refused_case $lined tests/cases/lined_floating.mag "lined net SUMP on MET4 at (2.000, 4.750) has no ground line on its above side"
}
test "ringcheck: a ground line cut 0.6 um clear of a stub of the run passes" { passed_case $lined tests/cases/lined_stub.mag }
test "ringcheck: a lined net with no metal4 run" { refused_case $lined tests/cases/sense_over.mag "lined net SUMP has no run on MET4" }
test "ringcheck: runs are straight stretches of one width, long enough" {
    set s 4000
    set boxes [list [list 0 0 [expr {16 * $s}] [expr {$s / 2}]] [list 0 $s [expr {3 * $s}] [expr {3 * $s / 2}]] \
        [list 0 [expr {2 * $s}] [expr {4 * $s}] [expr {6 * $s}]]]
    set runs [ringcheck::runs $boxes]
    expect {$runs eq [list [list h 0 [expr {$s / 2}] 0 [expr {16 * $s}]]]} "runs $runs"
}
test "ringcheck: gaps left between covered stretches" {
    expect {[ringcheck::gaps 0 100 {{10 20} {15 30} {50 60}}] eq {{0 10} {30 50} {60 100}}}
    expect {[ringcheck::gaps 0 100 {{-5 40} {40 120}}] eq ""}
}

# geometry against hand-worked answers
test "ringcheck: box subtraction leaves the frame around a hole" {
    set parts [ringcheck::uncovered {0 0 10 10} {{2 2 8 8}}]
    set area 0
    foreach part $parts { lassign $part x0 y0 x1 y1; incr area [expr {($x1 - $x0) * ($y1 - $y0)}] }
    expect {$area == 64} "area $area, expected 100 - 36 = 64"
}
test "ringcheck: overlap of two boxes in both orders, and of boxes that only touch" {
    expect {[ringcheck::overlap {{0 0 10 10}} {{5 -5 20 5}}] eq "{5 0 10 5}"}
    expect {[ringcheck::overlap {{5 -5 20 5}} {{0 0 10 10}}] eq "{5 0 10 5}"}
    expect {[ringcheck::overlap {{0 0 10 10}} {{10 0 20 10}}] eq ""}
}
test "ringcheck: a cut grown by its pad reach" {
    expect {[ringcheck::grow {{0 0 600 600}} 2000] eq "{-2000 -2000 2600 2600}"}
}
test "ringcheck: distance between boxes in both orders" {
    expect {[ringcheck::distance {0 0 1 1} {4 5 6 6}] == 5.0}
    expect {[ringcheck::distance {4 5 6 6} {0 0 1 1}] == 5.0}
}
test "ringcheck: a fill through a diagonal gap, four boxes meeting at one corner" {
    set tap {{0 0 10 2} {10 2 12 12} {0 10 10 12} {0 0 2 12}}
    set enclosed [ringcheck::ring_encloses $tap {{4 4 6 6}} reached]
    expect {$enclosed eq "" && $reached eq "{4 4 6 6}"} "enclosed {$enclosed} reached {$reached}"
}
test "ringcheck: a closed square ring encloses its device" {
    set tap {{0 0 12 2} {10 0 12 12} {0 10 12 12} {0 0 2 12}}
    set enclosed [ringcheck::ring_encloses $tap {{4 4 6 6}} reached]
    expect {$enclosed eq "{4 4 6 6}" && $reached eq ""} "enclosed {$enclosed} reached {$reached}"
}

# rings of one net apart, as in a layout that holds several cells
proc ring_square {x} {
    list [list $x 0 [expr {$x + 12}] 2] [list [expr {$x + 10}] 0 [expr {$x + 12}] 12] \
        [list $x 10 [expr {$x + 12}] 12] [list $x 0 [expr {$x + 2}] 12]
}
test "ringcheck: tap boxes that touch, at a corner too, are one ring" {
    set groups [ringcheck::ring_groups [concat [ring_square 0] {{12 12 14 14}} [ring_square 40]]]
    expect {[llength $groups] == 2} "[llength $groups] rings: $groups"
    expect {[lsort [lmap group $groups {llength $group}]] eq {4 5}} "rings of [lmap group $groups {llength $group}] boxes"
}
test "ringcheck: two rings of one net with another net's ring between them pass" {
    set all [dict create DIFF {{4 4 6 6} {24 4 26 6} {44 4 46 6}}]
    set nets [dict create VSS [dict create TAP [concat [ring_square 0] [ring_square 40]]] VDD [dict create TAP [ring_square 20]]]
    set problems [ringcheck::check_rings $all $nets {{VSS ptap devices} {VDD ntap devices}}]
    expect {$problems eq ""} [join $problems "; "]
}
test "ringcheck: an open ring between two rings of another net is found" {
    set all [dict create DIFF {{4 4 6 6} {24 4 26 6} {44 4 46 6}}]
    set open [lreplace [ring_square 20] 1 1]
    set nets [dict create VSS [dict create TAP [concat [ring_square 0] [ring_square 40]]] VDD [dict create TAP $open]]
    set problems [ringcheck::check_rings $all $nets {{VSS ptap devices} {VDD ntap devices}}]
    expect {[lsearch -glob $problems "ring VDD is open*"] >= 0} [join $problems "; "]
    expect {[lsearch -glob $problems "ring VSS is open*"] < 0} [join $problems "; "]
}

# every built primitive must pass
lassign [ringcheck_run] code output
foreach cell [dict keys $lemur::cells] {
    test "ringcheck: $cell passes" {
        expect {[string match "*ringcheck $cell: pass*" $output]} [join [lsearch -all -inline [split $output \n] "*$cell*"] "; "]
    }
}
test "ringcheck: a second, unconnected piece of a sense net is checked too" {
    refused_case sense.expect tests/cases/sense_split.mag "SUMP on MET4 at (2.000, 12.750) has a non-ground neighbour"
}
test "ringcheck: a listed ground net without a label" {
    refused_case sense_nokit_ground.expect tests/cases/sense_ok.mag "listed net NOKIT_GND has no shapes"
}

# manifests that cannot be read
foreach {case pattern} {
    nokit "ringcheck csamp: FAIL: no manifest at tests/cases/nokit.manifest"
    manifest_garbled "ringcheck csamp: FAIL: tests/cases/manifest_garbled.manifest: cannot read 'rings"
    manifest_nokey "ringcheck csamp: FAIL: tests/cases/manifest_nokey.manifest lacks the key 'driven'"
    manifest_norings "ringcheck csamp: FAIL: tests/cases/manifest_norings.manifest lists no ring"
    manifest_nolined "ringcheck csamp: FAIL: tests/cases/manifest_nolined.manifest lacks the key 'lined'"
} {
    test "ringcheck: the manifest $case.manifest fails" {
        lassign [ringcheck_run -manifest tests/cases/$case.manifest build/mag/csamp.mag] code output
        expect {$code != 0} "the check passed: $output"
        expect {[string match "*$pattern*" $output]} $output
    }
}
test "ringcheck: a manifest ring of an unknown tap" {
    expect_error "*the ring 'B ptab devices' needs a tap of ptap or ntap*" {
        manifest::check {rings {{B ptab devices}} sense {} ground {} driven {} lined {} pairs {}} "the case"
    }
}
test "ringcheck: a manifest that lines a net which is not a sense net" {
    expect_error "*the lined net 'X' is not a sense net*" {
        manifest::check {rings {{B ptap devices}} sense {SUMP} ground {} driven {} lined {X} pairs {}} "the case"
    }
}
test "ringcheck: a manifest key given twice" {
    set dir [testlib::tempdir manifest]
    set path [file join $dir twice.manifest]
    set f [open $path w]
    puts $f "rings {{B ptap devices}}\nrings {{B ptap devices}}\nsense {}\nground {}\ndriven {}\nlined {}\npairs {}"
    close $f
    expect_error "*gives the key 'rings' twice*" {manifest::read $path}
    file delete -force $dir
}
test "ringcheck: a manifest written and read back" {
    set dir [testlib::tempdir manifest]
    set path [file join $dir back.manifest]
    set manifest {rings {{VSS ptap devices} {VDD ntap bare}} sense {INP INN} ground VSS driven {} lined {INN} pairs {{P {kind ccpair} {0 0 1 1} S=T1}}}
    manifest::write $path $manifest
    set back [manifest::read $path]
    file delete -force $dir
    foreach key {rings sense ground driven lined pairs} {
        expect {[dict get $back $key] eq [dict get $manifest $key]} "$key came back as [dict get $back $key]"
    }
}

# layouts that hold subcells, checked on a flattened copy
test "ringcheck: two pairs placed as subcells pass" {
    set dir [testlib::tempdir hier]
    set mag [testlib::hierarchy $dir hier {{tests/cases/dummy_ok.mag 0 0} {tests/cases/dummy_ok.mag 30 10}}]
    set path [file join $dir hier.manifest]
    manifest::write $path {rings {{dummy_ok_0.B ptap devices} {dummy_ok_1.B ptap devices}} sense {} ground {} driven {} lined {} pairs {}}
    lassign [ringcheck_run -manifest $path $mag] code output
    file delete -force $dir
    expect {$code == 0} $output
    expect {[string match "*ringcheck hier: pass*" $output]} $output
}
test "ringcheck: a ring with a gap inside a subcell" {
    set dir [testlib::tempdir hier]
    set mag [testlib::hierarchy $dir hier {{tests/cases/ring_gap.mag 0 0}}]
    set path [file join $dir hier.manifest]
    manifest::write $path {rings {{ring_gap_0.B ptap devices}} sense {} ground {} driven {} lined {} pairs {}}
    lassign [ringcheck_run -manifest $path $mag] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*ring ring_gap_0.B is open*" $output]} $output
}
test "ringcheck: a sense net off its ground plane inside a subcell" {
    set dir [testlib::tempdir hier]
    set mag [testlib::hierarchy $dir hier {{tests/cases/sense_uncovered.mag 0 0} {tests/cases/dummy_ok.mag 100 100}}]
    set path [file join $dir hier.manifest]
    manifest::write $path {rings {{dummy_ok_0.B ptap devices}} sense {sense_uncovered_0.SUMP} ground {sense_uncovered_0.VSS} driven {} lined {} pairs {}}
    lassign [ringcheck_run -manifest $path $mag] code output
    file delete -force $dir
    expect {$code != 0} "the check passed: $output"
    expect {[string match "*sense net sense_uncovered_0.SUMP on * has no ground or driven plate below*" $output]} $output
}
