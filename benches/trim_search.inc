* Production trim code of the run's corner

* Walk from code 4 towards 1.65 V at 27 C and keep the code whose held
* common mode at the read-out is nearest. State lives in the const plot,
* because every tran makes a new current plot and a let there is lost.
.control
set num_threads=1
setplot const
let trim_target = 1.65
let trim_code = 4
let trim_direction = 0
let trim_chosen = -1
let trim_last = 0
while trim_chosen < 0
  alterparam code = $&trim_code
  reset
  option temp = 27
  tran 100n $&stop_time 0 100n
  meas tran trim_outp find v(outp) at=$&read_time
  meas tran trim_outn find v(outn) at=$&read_time
  let trim_now = (trim_outp + trim_outn) / 2
  set trim_text = "$&trim_now"
  setplot const
  let trim_held = $trim_text
  echo "search_cm_code$&trim_code = $&trim_held"
  if trim_direction eq 0
    if trim_held gt trim_target
      let trim_direction = 1
    else
      let trim_direction = -1
    end
  else
    if (trim_held - trim_target) * (trim_last - trim_target) le 0
      if abs(trim_held - trim_target) lt abs(trim_last - trim_target)
        let trim_chosen = trim_code
      else
        let trim_chosen = trim_code - trim_direction
      end
    end
  end
  let trim_last = trim_held
  let trim_code = trim_code + trim_direction
  if trim_chosen lt 0
    if trim_code lt 0
      let trim_chosen = 0
    end
    if trim_code gt 7
      let trim_chosen = 7
    end
  end
end
alterparam code = $&trim_chosen
reset
echo "trim_code = $&trim_chosen"
.endc
