offset: input-referred offset at the production trim code

.include frontend.inc
.include trim_codes.inc

* conversions at 0 V and +-50 mV, each started from the reset operating point
* with no settling period, read at the end of the first hold
.control
setplot const
let inputs = vector(3)
let inputs[0] = 0
let inputs[1] = 0.05
let inputs[2] = -0.05
let index = 0
while index lt 3
  let input = inputs[index]
  alterparam vin = $&input
  reset
  tran 100n $&first_stop 0 100n
  meas tran outp_read find v(outp) at=$&first_read
  meas tran outn_read find v(outn) at=$&first_read
  let vout = outp_read - outn_read
  echo "vin_$&index = $&input"
  echo "vout_$&index = $&vout"
  setplot const
  let index = index + 1
end
.endc
.end
