# Dump a layout and some of its nets as CIF for the ring and shield check

proc dump_fail {message} {
    puts stderr "ringcheck: $message"
    exit 1
}

set mag [file normalize $::env(LEMUR_MAG)]
set out [file normalize $::env(LEMUR_DUMP)]
set nets $::env(LEMUR_NETS)
set cell [file rootname [file tail $mag]]
if {![file readable $mag]} {
    dump_fail "no layout at $mag"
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
    dump_fail "$mag cannot be read as a Magic layout"
}

# flatten a copy, in which a label of a subcell reads INSTANCE.LABEL
set flat lemur_flat_$cell
if {[catch {flatten $flat} message] || [lsearch [cellname list allcells] $flat] < 0} {
    dump_fail "$mag could not be flattened: $message"
}
load $flat
save $flat
cif write [file join $out all]
set f [open [file join $out $flat.mag]]
set lines [split [read $f] \n]
close $f

# layer of the first label of each name, the one that goto finds
foreach line $lines {
    if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} $line -> layer name] && ![info exists labelled($name)]} {
        set labelled($name) $layer
    }
}

# one file for each net that has a label, numbered in the order of the list
# because a label may hold a dot, and an empty marker for the others; the
# net is picked on the label's own layer, because select net alone takes
# whatever lies lowest under the label
set index 0
foreach net $nets {
    incr index
    load $flat
    select clear
    if {![info exists labelled($net)] || [catch {goto $net}]} {
        close [open [file join $out net_$index.missing] w]
        continue
    }
    select net $labelled($net)
    select save lemur_net_$index
    load lemur_net_$index
    cif write [file join $out net_$index]
}
quit -noprompt
