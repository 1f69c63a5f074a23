* Production trim codes of the process corners

* codes of the extracted front end whose held common mode at the read-out,
* at 0 V input and 27 C, is nearest 1.65 V. The schematic's codes are one
* or two lower (tt 4, ss 5, ff 3), so a run on the schematic reads a code
* above its own.
.csparam production_code_tt=5
.csparam production_code_ss=6
.csparam production_code_ff=5

* The deck is not told its corner, so the corner is recognised by the kit's
* threshold shifts of the thick-oxide devices (nfet and pfet: tt 0 and 0,
* ss +20 and -40 mV, ff -20 and +40 mV). At any other corner the run stops
* with an error, because another corner's code would shift the held common
* mode without a trace in the figures.
.csparam corner_nfet_shift={sw_vth0_sky130_fd_pr__nfet_g5v0d10v5}
.csparam corner_pfet_shift={sw_vth0_sky130_fd_pr__pfet_g5v0d10v5}
.control
setplot const
let trim_chosen = -1
let near_tt = abs(corner_nfet_shift) lt 1e-3 and abs(corner_pfet_shift) lt 1e-3
let near_ss = abs(corner_nfet_shift - 0.02) lt 1e-3 and abs(corner_pfet_shift + 0.04) lt 1e-3
let near_ff = abs(corner_nfet_shift + 0.02) lt 1e-3 and abs(corner_pfet_shift - 0.04) lt 1e-3
if near_tt
  let trim_chosen = production_code_tt
end
if near_ss
  let trim_chosen = production_code_ss
end
if near_ff
  let trim_chosen = production_code_ff
end
if trim_chosen lt 0
  echo "Error: no production trim code for thick-oxide threshold shifts of $&corner_nfet_shift V (nfet) and $&corner_pfet_shift V (pfet)"
  quit 1
end

* set the code for the rest of the run
alterparam code = $&trim_chosen
reset
echo "trim_code = $&trim_chosen"
.endc
