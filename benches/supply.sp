supply: average VDD current over four real periods at 10 kS/s

.include frontend.inc
.include trim_search.inc

* real 100 us period, one period to settle, then four averaged, at +0.25 V input
.control
alterparam period = 100u
alterparam tsample = 36u
alterparam tphia = 40u
alterparam tend = 99u
alterparam vin = 0.25
reset
tran 100n 500u 0 100n
meas tran current avg i(vdd) from=100u to=500u
let iavg_ua = -current * 1e6
echo "iavg_ua = $&iavg_ua"
.endc
.end
