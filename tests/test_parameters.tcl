# Bad generator parameters

source [file join $root primitives generate.tcl]

# Generate into an empty folder; the call must fail and leave the folder empty
proc refused {kind params pattern} {
    set dir [testlib::tempdir refused]
    expect_error "lemur: $pattern" [list lemur::generate bad_cell $kind $params $dir]
    set left [glob -nocomplain -directory $dir *]
    file delete -force $dir
    expect {[llength $left] == 0} "files were written: $left"
}

set nfet nfet_g5v0d10v5

test "ccpair: W below the kit's minimum" { refused ccpair [list $nfet 0.41 0.5 4 1] "W is 0.41, below*" }
test "ccpair: L below 0.5 um" { refused ccpair [list $nfet 1 0.49 4 1] "L is 0.49, below*" }
test "ccpair: negative W" { refused ccpair [list $nfet -1 0.5 4 1] "W is -1, below*" }
test "ccpair: non-numeric L" { refused ccpair [list $nfet 1 abc 4 1] "L must be a number*" }
test "ccpair: unknown device type" { refused ccpair [list nokit 1 0.5 4 1] "unknown device type 'nokit'*" }
test "ccpair: fingers not in pairs over the rows" { refused ccpair [list $nfet 1 0.5 6 2] "6 fingers cannot be split*" }
test "ccpair: odd count of pairs in one row" { refused ccpair [list $nfet 1 0.5 2 1] "*needs two rows*" }
test "ccpair: three rows" { refused ccpair [list $nfet 1 0.5 12 3] "rows is 3*" }
test "ccpair: fractional finger count" { refused ccpair [list $nfet 1 0.5 4.5 1] "fingers must be a whole number*" }
test "guardring: negative width" { refused guardring {-4 3 ptap} "inner width is -4, below*" }
test "guardring: non-numeric height" { refused guardring {4 x ptap} "inner height must be a number*" }
test "guardring: unknown tap type" { refused guardring {4 3 nokit} "unknown tap type 'nokit'*" }
test "unknown primitive" { refused nokit {1 2} "unknown primitive 'nokit'*" }

test "ccpair: least W and L are accepted" {
    lemur::check ccpair [list $nfet 0.42 0.5 4 1]
}
test "ccpair: odd pairs over two rows are accepted" {
    expect {[lemur::ccpair_pattern 4 2] eq {{A B} {B A}}}
}
test "ccpair: ABBA in one row" {
    expect {[lemur::ccpair_pattern 8 1] eq {{A B B A A B B A}}}
}

set pfet pfet_g5v0d10v5
test "mirror: ratio of zero" { refused mirror [list $nfet 2 1 0 2] "ratio is 0, outside*" }
test "mirror: non-integer ratio" { refused mirror [list $nfet 2 1 1.5 2] "ratio must be a whole number*" }
test "mirror: W below the kit's minimum" { refused mirror [list $nfet 0.3 1 2 2] "W is 0.3, below*" }
test "mirror: unknown device type" { refused mirror [list nokit 2 1 2 2] "unknown device type 'nokit'*" }
test "mirror: odd finger count" { refused mirror [list $nfet 2 1 2 3] "fingers is 3*" }
test "mirror: odd pairs on both devices" { refused mirror [list $nfet 2 1 3 2] "*no symmetric row can place" }
test "tgate: nfet W below the kit's minimum" { refused tgate {0.4 1 0.5} "W is 0.4, below*" }
test "tgate: pfet W below the kit's minimum" { refused tgate {1 0.4 0.5} "W is 0.4, below*" }
test "tgate: non-numeric L" { refused tgate {1 1 short} "L must be a number*" }

test "mirror: 1:4 places the reference in the middle" {
    expect {[lemur::mirror_pattern 4 2] eq {O O R O O}}
}
test "mirror: 1:1 is a palindrome" {
    expect {[lemur::mirror_pattern 1 4] eq {R O O R}}
}
test "mirror: the pfet version is accepted" {
    lemur::check mirror [list $pfet 2 1 2 2]
}

test "mimarray: odd unit count" { refused mimarray {14 2 2 {A 3 B 1}} "A has 3 units*pairs" }
test "mimarray: unit below the least capm size" { refused mimarray {1.5 2 2 {A 2 B 2}} "unit size is 1.5, below*" }
test "mimarray: array too small" { refused mimarray {14 4 4 {A 12 B 8}} "20 units do not fit*" }
test "mimarray: array not filled" { refused mimarray {14 4 4 {A 8 B 4}} "12 units leave 4*" }
test "mimarray: three capacitors" { refused mimarray {14 4 4 {A 8 B 4 C 4}} "*exactly two capacitors*" }
test "mimarray: pairs are point-symmetric" {
    set placed [lemur::mim_placement 4 4 {A 12 B 4}]
    foreach key [dict keys $placed] {
        lassign [split $key ,] c r
        expect {[dict get $placed $key] eq [dict get $placed [expr {3 - $c}],[expr {3 - $r}]]} "$key has no partner of its capacitor"
    }
}
