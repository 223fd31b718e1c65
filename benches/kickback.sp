kickback: held difference from eq opening to lat and to the SR stage's firing at 1 mV, and the hold nodes' step after the decision
.include blocks/forhold.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK THROUGH 50 OHM: ONE SAMPLE AT 1 NS, TRACK AGAIN FROM 11 NS
vclk clk_src 0 pulse({vdd} 0 1n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vpd pd 0 0

* INPUTS THROUGH 50 OHM, SET BY THE CONTROL LOOP
vsig vin_src 0 pwl(0 0.25 1u 0.25)
rsig vin_src vin 50
vthr vthr_src 0 pwl(0 0.25 1u 0.25)
rthr vthr_src vthr 50

* FRONT END, LOADED BY ONE LOGIC INPUT
xdut vin vthr ibias clk pd cmp vdd 0 frontend
xload load cmp vdd vdd 0 sg13g2_and2_1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(cmp) v(vdd) v(xdut.vh_sig) v(xdut.vh_thr) v(xdut.eq) v(xdut.lat) v(xdut.xsr.fire)
let window = 10e-3
let worst_change = 0
let worst_fire = 0
let worst_step = 0
let cases = 0

* The trip point and the cases use the same first sample after the operating point, so the state
* that leakage leaves on the boost capacitors is common to both. Each bisection step's verdict
* leaves its run through a string variable.
* TRIP POINT AT EACH COMMON MODE
foreach cm 0.1 0.4
  let common = $cm
  let low = -window
  let high = window
  repeat 12
    let middle = (low + high) / 2
    let level = common + middle
    alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
    alter @vthr[pwl] = [ 0 $&common 1e-6 $&common ]
    tran 5p 4n 0 20p
    let half = v(vdd)[0] / 2
    meas tran q find v(cmp) at=3.9n
    let above = q gt half
    set above = "$&above"
    destroy all
    if $above
      let high = middle
    else
      let low = middle
    end
  end
  let trip = (low + high) / 2
  if abs(trip) gt 0.99 * window
    echo "error: kickback trip point at $cm V outside +/- 10 mV"
    quit 1
  end
  let trip_mv = trip * 1e3
  echo "trip_mv_$cm: $&trip_mv"

  * ONE MILLIVOLT EACH SIDE OF THE TRIP POINT
  let against_lat = 0
  let against_fire = 0
  let common_lat = 0
  let common_fire = 0
  foreach direction 1 -1
    let level = common + trip + $direction * 1e-3
    alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
    tran 5p 11.2n 0 20p
    let half = v(vdd)[0] / 2

    * EDGES
    let eq_edge = -1
    let lat_edge = -1
    let fire_edge = -1
    let track_edge = -1
    meas tran eq_edge when v(xdut.eq)=$&half fall=1
    meas tran lat_edge when v(xdut.lat)=$&half rise=1
    meas tran fire_edge when v(xdut.xsr.fire)=$&half rise=1
    meas tran track_edge when v(clk)=$&half rise=1
    if eq_edge lt 0 | lat_edge lt 0 | track_edge lt 0
      echo "error: eq, lat or clk edge missing at $cm V, direction $direction"
      quit 1
    end
    if fire_edge lt 0
      echo "error: net fire of the SR stage is missing or never rises at $cm V, direction $direction"
      quit 1
    end
    if eq_edge ge lat_edge | lat_edge ge fire_edge | fire_edge ge track_edge
      echo "error: eq, lat, fire and clk edges out of order at $cm V, direction $direction"
      quit 1
    end

    * HELD DIFFERENCE AT EQ, LAT AND FIRE
    let held = v(xdut.vh_sig) - v(xdut.vh_thr)
    let held_eq = 1
    let held_lat = 1
    let held_fire = 1
    meas tran held_eq find held at=$&eq_edge
    meas tran held_lat find held at=$&lat_edge
    meas tran held_fire find held at=$&fire_edge
    if held_eq eq 1 | held_lat eq 1 | held_fire eq 1
      echo "error: held difference not read at $cm V, direction $direction"
      quit 1
    end

    * STEP ON EACH HOLD NODE FROM LAT TO CLK RISING
    let sig_lat = -1
    let thr_lat = -1
    let sig_top = -1
    let sig_bottom = -1
    let thr_top = -1
    let thr_bottom = -1
    meas tran sig_lat find v(xdut.vh_sig) at=$&lat_edge
    meas tran thr_lat find v(xdut.vh_thr) at=$&lat_edge
    meas tran sig_top max v(xdut.vh_sig) from=$&lat_edge to=$&track_edge
    meas tran sig_bottom min v(xdut.vh_sig) from=$&lat_edge to=$&track_edge
    meas tran thr_top max v(xdut.vh_thr) from=$&lat_edge to=$&track_edge
    meas tran thr_bottom min v(xdut.vh_thr) from=$&lat_edge to=$&track_edge
    if sig_lat lt 0 | thr_lat lt 0 | sig_top lt 0 | sig_bottom lt 0 | thr_top lt 0 | thr_bottom lt 0
      echo "error: hold node not read after lat at $cm V, direction $direction"
      quit 1
    end
    let step_sig = max(sig_top - sig_lat, sig_lat - sig_bottom)
    let step_thr = max(thr_top - thr_lat, thr_lat - thr_bottom)

    * DECISION
    let decided = -1
    meas tran decided find v(cmp) at=$&track_edge
    let right = (decided gt half) eq ($direction gt 0)
    if right eq 0
      echo "error: wrong decision at 1 mV, $cm V, direction $direction"
      quit 1
    end

    let held_eq_mv = held_eq * 1e3
    let change_mv = (held_lat - held_eq) * 1e3
    let change_fire_mv = (held_fire - held_eq) * 1e3
    let step_sig_mv = step_sig * 1e3
    let step_thr_mv = step_thr * 1e3
    let lat_ps = (lat_edge - eq_edge) * 1e12
    let fire_ps = (fire_edge - lat_edge) * 1e12
    echo "case $cm V, direction $direction: held at eq $&held_eq_mv mV, to lat $&change_mv mV, to fire $&change_fire_mv mV, step vh_sig $&step_sig_mv mV, vh_thr $&step_thr_mv mV, eq to lat $&lat_ps ps, lat to fire $&fire_ps ps"

    * The accumulators live in the const plot, so they outlast destroy all.
    let worst_change = max(worst_change, abs(change_mv))
    let worst_fire = max(worst_fire, abs(change_fire_mv))
    let worst_step = max(worst_step, max(step_sig_mv, step_thr_mv))
    let sign = $direction
    let against_lat = against_lat - sign * change_mv / 2
    let against_fire = against_fire - sign * change_fire_mv / 2
    let common_lat = common_lat + change_mv / 2
    let common_fire = common_fire + change_fire_mv / 2
    let cases = cases + 1
    destroy all
  end

  * The part that flips with the decision works against the held difference, and the rest is a
  * shift of the trip point that both polarities share.
  echo "split at $cm V: against the held difference $&against_lat mV at lat, $&against_fire mV at fire; common to both polarities $&common_lat mV at lat, $&common_fire mV at fire"
end

if cases ne 4
  echo "error: kickback ran $&cases of 4 cases"
  quit 1
end
echo "held_change_mv = $&worst_change"
echo "held_change_fire_mv: $&worst_fire"
echo "post_step_mv = $&worst_step"
.endc
.end
