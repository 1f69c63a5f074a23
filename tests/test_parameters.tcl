# Bad generator parameters

source [file join $root primitives generate.tcl]

# Generate into an empty folder; the call must fail and leave the folder empty
proc refused {params pattern} {
    set dir [testlib::tempdir refused]
    expect_error "lemur: $pattern" [list lemur::generate bad_cell $params $dir]
    set left [glob -nocomplain -directory $dir *]
    file delete -force $dir
    expect {[llength $left] == 0} "files were written: $left"
}

# Good parameters of each kind, which the tests below change one at a time
set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5
set good_pair [dict create kind ccpair type $nfet w 1 l 0.5 fingers 4 rows 1]
set good_ring [dict create kind guardring width 4 height 3 tap ptap]
set good_mirror [dict create kind mirror type $nfet w 2 l 1 ratio 2 fingers 2]
set good_switch [dict create kind tgate wn 1 wp 1 l 0.5]
set good_array [dict create kind mimarray unit 14 columns 4 rows 4 caps {A 12 B 4}]

test "ccpair: W below the kit's minimum" { refused [dict replace $good_pair w 0.41] "W is 0.41, below*" }
test "ccpair: L below 0.5 um" { refused [dict replace $good_pair l 0.49] "L is 0.49, below*" }
test "ccpair: negative W" { refused [dict replace $good_pair w -1] "W is -1, below*" }
test "ccpair: non-numeric L" { refused [dict replace $good_pair l abc] "L must be a number*" }
test "ccpair: unknown device type" { refused [dict replace $good_pair type nokit] "unknown device type 'nokit'*" }
test "ccpair: fingers not in pairs over the rows" { refused [dict replace $good_pair fingers 6 rows 2] "6 fingers cannot be split*" }
test "ccpair: odd count of pairs in one row" { refused [dict replace $good_pair fingers 2] "*needs two rows*" }
test "ccpair: three rows" { refused [dict replace $good_pair fingers 12 rows 3] "rows is 3*" }
test "ccpair: fractional finger count" { refused [dict replace $good_pair fingers 4.5] "fingers must be a whole number*" }
test "ccpair: missing rows" { refused [dict remove $good_pair rows] "missing parameter 'rows': ccpair takes type, w, l, fingers, rows" }
test "ccpair: unknown parameter" { refused [dict replace $good_pair nokit 1] "unknown parameter 'nokit': ccpair takes*" }
test "guardring: negative width" { refused [dict replace $good_ring width -4] "inner width is -4, below*" }
test "guardring: non-numeric height" { refused [dict replace $good_ring height x] "inner height must be a number*" }
test "guardring: unknown tap type" { refused [dict replace $good_ring tap nokit] "unknown tap type 'nokit'*" }
test "unknown primitive" { refused {kind nokit width 1 height 2} "unknown primitive 'nokit'*" }
test "no kind" { refused [dict remove $good_ring kind] "missing parameter 'kind'*" }
test "parameters that are not a dict" { refused {kind guardring width} "parameters must be a dict*" }

test "ccpair: least W and L are accepted" {
    lemur::check [dict replace $good_pair w 0.42 l 0.5]
}
test "ccpair: odd pairs over two rows are accepted" {
    expect {[lemur::ccpair::pattern 4 2] eq {{A B} {B A}}}
}
test "ccpair: ABBA in one row" {
    expect {[lemur::ccpair::pattern 8 1] eq {{A B B A A B B A}}}
}

test "mirror: ratio of zero" { refused [dict replace $good_mirror ratio 0] "ratio is 0, outside*" }
test "mirror: non-integer ratio" { refused [dict replace $good_mirror ratio 1.5] "ratio must be a whole number*" }
test "mirror: W below the kit's minimum" { refused [dict replace $good_mirror w 0.3] "W is 0.3, below*" }
test "mirror: unknown device type" { refused [dict replace $good_mirror type nokit] "unknown device type 'nokit'*" }
test "mirror: odd finger count" { refused [dict replace $good_mirror fingers 3] "fingers is 3*" }
test "mirror: odd pairs on both devices" { refused [dict replace $good_mirror ratio 3] "*no symmetric row can place" }
test "tgate: nfet W below the kit's minimum" { refused [dict replace $good_switch wn 0.4] "W is 0.4, below*" }
test "tgate: pfet W below the kit's minimum" { refused [dict replace $good_switch wp 0.4] "W is 0.4, below*" }
test "tgate: non-numeric L" { refused [dict replace $good_switch l short] "L must be a number*" }

test "mirror: 1:4 places the reference in the middle" {
    expect {[lemur::mirror::pattern 4 2] eq {O O R O O}}
}
test "mirror: 1:1 is a palindrome" {
    expect {[lemur::mirror::pattern 1 4] eq {R O O R}}
}
test "mirror: the pfet version is accepted" {
    lemur::check [dict replace $good_mirror type $pfet]
}

