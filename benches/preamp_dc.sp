preamp_dc: comparator preamplifier swept up and down with eq open and lat low

.include blocks/comparator.sp
.include blocks/bias.sp

.param vcm=0.25

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ib 10u
rref ib 0 1meg
cref ib 0 1p
xbias ib 0 vbp vdd 0 bias

* INPUTS THROUGH 50 OHM
vsig sig 0 {vcm}
vthr thr 0 {vcm}
rsig sig inp 50
rthr thr inn 50

* CLOCKS HELD
veq eqc 0 0
vlat lat 0 0

xc inp inn outp outn vbp eqc lat vdd 0 comparator

.control
set num_threads=1
let bad = 0

op
let gm_diode = @n.xc.xpre.xda.nsg13_lv_nmos[gm]
let gm_cross = @n.xc.xlat.xxa.nsg13_lv_nmos[gm]
let ratio = gm_cross / gm_diode
set ratio = $&ratio

* UP SWEEP
dc vsig 0.22 0.28 20u
let x_up = 1e9
let gain_up = 0
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let slope = deriv(vo) / deriv(vd)
meas dc x_up find vd when vo=0 cross=1
meas dc gain_up find slope when vo=0 cross=1
set x_up = $&x_up
set gain_up = $&gain_up

* DOWN SWEEP
dc vsig 0.28 0.22 -20u
let x_down = -1e9
let vd = v(inp) - v(inn)
let vo = v(outp) - v(outn)
meas dc x_down find vd when vo=0 cross=1
let x_up = $x_up
let gain_up = $gain_up

* The sentinels stay if a crossing is missing, and the figures are then withheld.
if abs(x_up) gt 0.03
  let bad = 1
end
if abs(x_down) gt 0.03
  let bad = 1
end
if gain_up le 0
  let bad = 1
end

if bad = 0
  let hyst = 1000 * abs(x_up - x_down)
  echo hysteresis_mv = $&hyst
  echo gain = $&gain_up
  echo gm_ratio = $ratio
else
  echo preamp_dc: zero crossing or gain not found
end
.endc
.end
