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

* SETTLED: AWAKE FROM THE OPERATING POINT, THIRD SAMPLE AT 41 NS
* The operating point leaves the boost capacitors at a level set by leakage, so the first sample
* after it is not the sampler's steady state. Two hold phases recharge both boost capacitors.
* Results leave each run through string variables, so every let below lives in the const plot.
let low = -50e-3
let high = 50e-3
repeat 12
  let middle = (low + high) / 2
  let level = common + middle
  alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
  tran 5p 44n 0 20p
  let half = v(vdd)[0] / 2
  let supply = v(vdd)[0]
  set vdd_level = "$&supply"
  meas tran q find v(cmp) at=43.9n
  let above = q gt half
  set above = "$&above"
  destroy all
  if $above
    let high = middle
  else
    let low = middle
  end
end
let settled = (low + high) / 2

* AT READY: PD FALLS AT 9 NS, CLK FALLS EVERY 20 NS FROM 10 NS
* With pd falling in the clk-high phase the synchroniser takes the edge at 10 ns and ready
* rises on the edge at 250 ns (wakeup bench: 12 clocks). The controller first reads dout with
* ready high on the rising edge at 260 ns, when it holds the decision of the sample at 250 ns,
* so that decision is judged. pd falls 1 ns before the first edge, the least settling time
* for that ready.
alter @vclk[pulse] = [ $vdd_level 0 10e-9 50e-12 50e-12 9.95e-9 20e-9 ]
alter @vpd[pwl] = [ 0 $vdd_level 9e-9 $vdd_level 9.05e-9 0 1e-6 0 ]
let low = settled - 3e-3
let high = settled + 3e-3
repeat 7
  let middle = (low + high) / 2
  let level = common + middle
  alter @vsig[pwl] = [ 0 $&level 1e-6 $&level ]
  tran 10p 253.5n 0 100p
  let half = v(vdd)[0] / 2
  meas tran q find v(cmp) at=253.4n
  let above = q gt half
  set above = "$&above"
  destroy all
  if $above
    let high = middle
  else
    let low = middle
  end
end
let at_ready = (low + high) / 2

* A trip point at the edge of either search window was not found.
let found = (abs(settled) lt 49.5e-3) & (abs(at_ready - settled) lt 2.97e-3)
if found
  let offset_error_mv = abs(at_ready - settled) * 1e3
  let settled_mv = settled * 1e3
  echo "settled_offset_mv = $&settled_mv"
  echo "offset_error_mv = $&offset_error_mv"
else
  echo "wakeup_offset: trip point outside the search window"
end
.endc
.end
