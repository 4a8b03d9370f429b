* Zero-drift search of the pump levels
* The including deck sets .ic on its pump nodes from the parameters v1_ic, v2_ic and v3_ic, names the
* nodes in the variables pump1, pump2 and pump3, and saves them with v(vstore) and i(vbat). The search
* prints its figures and leaves the circuit reset at the levels found, for the deck's own run.
.control
set numdgt=12
set pump_capacitance = 11.6e-12
set search_runs = 12
set search_step = 40p
set search_tolerance_a = 2e-9
set search_tolerance_rel = 1e-4

* Take the battery current with no RF, then start from an even split of the storage voltage
op
let q = i(vbat)
set battery_no_rf_a = "$&q"
let level = v(vstore)
let q = level/4
set x1 = "$&q"
let q = level/2
set x2 = "$&q"
let q = 3*level/4
set x3 = "$&q"
destroy all

* Each run lasts 64 periods, sampled 32 times a period by linearize. Its drift is the change of each
* node's mean from periods 8 to 31 to periods 40 to 63, because the first periods carry the network's
* and the pump's own start-up.
set sample = 3.41530054645e-11
set stop = 69.9453551913e-9
set span = 34.9726775956e-9

* Newton steps from a Jacobian of 20 mV steps of each node, then Broyden updates
set h = 0.02
set maxstep = 0.1
set p1 = $x1
set p2 = $x2
set p3 = $x3
set runs = 0
set runs_done = 0
set best_a = 1
set settled = 0
while $runs < $search_runs
  alterparam v1_ic = $p1
  alterparam v2_ic = $p2
  alterparam v3_ic = $p3
  reset
  tran $sample $stop 0 $search_step
  let tend = time[length(time)-1]
  if tend < 0.999*$stop
    echo "pump search: run $runs stopped at $&tend s"
    break
  end
  let q = $runs + 1
  set runs_done = "$&q"
  linearize v($pump1) v($pump2) v($pump3) i(vbat)
  let g1 = (mean(v($pump1)[1280,2047]) - mean(v($pump1)[256,1023]))/$span
  let g2 = (mean(v($pump2)[1280,2047]) - mean(v($pump2)[256,1023]))/$span
  let g3 = (mean(v($pump3)[1280,2047]) - mean(v($pump3)[256,1023]))/$span
  let ib = mean(i(vbat)[1280,2047])
  echo "pump search: run $runs at $p1 $p2 $p3 V drifts $&g1 $&g2 $&g3 V/s, battery $&ib A"
  let h = $h

  * Take the base point
  if $runs = 0
    set f1 = "$&g1"
    set f2 = "$&g2"
    set f3 = "$&g3"
    set ib0 = "$&ib"
    let q = $x1 + h
    set p1 = "$&q"
  end

  * Take one column of the Jacobian a run
  if $runs = 1
    let q = (g1 - $f1)/h
    set j11 = "$&q"
    let q = (g2 - $f2)/h
    set j21 = "$&q"
    let q = (g3 - $f3)/h
    set j31 = "$&q"
    set p1 = $x1
    let q = $x2 + h
    set p2 = "$&q"
  end
  if $runs = 2
    let q = (g1 - $f1)/h
    set j12 = "$&q"
    let q = (g2 - $f2)/h
    set j22 = "$&q"
    let q = (g3 - $f3)/h
    set j32 = "$&q"
    set p2 = $x2
    let q = $x3 + h
    set p3 = "$&q"
  end
  if $runs = 3
    let q = (g1 - $f1)/h
    set j13 = "$&q"
    let q = (g2 - $f2)/h
    set j23 = "$&q"
    let q = (g3 - $f3)/h
    set j33 = "$&q"
    set p3 = $x3
  end

  * Update the Jacobian by Broyden's rule along the step, and accept the point
  if $runs > 3
    let s1 = $p1 - $x1
    let s2 = $p2 - $x2
    let s3 = $p3 - $x3
    let ss = s1*s1 + s2*s2 + s3*s3
    let r1 = (g1 - $f1 - $j11*s1 - $j12*s2 - $j13*s3)/ss
    let r2 = (g2 - $f2 - $j21*s1 - $j22*s2 - $j23*s3)/ss
    let r3 = (g3 - $f3 - $j31*s1 - $j32*s2 - $j33*s3)/ss
    let q = $j11 + r1*s1
    set j11 = "$&q"
    let q = $j12 + r1*s2
    set j12 = "$&q"
    let q = $j13 + r1*s3
    set j13 = "$&q"
    let q = $j21 + r2*s1
    set j21 = "$&q"
    let q = $j22 + r2*s2
    set j22 = "$&q"
    let q = $j23 + r2*s3
    set j23 = "$&q"
    let q = $j31 + r3*s1
    set j31 = "$&q"
    let q = $j32 + r3*s2
    set j32 = "$&q"
    let q = $j33 + r3*s3
    set j33 = "$&q"
    set x1 = $p1
    set x2 = $p2
    set x3 = $p3
    set f1 = "$&g1"
    set f2 = "$&g2"
    set f3 = "$&g3"
    set ib0 = "$&ib"
  end

  * Solve for the Newton step by Cramer's rule
  if $runs > 2
    let a11 = $j11
    let a12 = $j12
    let a13 = $j13
    let a21 = $j21
    let a22 = $j22
    let a23 = $j23
    let a31 = $j31
    let a32 = $j32
    let a33 = $j33
    let b1 = -($f1)
    let b2 = -($f2)
    let b3 = -($f3)
    let det = a11*(a22*a33 - a23*a32) - a12*(a21*a33 - a23*a31) + a13*(a21*a32 - a22*a31)
    let d1 = (b1*(a22*a33 - a23*a32) - a12*(b2*a33 - a23*b3) + a13*(b2*a32 - a22*b3))/det
    let d2 = (a11*(b2*a33 - a23*b3) - b1*(a21*a33 - a23*a31) + a13*(a21*b3 - b2*a31))/det
    let d3 = (a11*(a22*b3 - b2*a32) - a12*(a21*b3 - b2*a31) + b1*(a21*a32 - a22*a31))/det
    let dmax = abs(d1)
    if abs(d2) > dmax
      let dmax = abs(d2)
    end
    if abs(d3) > dmax
      let dmax = abs(d3)
    end

    * Take the largest net current still flowing into a pump node
    let imax = $pump_capacitance*abs($f1)
    if $pump_capacitance*abs($f2) > imax
      let imax = $pump_capacitance*abs($f2)
    end
    if $pump_capacitance*abs($f3) > imax
      let imax = $pump_capacitance*abs($f3)
    end

    * Keep the point with the least of it
    if imax < $best_a
      set best_a = "$&imax"
      set best1 = $x1
      set best2 = $x2
      set best3 = $x3
    end
    echo "pump search: step $&d1 $&d2 $&d3 V, pump current $&imax A"

    * Stop once every pump current is inside the tolerance
    if imax < $search_tolerance_a + $search_tolerance_rel*abs($ib0)
      set settled = 1
      set search_current_a = "$&imax"
      break
    end

    * Limit the step, then take the next point
    let scale = 1
    if dmax > $maxstep
      let scale = $maxstep/dmax
    end
    let q = $x1 + scale*d1
    set p1 = "$&q"
    let q = $x2 + scale*d2
    set p2 = "$&q"
    let q = $x3 + scale*d3
    set p3 = "$&q"
  end
  let q = $runs + 1
  set runs = "$&q"
  destroy all
end

* Fall back on the best point when the runs run out
if $settled = 0
  set x1 = $best1
  set x2 = $best2
  set x3 = $best3
  set search_current_a = $best_a
end
echo "pump search: settled $settled after $runs_done runs at $x1 $x2 $x3 V"
destroy all

* Print the search's figures and start the deck's run from the levels found
let q = 1e6*$battery_no_rf_a
echo "ibat_no_rf_ua = $&q"
let q = 1e9*$search_current_a
echo "search_unsettled_na = $&q"
echo "search_settled = $settled"
echo "search_runs = $runs_done"
alterparam v1_ic = $x1
alterparam v2_ic = $x2
alterparam v3_ic = $x3
reset
.endc
