Limiter current against the storage voltage, for the model's table
* The extracted limiter comes from the cells netlist that the model bench includes

* Storage node held by a source, from the power-on level to above the clamp
* The limiter is a slow loop with no RF on its node, so its DC current at each storage
* voltage is the current it settles to; the clamp is where that current meets the rectifier's.
vstore vstore 0 dc 1.0
xlim vstore 0 limiter

.control
dc vstore 0.5 2.1 0.01
set wr_singlescale
set wr_vecnames
let vs = v(vstore)
let ilimiter = -i(vstore)
wrdata limiter_iv.txt vs ilimiter
.endc
.end
