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
let index = 0

* BISECTION ON VIN AT EACH COMMON MODE
* Results leave each run through string variables, so every let below lives in the const plot.
foreach cm 0.1 0.25 0.4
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
  let offsets[index] = (low + high) / 2
  let index = index + 1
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
