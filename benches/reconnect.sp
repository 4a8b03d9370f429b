Power-good after the battery's contact opens and closes again
.include ../blocks/harvester.spice

* Drop gmin to 1e-15 S
* The reference runs on a few pA at ss and 0 C, where the default 1 pS on every
* junction would add tens of pA of false leakage at vref.
.option gmin=1e-15

* Integrate with gear
* The trapezoidal rule rings between the rails at the fast pg edge at ff and 70 C.
.option method=gear

* 1.0 V battery through its contact, a bench switch of 10 ohm
* The contact closes from rest at 10 us, then opens twice under the tag's 1 mA: for 3 ms at
* 17 ms and for 1 ms at 27 ms. A switch steps at once, as a contact does, far faster than a
* source's edge. The store falls to about 0.09 V in the long outage and to 0.25 to 0.35 V in
* the short one.
.param vbattery=1.0
vbat bat 0 {vbattery}
vctl ctl 0 pwl 0 0 10u 0 10.01u 1 17m 1 17.00001m 0 20m 0 20.00001m 1 27m 1 27.00001m 0 28m 0 28.00001m 1
sbat bat vstore ctl 0 battery_contact
.model battery_contact sw vt=0.5 vh=0 ron=10 roff=1e12

* The whole core as drawn, untrimmed code 0101, with the tag load; the antenna side is held
* to ground by the network with no RF
rant rf 0 50
xdut rf vstore vout pg trim3 trim2 trim1 trim0 0 harvester
cstore vstore 0 100f
rt3 trim3 0 100
rt2 trim2 vstore 100
rt1 trim1 0 100
rt0 trim0 vstore 100
rtag vout 0 1k
ctag vout 0 1u

bhalf half 0 v=v(vstore)/2
.save v(vstore) v(pg) v(half)

.tran 10u 36m uic

.control
run

* Hold after the closure from rest, to pg's first rise, as the model's hold is taken
let hold_ms = -1
meas tran trise when v(pg)=v(half) rise=1 td=10u
if trise > 10u
  let hold_ms = (trise - 10u) * 1000
end

* pg high before each opening and at the end, low before each return
meas tran pg_open1 find v(pg) at=16.99m
meas tran vstore_open1 find v(vstore) at=16.99m
meas tran pg_open2 find v(pg) at=26.99m
meas tran vstore_open2 find v(vstore) at=26.99m
meas tran pg_return1 find v(pg) at=19.99m
meas tran pg_return2 find v(pg) at=27.99m
meas tran pg_end find v(pg) at=36m
meas tran vstore_end find v(vstore) at=36m
let settled = (pg_open1 gt 0.8 * vstore_open1) * (pg_open2 gt 0.8 * vstore_open2) * (pg_end gt 0.8 * vstore_end)
let dropped = (pg_return1 lt 0.1) * (pg_return2 lt 0.1)

* Rising edges after each return
* pg counts as high above half of vstore once vstore is above 0.5 V, so that the few tens
* of mV that pg keeps at the end of an outage do not count.
let up = (v(pg) gt v(half)) * (v(vstore) gt 0.5)
let points = length(up)
let edge = (up[1,points-1] - up[0,points-2]) gt 0.5
let after = time[1,points-1]
let rises1 = mean(edge * (after gt 20m) * (after lt 27m)) * (points - 1)
let rises2 = mean(edge * (after gt 28m)) * (points - 1)
let rise1_ms = (vecmax(edge * after * (after gt 20m) * (after lt 27m)) - 20m) * 1000
let rise2_ms = (vecmax(edge * after * (after gt 28m)) - 28m) * 1000
echo "after the 3 ms outage: $&rises1 rising edges, the last $&rise1_ms ms after the return; after the 1 ms outage: $&rises2, the last at $&rise2_ms ms"

* Report, or fail loudly where the sequence did not run
if hold_ms < 0 | settled < 1 | dropped < 1 | rise1_ms < 0 | rise2_ms < 0
  echo "reconnect error: pg did not rise after a closure, was not high before an opening or at the end, or did not fall in an outage"
else
  let return_rises = rises1
  if rises2 > rises1
    let return_rises = rises2
  end
  let return_ms = rise1_ms
  if rise2_ms < rise1_ms
    let return_ms = rise2_ms
  end
  echo "hold_ms = $&hold_ms"
  echo "return_ms = $&return_ms"
  echo "return_rises = $&return_rises"
end
.endc
.end
