offset: comparator trip point referred to vin and vthr at common mode 0.1, 0.25 and 0.4 V
.include blocks/forhold.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK THROUGH 50 OHM: ONE SAMPLE AT 1 NS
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
save v(cmp) v(vdd)
let window = 50e-3
let offsets = vector(3)

* BISECTION ON VIN AT EACH COMMON MODE
* The trip point at 0.25 V is searched over +/- 50 mV in 12 steps (0.024 mV). Those at 0.1 and
* 0.4 V are searched over +/- 3 mV about it, twice the row's 1.5 mV shift, in 8 steps (0.023 mV);
* one that ends at that window's edge is searched again over +/- 50 mV in 12 steps.
* Results leave each run through string variables, so every let below lives in the const plot.
let center = 0
let span = window
let steps = 12
foreach cm 0.25 0.1 0.4
  let common = $cm
  let searching = 1
  while searching
    let low = center - span
    let high = center + span
    let step = 0
    while step lt steps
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
      let step = step + 1
    end
    let trip = (low + high) / 2
    let searching = 0
    if (span lt window) & (abs(trip - center) gt 0.99 * span)
      echo "offset: trip point at $cm V beyond +/- 3 mV of the one at 0.25 V, searched again over +/- 50 mV"
      let center = 0
      let span = window
      let steps = 12
      let searching = 1
    end
  end
  let index = 1
  if common lt 0.2
    let index = 0
  end
  if common gt 0.3
    let index = 2
  end
  let offsets[index] = trip
  let center = offsets[1]
  let span = 3e-3
  let steps = 8
end

* An offset at the edge of the search window was not found.
let edge = vecmax(abs(offsets)) gt 0.99 * window
if edge eq 0
  let offset_mv = offsets[1] * 1e3
  let shift_mv = (vecmax(offsets) - vecmin(offsets)) * 1e3
  let bow_mv = (offsets[1] - (offsets[0] + offsets[2]) / 2) * 1e3
  let offset_low_mv = offsets[0] * 1e3
  let offset_high_mv = offsets[2] * 1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_low_mv = $&offset_low_mv"
  echo "offset_high_mv = $&offset_high_mv"
  echo "shift_mv = $&shift_mv"
  echo "bow_mv = $&bow_mv"
else
  echo "offset: trip point outside +/- 50 mV"
end
.endc
.end
