model_preamp: preamplifier trip point against common mode, eq open and lat low, for the error model

.include blocks/comparator.sp
.include blocks/bias.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref 0 ib 10u
rref ib 0 1meg
cref ib 0 1p
xbias ib 0 vbp vdd 0 bias

* INPUTS THROUGH 50 OHM
vsig sig 0 0.25
vthr thr 0 0.25
rsig sig inp 50
rthr thr inn 50

* CLOCKS HELD
veq eqc 0 0
vlat lat 0 0

xc inp inn outp outn vbp eqc lat vdd 0 comparator

.control
set num_threads=1

* The trip point is the differential input at which the outputs cross, swept upward only
* because the preamplifier's hysteresis is below 1 uV (preamp_dc). The crossing is interpolated
* between 100 uV steps; over one step the transfer departs from its chord by well under 1 uV.
foreach cm 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  alter vthr dc = $cm
  let low = $cm - 0.03
  let high = $cm + 0.03
  dc vsig $&low $&high 100u
  let vd = v(inp) - v(inn)
  let vo = v(outp) - v(outn)
  let trip = 1
  meas dc trip find vd when vo=0 cross=1
  if abs(trip) gt 0.029
    echo "error: no trip point within 30 mV at $cm V"
    quit 1
  end
  echo "row $cm $&trip"
  destroy all
end
.endc

.end
