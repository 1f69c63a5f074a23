linearity: deviation from a fitted line over the 1 Vpp output at the production trim code

.include frontend.inc
.include trim_search.inc

* eleven inputs from -0.25 V to +0.25 V, each read in the second period
.control
setplot const
let index = 0
while index lt 11
  let input = -0.25 + 0.05 * index
  alterparam vin = $&input
  reset
  tran 100n $&stop_time 0 100n
  meas tran outp_read find v(outp) at=$&read_time
  meas tran outn_read find v(outn) at=$&read_time
  let vout = outp_read - outn_read
  echo "vin_$&index = $&input"
  echo "vout_$&index = $&vout"
  setplot const
  let index = index + 1
end
.endc
.end
