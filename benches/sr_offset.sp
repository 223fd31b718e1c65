sr_offset: SR stage offset against the latch gain at its firing point, referred to the comparator input
.include blocks/comparator.sp
.include blocks/bias.sp
.include blocks/sr_latch.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ib 10u
rref ib 0 1meg
cref ib 0 1p
xbias ib 0 vbp vdd 0 bias
iref_b 0 ib_b 10u
rref_b ib_b 0 1meg
cref_b ib_b 0 1p
xbias_b ib_b 0 vbp_b vdd 0 bias

* PHASES
* eq opens at 0.3 ns and lat rises 0.47 ns later, near the slow corners' spacing in the macro.
veq eq 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)
vlat lat 0 pwl(0 0 0.78n 0 0.82n {vdd})

* COMPARATOR AND SR STAGE
* Held inputs through 50 ohm, set by the control loop.
vsig sig 0 0.25
vthr thr 0 0.25
rsig sig inp 50
rthr thr inn 50
xc inp inn outp outn vbp eq lat vdd 0 comparator
xsr outp outn lat vbp q vdd 0 sr_latch
cw_outp outp 0 2f
cw_outn outn 0 2f
cw_q q 0 5f
xload load q vdd vdd 0 sg13g2_and2_1

* SR STAGE COPIES ON IDEAL INPUTS
* Ten copies share one bias and common mode. Each has its own difference source and its own
* mismatch, drawn by the control block.
vcm_b cm_b 0 0.4
vp1 ip1 cm_b 0
vn1 cm_b in1 0
xs1 ip1 in1 lat vbp_b q1 vdd 0 sr_latch
c1 q1 0 7f
vp2 ip2 cm_b 0
vn2 cm_b in2 0
xs2 ip2 in2 lat vbp_b q2 vdd 0 sr_latch
c2 q2 0 7f
vp3 ip3 cm_b 0
vn3 cm_b in3 0
xs3 ip3 in3 lat vbp_b q3 vdd 0 sr_latch
c3 q3 0 7f
vp4 ip4 cm_b 0
vn4 cm_b in4 0
xs4 ip4 in4 lat vbp_b q4 vdd 0 sr_latch
c4 q4 0 7f
vp5 ip5 cm_b 0
vn5 cm_b in5 0
xs5 ip5 in5 lat vbp_b q5 vdd 0 sr_latch
c5 q5 0 7f
vp6 ip6 cm_b 0
vn6 cm_b in6 0
xs6 ip6 in6 lat vbp_b q6 vdd 0 sr_latch
c6 q6 0 7f
vp7 ip7 cm_b 0
vn7 cm_b in7 0
xs7 ip7 in7 lat vbp_b q7 vdd 0 sr_latch
c7 q7 0 7f
vp8 ip8 cm_b 0
vn8 cm_b in8 0
xs8 ip8 in8 lat vbp_b q8 vdd 0 sr_latch
c8 q8 0 7f
vp9 ip9 cm_b 0
vn9 cm_b in9 0
xs9 ip9 in9 lat vbp_b q9 vdd 0 sr_latch
c9 q9 0 7f
vp10 ip10 cm_b 0
vn10 cm_b in10 0
xs10 ip10 in10 lat vbp_b q10 vdd 0 sr_latch
c10 q10 0 7f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(lat) v(outp) v(outn) v(xsr.fire) v(xs1.fire) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
let bad = 0
let vd = 0.1e-3
let window = 200e-3
let copies = 10

* MISMATCH OF THE COPIES
* Threshold and mobility factor of every device that touches the clocked stage's internal
* nodes, drawn with the kit's own mismatch coefficients (PMOS 2.2 mV um and 0.33 % um,
* NMOS 3.9 mV um and 0.5 % um). The draws follow the run's own fixed seed.
foreach k 1 2 3 4 5 6 7 8 9 10
  foreach dev xtl xia xib xca xcb xbap xbbp
    let area = @n.xs{$k}.{$dev}.nsg13_lv_pmos[w] * @n.xs{$k}.{$dev}.nsg13_lv_pmos[l] * 1e12
    let shift = 2.2e-3 / sqrt(area) * sgauss(0)
    let factor = 1 + 3.3e-3 / sqrt(area) * sgauss(0)
    alter @n.xs{$k}.{$dev}.nsg13_lv_pmos[delvto] = $&shift
    alter @n.xs{$k}.{$dev}.nsg13_lv_pmos[factuo] = $&factor
  end
  foreach dev xna xnb xrsa xrsb xrda xrdb xban xbbn
    let area = @n.xs{$k}.{$dev}.nsg13_lv_nmos[w] * @n.xs{$k}.{$dev}.nsg13_lv_nmos[l] * 1e12
    let shift = 3.9e-3 / sqrt(area) * sgauss(0)
    let factor = 1 + 5e-3 / sqrt(area) * sgauss(0)
    alter @n.xs{$k}.{$dev}.nsg13_lv_nmos[delvto] = $&shift
    alter @n.xs{$k}.{$dev}.nsg13_lv_nmos[factuo] = $&factor
  end
end

* Results of each run update vectors made here in the const plot before the first run.
let tau_worst = 0
let fire_least = 1
let latch_gain_least = 1e9
let gain_least = 1e9
let gain_cm = 0
let cm_fire = 0
let dlat_p = 0
let dfire_p = 0
let da_p = 0
let db_p = 0
let tlat = 0
let tfire = 0
let worst_referred = 0
let worst_sigma = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let low$k = 0
  let high$k = 0
end

