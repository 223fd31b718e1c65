wakeup_offset: comparator trip point at the first decision read with ready high, against its settled value
.include blocks/forhold.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK AND POWER-DOWN THROUGH 50 OHM, SET BY THE CONTROL LOOP
vclk clk_src 0 pulse({vdd} 0 1n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 1u 0)
rpd pd_src pd 50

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
save v(cmp) v(vdd)
let common = 0.25
let window = 50e-3
* Results leave each run through string variables, so every let below lives in the const plot.

* ESTIMATE: FIRST SAMPLE AFTER THE OPERATING POINT, 4 NS RUNS, 12 STEPS OVER +/- 50 MV
let low = -window
let high = window
repeat 12
  let middle = (low + high) / 2
  let level = common + middle
  alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
  tran 5p 4n 0 20p
  let half = v(vdd)[0] / 2
  let supply = v(vdd)[0]
  set vdd_level = "$&supply"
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

* SETTLED: AWAKE FROM THE OPERATING POINT, THIRD SAMPLE AT 41 NS
* The operating point leaves the boost capacitors at a level set by leakage, so the first sample
* after it is not the sampler's steady state. Two hold phases recharge both boost capacitors,
* which moved the trip point by up to 0.9 mV from the estimate in CI of 2ff1336. The search spans
* 1.5 mV either side of the estimate in 7 steps (0.023 mV); one that ends at the edge of that
* window is made again over +/- 50 mV in 12 steps (0.024 mV). Both this search and the one at
* ready use the same step control (100 ps at most), so that their difference, the row's figure,
* carries none of their own.
let center = estimate
let span = 1.5e-3
let steps = 7
let searching = 1
while searching
  let low = center - span
  let high = center + span
  let step = 0
  while step lt steps
    let middle = (low + high) / 2
    let level = common + middle
    alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
    tran 10p 44n 0 100p
    let half = v(vdd)[0] / 2
    meas tran q find v(cmp) at=43.9n
    let above = q gt half
    set above = "$&above"
    destroy all
    if $above
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let settled = (low + high) / 2
  let searching = 0
  if (span lt window) & (abs(settled - center) gt 0.99 * span)
    echo "wakeup_offset: settled trip point beyond 1.5 mV of the estimate, searched again over +/- 50 mV"
    let center = 0
    let span = window
    let steps = 12
    let searching = 1
  end
end

* AT READY: PD FALLS AT 9 NS, CLK FALLS EVERY 20 NS FROM 10 NS
* With pd falling in the clk-high phase the synchroniser takes the edge at 10 ns and ready
* rises on the edge at 250 ns (wakeup bench: 12 clocks). The controller first reads dout with
* ready high on the rising edge at 260 ns, when it holds the decision of the sample at 250 ns,
* so that decision is judged. pd falls 1 ns before the first edge, the least settling time
* for that ready.
* Each run is 253.5 ns. The first is at the settled trip point, and its verdict tells on which
* side the trip point at ready lies. Runs then step away from the settled point on that side by
* 0.094, 0.19, 0.38, 0.75 and 1.5 mV until the verdict turns, and the interval so found is
* halved down to 0.094 mV; the figure is its middle. A trip point at ready within 0.094 mV of
* the settled one takes two runs. None turning within 1.5 mV, beyond the row's 1 mV, is reported
* as outside the window, with no figure.
alter @vclk[pulse] = [ $vdd_level 0 10e-9 50e-12 50e-12 9.95e-9 20e-9 ]
alter @vpd[pwl] = [ 0 $vdd_level 9e-9 $vdd_level 9.05e-9 0 1e-6 0 ]
let unit = 1.5e-3 / 16
let limit = 1.5e-3
let near = 0
let far = -1
let distance = 0
let side = 1
let first_above = -1
let runs = 0
while (far lt 0) & (distance lt 1.01 * limit)
  let level = common + settled + side * distance
  alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
  tran 10p 253.5n 0 100p
  let half = v(vdd)[0] / 2
  meas tran q find v(cmp) at=253.4n
  let above = q gt half
  set above = "$&above"
  destroy all
  let runs = runs + 1
  let above = $above
  if first_above lt 0
    let first_above = above
    if above
      let side = -1
    end
    let distance = unit
  else
    if above eq first_above
      let near = distance
      let distance = 2 * distance
    else
      let far = distance
    end
  end
end
let found = far gt 0
if found
  while far - near gt 1.01 * unit
    let middle = (near + far) / 2
    let level = common + settled + side * middle
    alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
    tran 10p 253.5n 0 100p
    let half = v(vdd)[0] / 2
    meas tran q find v(cmp) at=253.4n
    let above = q gt half
    set above = "$&above"
    destroy all
    let runs = runs + 1
    let above = $above
    if above eq first_above
      let near = middle
    else
      let far = middle
    end
  end
end

* A settled trip point beyond +/- 49.5 mV was not found, nor one at ready within 1.5 mV of it.
let found = found & (abs(settled) lt 49.5e-3)
if found
  let offset_error_mv = (near + far) / 2 * 1e3
  let settled_mv = settled * 1e3
  let estimate_mv = estimate * 1e3
  let at_ready_mv = (settled + side * (near + far) / 2) * 1e3
  let interval_mv = (far - near) * 1e3
  echo "wakeup_offset: estimate $&estimate_mv mV, settled trip $&settled_mv mV, at ready $&at_ready_mv mV (middle of a $&interval_mv mV interval, $&runs runs at ready)"
  echo "settled_offset_mv = $&settled_mv"
  echo "offset_error_mv = $&offset_error_mv"
else
  echo "wakeup_offset: trip point outside the search window (settled within 49.5 mV, at ready within 1.5 mV of it)"
end
.endc
.end
