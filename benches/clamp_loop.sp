Limiter loop gain
.include ../blocks/limiter.spice

* Feed the storage node, 1 nF and 1 Mohm, with the rectified current
* The clamp current alone sets vstore here, so {vdd} is not used.
.param iclamp=1m
iclamp 0 store dc {iclamp}
cload store 0 1n
rload store 0 1meg

* Break the loop between the load and the limiter
* The shunt gate has no port, so the series injection sits at the limiter's vstore pin. The loop gain is
* then -v(store)/v(clamp), the load impedance times the limiter admittance, which holds the same loop.
vinj clamp store dc 0 ac 1
xlim clamp 0 limiter

.save v(store) v(clamp)

.control
set pmmin = 360
set fuworst = 0

* Sweep the clamp current
foreach i 100u 300u 1m 3m 5m
  alterparam iclamp=$i
  reset
  op
  echo "vclamp_$i = $&v(clamp)"
  ac dec 40 1k 1g
  let loopdb = db(-v(store)/v(clamp))
  let loopdeg = 180/pi*cph(-v(store)/v(clamp))
  meas ac fu_$i when loopdb=0
  meas ac phase_$i find loopdeg at=fu_$i
  let pm = 180+phase_$i
  echo "pm_$i = $&pm"

  * Keep the worst current
  if pm < $pmmin
    set pmmin = "$&pm"
    let fu_mhz = fu_$i/1e6
    set fuworst = "$&fu_mhz"
  end
end

echo "pm_deg = $pmmin"
echo "fu_mhz = $fuworst"
.endc
.end
