* Front end in its testbench

* compressed sample and transfer, then the real hold; read-out 55 us after PHIA
.param period=60u tsample=3u tphia=4u tend=59.5u edge=10n
.param vin=0 vcm_in=1.65 code=4

* PHIA, 10 us after it, the read-out and the end of the run, in the second conversion
.csparam phia_time={period + tphia}
.csparam early_time={period + tphia + 10u}
.csparam read_time={period + tphia + 55u}
.csparam stop_time={period + tphia + 55.5u}

* read-out and end of a run of one conversion, started from the reset operating point
.csparam first_read={tphia + 55u}
.csparam first_stop={tphia + 55.5u}

* supply, inputs and trim code
VDD vdd 0 {vdd}
VSS vss 0 0
VINP inp 0 {vcm_in + vin / 2}
VINN inn 0 {vcm_in - vin / 2}
VCM0 cm0 0 {vdd * (code - 2 * floor(code / 2))}
VCM1 cm1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
VCM2 cm2 0 {vdd * floor(code / 4)}

* phases of the sensor controller
VPHIR phir 0 PULSE({vdd} 0 {tphia - 20n} {edge} {edge} {period - tphia + 20n - 2 * edge} {period})
VPHI1E phi1e 0 PULSE({vdd} 0 {tsample} {edge} {edge} {period - tsample - 2 * edge} {period})
VPHI1 phi1 0 PULSE({vdd} 0 {tsample + 0.2u} {edge} {edge} {period - tsample - 0.2u - 2 * edge} {period})
VPHI2 phi2 0 PULSE(0 {vdd} {tsample + 0.4u} {edge} {edge} {tend - tsample - 0.4u - edge} {period})
VPHIA phia 0 PULSE(0 {vdd} {tphia} {edge} {edge} {tend - tphia - edge} {period})

XDUT vdd vss inp inn outp outn phir phi1 phi1e phi2 phia cm0 cm1 cm2 frontend
