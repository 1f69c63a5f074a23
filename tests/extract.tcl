# Extract built cells in Magic for the tests

set out [file normalize $::env(LEMUR_OUT)]
file mkdir $out
cd $out
if {[catch {
    foreach cell $::env(LEMUR_CELLS) {
        load [file join $::env(LEMUR_MAG) $cell.mag]
        extract path $out
        extract all
        ext2spice lvs
        ext2spice -o [file join $out $cell.spice]
    }
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
