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
set lines [split [read $f] \n]
close $f
if {[lindex $lines 0] ne "magic" || $x1 - $x0 <= 1 || $y1 - $y0 <= 1} {
    dump_fail "$mag cannot be read as a Magic layout"
}
cif write [file join $out all]

# layer of the first label of each name, the one that goto finds
foreach line $lines {
    if {[regexp {^[rf]label\s+(\S+)\s.*\s(\S+)$} $line -> layer name] && ![info exists labelled($name)]} {
        set labelled($name) $layer
    }
}

# one file for each net that has a label, an empty marker for the others;
# the net is picked on the label's own layer, because select net alone takes
# whatever lies lowest under the label
foreach net $nets {
    load $cell
    select clear
    if {![info exists labelled($net)] || [catch {goto $net}]} {
        close [open [file join $out $net.missing] w]
        continue
    }
    select net $labelled($net)
    select save lemur_net_$net
    load lemur_net_$net
    cif write [file join $out net_$net]
}
quit -noprompt
