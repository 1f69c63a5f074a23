# Extract a layout for the dummy check

proc extract_fail {message} {
    puts stderr "dummycheck: $message"
    exit 1
}

set mag [file normalize $::env(LEMUR_MAG)]
set out [file normalize $::env(LEMUR_OUT)]
if {![file readable $mag]} {
    extract_fail "no layout at $mag"
}
file mkdir $out
cd $out

# Magic reports a format error and makes an empty cell in place of a bad file
load $mag -silent
select top cell
lassign [box values] x0 y0 x1 y1
set f [open $mag]
set first [gets $f]
close $f
if {$first ne "magic" || $x1 - $x0 <= 1 || $y1 - $y0 <= 1} {
    extract_fail "$mag cannot be read as a Magic layout"
}
set cell [file rootname [file tail $mag]]

# flatten a copy, in which a label of a subcell reads INSTANCE.LABEL
set flat lemur_flat_$cell
if {[catch {flatten $flat} message] || [lsearch [cellname list allcells] $flat] < 0} {
    extract_fail "$mag could not be flattened: $message"
}
load $flat

# write the .ext file of the copy as layout.ext, and the size of Magic's internal unit in um
if {[catch {
    extract path $out
    extract all
    file rename -force [file join $out $flat.ext] [file join $out layout.ext]
    set f [open [file join $out unit] w]
    puts $f [cif scale out]
    close $f
} message]} {
    extract_fail "extraction of $mag failed: $message"
}
quit -noprompt