foreach cm 0.1 0.25 0.4

  * GAIN TO THE LATCH NODES AT FIRE
  * The same small input of each sign, so that the comparator's own offset drops out of the
  * difference. The latch's time constant is read from 0.4 to 0.7 ns after lat, once its common
  * mode has settled from the lat edge, and apart from the firing point, which may come earlier.
  foreach sign 1 -1
    let high_side = $cm + $sign * vd / 2
    let low_side = $cm - $sign * vd / 2
    alter vsig dc = $&high_side
    alter vthr dc = $&low_side
    tran 2p 1.7n 0 10p
    let half = v(vdd)[0] / 2
    let d = v(outp) - v(outn)
    let cmode = (v(outp) + v(outn)) / 2
    * A failed meas leaves its vector as it was, so each edge starts at -1 and is checked.
    let t_lat = -1
    let t_fire = -1
    meas tran t_lat when v(lat)=$&half rise=1
    meas tran t_fire when v(xsr.fire)=$&half rise=1
    if t_lat lt 0 | t_fire lt 0
      echo "error: lat or fire edge not found at held common mode $cm V, sign $sign"
      let bad = 1
    end
    let ta = t_lat + 0.4e-9
    let tb = t_lat + 0.7e-9
    meas tran d_lat find d at=$&t_lat
    meas tran d_fire find d at=$&t_fire
    meas tran d_a find d at=$&ta
    meas tran d_b find d at=$&tb
    meas tran c_fire find cmode at=$&t_fire
    if $sign gt 0
      let dlat_p = d_lat
      let dfire_p = d_fire
      let da_p = d_a
      let db_p = d_b
    else
      let tlat = t_lat
      let tfire = t_fire
      let dlat_p = dlat_p - d_lat
      let dfire_p = dfire_p - d_fire
      let da_p = da_p - d_a
      let db_p = db_p - d_b
      let cm_fire = c_fire
    end
    destroy all
  end
  if da_p le 0
    echo "error: no latch growth at held common mode $cm V"
    let bad = 1
  end
  if db_p le da_p
    echo "error: no latch growth at held common mode $cm V"
    let bad = 1
  end
  if bad = 0
    let tau = 0.3e-9 / ln(db_p / da_p)
    let gain = dfire_p / (2 * vd)
    let latch_gain = dfire_p / dlat_p
    let fire = tfire - tlat
    echo "held common mode $cm V: tau $&tau s, fire $&fire s after lat, latch gain $&latch_gain, gain $&gain, latch common mode $&cm_fire V"
    let tau_worst = max(tau_worst, tau)
    let fire_least = min(fire_least, fire)
    let latch_gain_least = min(latch_gain_least, latch_gain)
  end

  * SR STAGE OFFSET AT THE LATCH COMMON MODE AT FIRE
  * Bisection on each copy's own input difference at once. A copy resolves slowly near its
  * trip point, so q is read at 3.6 ns, and a first run at the full window must put every copy
  * high.
  alter vcm_b dc = $&cm_fire
  foreach k 1 2 3 4 5 6 7 8 9 10
    let middle = window / 2
    alter vp$k dc = $&middle
    alter vn$k dc = $&middle
  end
  tran 2p 3.6n 0 10p
  let last = length(time) - 1
  foreach k 1 2 3 4 5 6 7 8 9 10
    if v(q$k)[last] lt 0.9 * v(vdd)[0]
      let qk = v(q$k)[last]
      echo "error: copy $k gives q = $&qk V on the full window at held common mode $cm V"
      let bad = 1
    end
  end
  destroy all
  foreach k 1 2 3 4 5 6 7 8 9 10
    let low$k = -window
    let high$k = window
  end
  repeat 12
    foreach k 1 2 3 4 5 6 7 8 9 10
      let middle = (low$k + high$k) / 4
      alter vp$k dc = $&middle
      alter vn$k dc = $&middle
    end
    tran 2p 3.6n 0 10p
    let half = v(vdd)[0] / 2
    let last = length(time) - 1
    foreach k 1 2 3 4 5 6 7 8 9 10
      let middle = (low$k + high$k) / 2
      if v(q$k)[last] gt half
        let high$k = middle
      else
        let low$k = middle
      end
    end
    destroy all
  end
  let sum = 0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let trip = (low$k + high$k) / 2
    if abs(trip) gt 0.99 * window
      echo "error: copy $k trips at the edge of the window at held common mode $cm V"
      let bad = 1
    end
    let sum = sum + trip * trip
  end
  if bad = 0
    let sigma = sqrt(sum / copies)
    let referred = sigma / gain
    echo "held common mode $cm V: SR stage offset $&sigma V rms at its inputs, $&referred V referred"
    if referred gt worst_referred
      let worst_referred = referred
      let worst_sigma = sigma
      let gain_least = gain
      let gain_cm = $cm
    end
  end
end

if bad = 0
  let latch_tau_ps = tau_worst * 1e12
  let fire_ps = fire_least * 1e12
  let sr_offset_mv = worst_sigma * 1e3
  let sr_offset_referred_mv = worst_referred * 1e3
  echo "latch_tau_ps = $&latch_tau_ps"
  echo "fire_ps = $&fire_ps"
  echo "latch_gain_fire = $&latch_gain_least"
  echo "gain_fire = $&gain_least"
  echo "sr_offset_mv = $&sr_offset_mv"
  echo "sr_offset_referred_mv = $&sr_offset_referred_mv"
  echo "worst case at held common mode $&gain_cm V"
else
  echo "sr_offset: a growth, firing edge, SR decision or SR trip point was not found"
  quit 1
end
.endc
.end
