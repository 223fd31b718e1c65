decision: clk falling to cmp at 1 mV overdrive after a full-scale opposite input, held common mode 0.1 and 0.4 V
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
save v(clk) v(cmp) v(vdd)
let worst = 0

* Results leave each run through string variables, so every let below lives in the const plot.
* TRIP POINT AT EACH COMMON MODE, THEN ONE CASE FOR EACH POLARITY
foreach cm 0.1 0.4
  let common = $cm
  let low = -10e-3
  let high = 10e-3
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
  let trip_mv = trip * 1e3
  echo "trip_mv_$cm = $&trip_mv"

  * The opposite level ends 30 ps before clk falls at the pin, and the T/H settles during the clkgen delay.
  * Where the opposite full scale would leave the input range, the threshold takes it instead.
  foreach direction 1 -1
    let target = common + trip + $direction * 1e-3
    let opposite = common + trip - $direction * 0.3
    let threshold_before = common
    if opposite lt 0.09
      let opposite = target
      let threshold_before = 0.4
    end
    if opposite gt 0.41
      let opposite = target
      let threshold_before = 0.1
    end
    alter @vsig[pwl] = [ 0 $&opposite 20.92e-9 $&opposite 20.97e-9 $&target 1e-6 $&target ]
    alter @vthr[pwl] = [ 0 $&threshold_before 20.92e-9 $&threshold_before 20.97e-9 $&common 1e-6 $&common ]
    tran 5p 24n 0 20p
    let half = v(vdd)[0] / 2
    meas tran clk_edge when v(clk)=$&half fall=2
    if $direction gt 0
      meas tran cmp_edge when v(cmp)=$&half rise=1 from=21n
    else
      meas tran cmp_edge when v(cmp)=$&half fall=1 from=21n
    end
    let delay = cmp_edge - clk_edge
    set delay = "$&delay"
    destroy all
    let delay = $delay
    if delay gt worst
      let worst = delay
    end
  end
end

let t_decide_ns = worst * 1e9
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
