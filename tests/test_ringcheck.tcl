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
test "ringcheck: a missing file" { refused_case sense.expect tests/cases/nokit.mag "no layout at" }
test "ringcheck: a garbled layout file" { refused_case sense.expect tests/cases/garbled.mag "cannot be read" }
test "ringcheck: a garbled expected list" {
    expect_error "*cannot read 'rungs*" {ringcheck::read_expected tests/cases/garbled.expect}
}
test "ringcheck: a garbled CIF statement" {
    expect_error "*cannot read 'B 10 20 x 5'*" {ringcheck::read_cif tests/cases/garbled.cif}
}
test "ringcheck: a shielded sense net passes" {
    lassign [ringcheck_run -expect tests/cases/sense.expect tests/cases/sense_ok.mag] code output
    expect {$code == 0} $output
}

# geometry against hand-worked answers
test "ringcheck: box subtraction leaves the frame around a hole" {
    set parts [ringcheck::uncovered {0 0 10 10} {{2 2 8 8}}]
    set area 0
    foreach part $parts { lassign $part x0 y0 x1 y1; incr area [expr {($x1 - $x0) * ($y1 - $y0)}] }
    expect {$area == 64} "area $area, expected 100 - 36 = 64"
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
