Limiter leakage at the battery voltage
.include ../blocks/limiter.spice

* Battery behind 10 ohm with the storage capacitor, applied with a 1 us edge
vbat bat 0 pulse 0 {vdd} 10u 1u 1u 1 2
rbat bat vstore 10
cstore vstore 0 1n

* Limiter alone
* Its n-well junction on vstore is left out because the kit's combined models have no n-well to
* substrate diode. The ngspice kit's diode_ps2nw leaks under 1 pA at the drawn area at 70 C.
vmeter vstore clamp 0
xlim clamp 0 limiter

.save v(vstore) v(xlim.gate) i(vmeter)
.tran 1u 3m

* Average the current over two successive windows
.meas tran ileak_ua_w1 avg par('1e6*i(vmeter)') from=1m to=2m
.meas tran ileak_ua avg par('1e6*i(vmeter)') from=2m to=3m
.meas tran gate_v avg v(xlim.gate) from=2m to=3m
.end