test "mimarray: odd unit count" { refused [dict replace $good_array columns 2 rows 2 caps {A 3 B 1}] "A has 3 units*pairs" }
test "mimarray: unit below the least capm size" { refused [dict replace $good_array unit 1.5 columns 2 rows 2 caps {A 2 B 2}] "unit size is 1.5, below*" }
test "mimarray: array too small" { refused [dict replace $good_array caps {A 12 B 8}] "20 units do not fit*" }
test "mimarray: array not filled" { refused [dict replace $good_array caps {A 8 B 4}] "12 units leave 4*" }
test "mimarray: odd unit count in a list of four" { refused [dict replace $good_array columns 3 rows 4 caps {CFP 2 CFN 2 CINP 4 CINN 3}] "CINN has 3 units*pairs" }
test "mimarray: repeated name" { refused [dict replace $good_array caps {A 8 B 4 A 4}] "capacitor 'A' is named twice*" }
test "mimarray: names that differ only in case" { refused [dict replace $good_array caps {cinp 8 CINP 8}] "capacitor 'CINP' is named twice*" }
test "mimarray: name with a dash" { refused [dict replace $good_array caps {C-IN 12 B 4}] "capacitor name 'C-IN' is not a word*" }
test "mimarray: name that starts with a digit" { refused [dict replace $good_array caps {1A 12 B 4}] "capacitor name '1A' is not a word*" }
test "mimarray: name with a space" { refused [dict replace $good_array caps {{A B} 12 C 4}] "capacitor name 'A B' is not a word*" }
test "mimarray: name of the dummy units" { refused [dict replace $good_array caps {A 12 dummy 4}] "capacitor name 'dummy' is taken by the dummy units" }
test "mimarray: caps without a count" { refused [dict replace $good_array caps {A 12 B}] "caps must be a list of capacitor names and unit counts*" }
test "mimarray: two capacitors of one side in a column" { refused [dict replace $good_array caps {A 8 B 4 C 4}] "column 0 holds C and A, which both take their top plates to the low side*" }
test "mimarray: two capacitors of one side taking turns in a row" { refused [dict replace $good_array columns 6 rows 2 caps {A 4 B 4 C 2 D 2}] "row 0 mixes the units of A and C, which both take their bottom plates to the low side" }
test "mimarray: underscores and digits in a name are accepted" {
    lemur::check [dict replace $good_array caps {C_in1 12 c_f2 4}]
}
test "mimarray: spines that take turns along an edge" {
    expect_error "lemur: A and C take turns along the bottom edge*" {lemur::mimarray::nesting {A C A C} bottom}
}
test "mimarray: spines nest, and a name on one tooth lies inside" {
    set depth [lemur::mimarray::nesting {A C C A B A} left]
    expect {[dict get $depth A] == 0 && [dict get $depth C] == 1 && [dict get $depth B] == 1} "depths $depth"
    set depth [lemur::mimarray::nesting {A A C C} left]
    expect {[dict get $depth A] == 0 && [dict get $depth C] == 0} "depths $depth"
}
test "mimarray: pairs are point-symmetric" {
    set placed [lemur::mimarray::placement 4 4 {A 12 B 4}]
    foreach key [dict keys $placed] {
        lassign [split $key ,] c r
        expect {[dict get $placed $key] eq [dict get $placed [expr {3 - $c}],[expr {3 - $r}]]} "$key has no partner of its capacitor"
    }
}

test "mimarray: the front end's array places each capacitor about the centre, and CINN mirrors CINP" {
    set params [dict get $lemur::cells mimarray_frontend]
    set columns [dict get $params columns]
    set rows [dict get $params rows]
    set placed [lemur::mimarray::placement $columns $rows [dict get $params caps]]
    dict for {key name} $placed {
        lassign [split $key ,] c r
        set other [dict get $placed [expr {$columns - 1 - $c}],[expr {$rows - 1 - $r}]]
        expect {$other eq $name} "$key holds $name, its point image $other"
        set image [dict get $placed [expr {$columns - 1 - $c}],$r]
        set swap [dict get {CINP CINN CINN CINP CFP CFP CFN CFN} $name]
        expect {$image eq $swap} "$key holds $name, its mirror image $image"
    }
    foreach r {0 1 2 3} name {CFP CFN CFN CFP} {
        expect {[dict get $placed 1,$r] eq $name} "the centre column holds [dict get $placed 1,$r] in row $r"
    }
}

# every parameter of every generated cell is needed, and no other is taken
test "every kind refuses each missing parameter and an unknown one" {
    dict for {cell params} $lemur::cells {
        set kind [dict get $params kind]
        foreach name [dict keys [dict remove $params kind]] {
            expect_error "lemur: missing parameter '$name': $kind takes*" [list lemur::check [dict remove $params $name]]
        }
        expect_error "lemur: unknown parameter 'nokit': $kind takes*" [list lemur::check [dict replace $params nokit 1]]
    }
}
