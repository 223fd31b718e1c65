decision_overdrive: clk falling to cmp against overdrive after a full-scale opposite input, held common mode 0.25 V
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

* TRIP POINT AT 0.25 V
* Results leave each run through string variables, so every let below lives in the const plot.
let common = 0.25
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

* RISING DECISION AFTER A FULL-SCALE LOW INPUT, AT EACH OVERDRIVE
foreach microvolts 300 1000 3000 10000 30000
  let target = common + trip + $microvolts * 1e-6
  let opposite = common + trip - 0.15
  alter @vsig[pwl] = [ 0 $&opposite 20.92e-9 $&opposite 20.97e-9 $&target 1e-6 $&target ]
  alter @vthr[pwl] = [ 0 $&common 1e-6 $&common ]
  tran 5p 24n 0 20p
  let half = v(vdd)[0] / 2
  let clk_edge = -1
  let cmp_edge = -1
  meas tran clk_edge when v(clk)=$&half fall=2
  meas tran cmp_edge when v(cmp)=$&half rise=1 from=21n
  if clk_edge lt 0 | cmp_edge lt 0
    echo "error: no decision at $microvolts uV"
    quit 1
  end
  let delay_ns = (cmp_edge - clk_edge) * 1e9
  echo "t_decide_{$microvolts}uv_ns = $&delay_ns"
  destroy all
end
.endc
.end
