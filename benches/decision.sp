decision: clk falling to cmp at a held difference 1 mV each side of the trip point, after a full-scale opposite input and decision, held common mode 0.1 and 0.4 V
.include blocks/forhold.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK THROUGH 50 OHM: SAMPLES AT 1 NS AND 21 NS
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
save v(clk) v(cmp) v(vdd) v(xdut.vh_sig) v(xdut.vh_thr) v(xdut.eq)
let worst = 0
let worst_held = 0
let least_held = 1
let window = 6e-3

* Results leave each run through string variables, so every let below lives in the const plot.
foreach cm 0.1 0.4
  let common = $cm

  * ESTIMATE FROM ONE SAMPLE AFTER THE OPERATING POINT
  let low = -10e-3
  let high = 10e-3
  repeat 8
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
  let estimate = (low + high) / 2

  * TRIP POINT AND CASE FOR EACH POLARITY
  * The first sample takes the opposite full scale, so the previous decision is opposite too, and the
  * level steps to the searched one 30 ps before clk falls at the pin. Where the opposite full scale
  * would leave the input range, the threshold takes it instead. The search and the case differ in
  * the searched level alone.
  foreach direction 1 -1
    let sign = $direction
    let opposite = common + estimate - sign * 0.3
    let threshold_before = common
    let swap = (opposite lt 0.09) | (opposite gt 0.41)
    if swap
      let threshold_before = common + sign * 0.3
    end
    let low = estimate - window
    let high = estimate + window
    let held_below = 1
    let held_above = 1
    let step = 0
    while step le 8
      if step lt 8
        let middle = (low + high) / 2
      else
        let middle = (low + high) / 2 + sign * 1e-3
      end
      let level = common + middle
      let first = level
      if swap eq 0
        let first = opposite
      end
      alter @vsig[pwl] = [ 0 $&first 20.92e-9 $&first 20.97e-9 $&level 1e-6 $&level ]
      alter @vthr[pwl] = [ 0 $&threshold_before 20.92e-9 $&threshold_before 20.97e-9 $&common 1e-6 $&common ]
      tran 5p 24.5n 0 20p
      let half = v(vdd)[0] / 2
      let held = v(xdut.vh_sig) - v(xdut.vh_thr)
      let clk_edge = -1
      let eq_edge = -1
      let first_cmp = -1
      meas tran clk_edge when v(clk)=$&half fall=2
      meas tran eq_edge when v(xdut.eq)=$&half fall=1 from=21n
      meas tran first_cmp find v(cmp) at=20.9n
      if clk_edge lt 0 | eq_edge lt 0
        echo "error: clk or eq edge missing at $cm V, direction $direction"
        quit 1
      end
      if (first_cmp gt half) eq (sign gt 0)
        echo "error: the first sample's decision is not opposite at $cm V, direction $direction"
        quit 1
      end
      let held_eq = 1
      meas tran held_eq find held at=$&eq_edge
      meas tran q find v(cmp) at=24.4n
      let above = q gt half
      let cmp_edge = -1
      if step eq 8
        if sign gt 0
          meas tran cmp_edge when v(cmp)=$&half rise=1 from=21n
        else
          meas tran cmp_edge when v(cmp)=$&half fall=1 from=21n
        end
        if cmp_edge lt 0
          echo "error: no decision at 1 mV beyond the trip point at $cm V, direction $direction"
          quit 1
        end
      end
      set above = "$&above"
      set held_eq = "$&held_eq"
      set delay = "$&cmp_edge $&clk_edge"
      destroy all
      if step lt 8
        if $above
          let high = middle
          let held_above = $held_eq
        else
          let low = middle
          let held_below = $held_eq
        end
      end
      let step = step + 1
    end

    * The trip point is the search's last interval, whose ends held both verdicts.
    let trip = (low + high) / 2
    if abs(trip - estimate) gt 0.99 * window | held_below eq 1 | held_above eq 1
      echo "error: trip point at $cm V, direction $direction outside +/- 6 mV of the estimate"
      quit 1
    end
    let edges = vector(2)
    compose edges values $delay
    let delay = edges[0] - edges[1]
    let held_trip = (held_below + held_above) / 2
    let held_case = $held_eq
    let overdrive_mv = (held_case - held_trip) * 1e3
    let trip_mv = trip * 1e3
    let estimate_mv = estimate * 1e3
    let held_trip_mv = held_trip * 1e3
    let delay_ns = delay * 1e9
    echo "case $cm V, direction $direction: trip $&trip_mv mV (one-sample estimate $&estimate_mv mV), held at trip $&held_trip_mv mV, held beyond trip $&overdrive_mv mV, clk to cmp $&delay_ns ns"
    if sign * overdrive_mv lt 0.5
      echo "error: held difference $&overdrive_mv mV has the wrong sign or size at $cm V, direction $direction"
      quit 1
    end
    if abs(overdrive_mv) lt least_held
      let least_held = abs(overdrive_mv)
    end
    if delay gt worst
      let worst = delay
      let worst_held = abs(overdrive_mv)
    end
  end
end

let t_decide_ns = worst * 1e9
let held_difference_mv = worst_held
let held_difference_min_mv = least_held
echo "t_decide_ns = $&t_decide_ns"
echo "held_difference_mv = $&held_difference_mv"
echo "held_difference_min_mv = $&held_difference_min_mv"
.endc
.end
