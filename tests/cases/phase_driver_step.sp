phase_driver step: one pulse on IN with 1 pF on T

vsupply vdd 0 {vdd}
vground vss 0 0
vin in 0 pulse(0 {vdd} 20n 1n 1n 200n 1u)
xdriver vdd vss in b t phase_driver
cload t 0 1p

.control
tran 20p 440n

* delays from the 50 % crossing of IN to that of B and T, at half of 3.3 V
meas tran b_fall trig v(in) val=1.65 rise=1 targ v(b) val=1.65 fall=1
meas tran b_rise trig v(in) val=1.65 fall=1 targ v(b) val=1.65 rise=1
meas tran t_rise trig v(in) val=1.65 rise=1 targ v(t) val=1.65 rise=1
meas tran t_fall trig v(in) val=1.65 fall=1 targ v(t) val=1.65 fall=1

* settled levels with IN low, high and low again
meas tran b_in_low find v(b) at=15n
meas tran t_in_low find v(t) at=15n
meas tran b_in_high find v(b) at=215n
meas tran t_in_high find v(t) at=215n
meas tran b_in_low_again find v(b) at=435n
meas tran t_in_low_again find v(t) at=435n

let b_fall_ns = b_fall * 1e9
let b_rise_ns = b_rise * 1e9
let t_rise_ns = t_rise * 1e9
let t_fall_ns = t_fall * 1e9
echo "b_fall_ns = $&b_fall_ns"
echo "b_rise_ns = $&b_rise_ns"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
.endc
.end
