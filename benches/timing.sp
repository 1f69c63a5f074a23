timing: time from PHIA until the output stays within 0.1 % of its held value

.include frontend.inc
.include trim_search.inc

* one conversion pair at full scale, written out for the post script
.control
alterparam vin = 0.25
reset
tran 20n $&stop_time 0 20n
let output = v(outp) - v(outn)
let first_stage = (v(xdut.xamp.x) + v(xdut.xamp.y)) / 2
wrdata timing_waveforms.txt output v(phia) v(phi1e) first_stage
echo "read_time_s = $&read_time"
.endc
.end
