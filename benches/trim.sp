trim: held output common mode of every trim code at 0 V input

.include frontend.inc

* one conversion pair for each code; the drift is the common-mode change from 10 us after PHIA to the read-out
.control
set num_threads=1
setplot const
let code_now = 0
while code_now lt 8
  alterparam code = $&code_now
  reset
  tran 100n $&stop_time 0 100n
  meas tran outp_early find v(outp) at=$&early_time
  meas tran outn_early find v(outn) at=$&early_time
  meas tran outp_read find v(outp) at=$&read_time
  meas tran outn_read find v(outn) at=$&read_time
  let held = (outp_read + outn_read) / 2
  let drift = held - (outp_early + outn_early) / 2
  echo "held_cm_code$&code_now = $&held"
  echo "drift_code$&code_now = $&drift"
  setplot const
  let code_now = code_now + 1
end
.endc
.end
