model_th: T/H held values for the error model, one sample a run, DC levels, ramps and a 201.5625 MHz tone
.include blocks/bias.sp
.include blocks/clkgen.sp
.include blocks/sampler.sp
.include blocks/comparator.sp
.include blocks/sr_latch.sp

.param t0=3.2n
.param vsig_dc=0.25 vthr_dc=0.25 ramp=0 tone_amplitude=0 tone_frequency=201.5625meg tone_phase=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK GENERATOR LEAVING POWER-DOWN, THEN ONE SAMPLE AT T0
* As in th_tran, the operating point holds charged boost capacitors and open switches.
vpd pd_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
rpd pd_source pd 50
vclk clk_source 0 pulse({vdd} 0 {t0-25p} 50p 50p 9.95n 20n)
rclk clk_source clk 50

* SIGNAL AND REPLICA THROUGH 50 OHM
* A DC level, a 2 ns ramp centred 0.4 ns after clk falls, or a tone whose phase at t0 stands
* for one sample of the coherent record.
vsig sig_ramp 0 pwl(0 {vsig_dc-ramp} {t0-0.6n} {vsig_dc-ramp} {t0+1.4n} {vsig_dc+ramp} 10n {vsig_dc+ramp})
vtone sig_source sig_ramp sin(0 {tone_amplitude} {tone_frequency} 0 0 {tone_phase})
rsig sig_source vin 50
vthr thr_source 0 {vthr_dc}
rthr thr_source vthr 50

* T/H WITH ITS CLOCK GENERATOR AND THE COMPARATOR
xbias ibias vss vbp vdd vss bias
xclkgen clk pd phi phs eq lat vdd vss clkgen
xsampler vin vthr vh_sig vh_thr phi phs pd vdd vss sampler
xcmp vh_sig vh_thr outp outn vbp eq lat vdd vss comparator
xsr outp outn lat vbp cmp vdd vss sr_latch
xload load cmp vdd vss sg13g2_inv_1

* WIRE LOADS OF THE FRONT END
xw_phi phi vss cparasitic c=15f
xw_phs phs vss cparasitic c=15f
xw_eq eq vss cparasitic c=6f
xw_lat lat vss cparasitic c=8f
xw_vh_sig vh_sig vss cparasitic c=3f
xw_vh_thr vh_thr vss cparasitic c=3f
xw_vbp vbp vss cparasitic c=5f
xw_clk clk vss cparasitic c=10f
xw_vin vin vss cparasitic c=20f
xw_vthr vthr vss cparasitic c=20f

* As in th_ac, 1e10 ohm from every node helps the operating point of the extracted cells, and
* carries 100 pA at 1 V, which moves a hold node by under 10 uV in a run.
.option method=gear reltol=1e-4 rshunt=1e10

.control
set num_threads=1
save v(clk) v(vdd) v(eq) v(vin) v(sig_source) v(vh_sig) v(vh_thr) v(xsampler.phs_n) v(xsampler.xsig.boost)

* RUN TABLE
* The model bench replaces these lines with its own table. One entry a run: signal level,
* threshold level, ramp slope in V/ns, tone amplitude and tone phase in degrees.
compose sig_levels values 0.1 0.25 0.4
compose thr_levels values 0.4 0.25 0.1
compose slopes values 0 0 0
compose amplitudes values 0 0 0
compose phases values 0 0 0
* END RUN TABLE

let runs = length(sig_levels)
let run = 0
while run lt runs
  let level = sig_levels[run]
  let threshold = thr_levels[run]
  let slope = slopes[run]
  let amplitude = amplitudes[run]
  let phase = phases[run]
  alterparam vsig_dc = $&level
  alterparam vthr_dc = $&threshold
  alterparam ramp = $&slope
  alterparam tone_amplitude = $&amplitude
  alterparam tone_phase = $&phase
  reset
  tran 5p 4.4n 0 5p

  * EDGES
  let half_supply = v(vdd)[0] / 2
  let drive = v(xsampler.xsig.boost) - v(vin)
  let clk_fall = -1
  let phs_fall = -1
  let gate_fall = -1
  let phs_rise = -1
  let eq_fall = -1
  meas tran clk_fall when v(clk)=$&half_supply fall=1
  meas tran phs_fall when v(xsampler.phs_n)=$&half_supply fall=1
  meas tran gate_fall when drive=$&half_supply fall=1
  meas tran phs_rise when v(xsampler.phs_n)=$&half_supply rise=1 td=$&phs_fall
  meas tran eq_fall when v(eq)=$&half_supply fall=1
  if clk_fall lt 0 | phs_fall lt 0 | gate_fall lt 0 | phs_rise lt 0 | eq_fall lt 0
    echo "error: edge missing in run $&run"
    quit 1
  end

  * HELD VALUES, READ AS EQ STARTS TO OPEN
  * clkgen opens eq only once the bottom plates have settled, so the held values are final here.
  let eq_high = v(vdd)[0] * 0.9
  let t_read = -1
  meas tran t_read when v(eq)=$&eq_high fall=1 td=$&phs_fall
  if t_read lt 0
    echo "error: eq edge missing in run $&run"
    quit 1
  end
  let held_sig = -1
  let held_thr = -1
  meas tran held_sig find v(vh_sig) at=$&t_read
  meas tran held_thr find v(vh_thr) at=$&t_read

  * SOURCE AT THE BOTTOM-PLATE INSTANT, AND THE TRACKING LAG 0.1 NS BEFORE CLK FALLS
  let t_lag = clk_fall - 0.1e-9
  let source_bp = -1
  let source_lag = -1
  let pin_lag = -1
  let hold_lag = -1
  meas tran source_bp find v(sig_source) at=$&phs_fall
  meas tran source_lag find v(sig_source) at=$&t_lag
  meas tran pin_lag find v(vin) at=$&t_lag
  meas tran hold_lag find v(vh_sig) at=$&t_lag
  if held_sig lt 0 | held_thr lt 0 | source_bp lt -0.5 | hold_lag lt -0.5
    echo "error: value missing in run $&run"
    quit 1
  end
  echo "row $&run $&clk_fall $&phs_fall $&gate_fall $&phs_rise $&eq_fall $&held_sig $&held_thr $&source_bp $&source_lag $&pin_lag $&hold_lag"

  * The run's plot is dropped, so the counter returns to the const plot through a string.
  set run = "$&run"
  destroy all
  let run = $run + 1
end
.endc

.end
