closedloop: gain, sign and hold of the front end at its production trim code

.include frontend.inc
.include trim_search.inc

* conversions at full scale and at the sign inputs, each read in the second period
.control
setplot const
let inputs = vector(4)
let inputs[0] = 0.25
let inputs[1] = -0.25
let inputs[2] = 0.5
let inputs[3] = -0.5
let index = 0
while index lt 4
  let input = inputs[index]
  alterparam vin = $&input
  reset
  tran 100n $&stop_time 0 100n
  meas tran outp_phia find v(outp) at=$&phia_time
  meas tran outn_phia find v(outn) at=$&phia_time
  meas tran sump_phia find v(xdut.sump) at=$&phia_time
  meas tran sumn_phia find v(xdut.sumn) at=$&phia_time
  meas tran outp_early find v(outp) at=$&early_time
  meas tran outn_early find v(outn) at=$&early_time
  meas tran outp_read find v(outp) at=$&read_time
  meas tran outn_read find v(outn) at=$&read_time
  meas tran sump_read find v(xdut.sump) at=$&read_time
  meas tran sumn_read find v(xdut.sumn) at=$&read_time
  let vout = outp_read - outn_read
  let hold = vout - (outp_early - outn_early)
  let cm_out_phia = (outp_phia + outn_phia) / 2
  let cm_sum_phia = (sump_phia + sumn_phia) / 2
  let cm_out = (outp_read + outn_read) / 2
  let cm_sum = (sump_read + sumn_read) / 2
  echo "vin_$&index = $&input"
  echo "vout_$&index = $&vout"
  echo "hold_$&index = $&hold"
  echo "cm_out_phia_$&index = $&cm_out_phia"
  echo "cm_sum_phia_$&index = $&cm_sum_phia"
  echo "cm_out_$&index = $&cm_out"
  echo "cm_sum_$&index = $&cm_sum"
  setplot const
  let index = index + 1
end
.endc
.end
