Track-and-hold pedestal, aperture shift, 2.5 GHz loss and device voltages
.include blocks/bias.sp
.include blocks/clkgen.sp
.include blocks/sampler.sp
.include blocks/comparator.sp
.include blocks/sr_latch.sp

.param t0=3.2n
.param vsig_dc=0.25 vthr_dc=0.25 ramp=0 tone_amplitude=0 tone_frequency=2.5g tone_phase=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK GENERATOR LEAVING POWER-DOWN, THEN ONE SAMPLE AT T0
* clkgen starts in power-down, so the operating point holds charged boost capacitors and open
* switches, as after a hold. The bias is on from the start, so the comparator loads the hold
* nodes as it does in operation.
vpd pd_source 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
rpd pd_source pd 50
vclk clk_source 0 pulse({vdd} 0 {t0-25p} 50p 50p 9.95n 20n)
rclk clk_source clk 50

* SIGNAL AND REPLICA THROUGH 50 OHM
* The signal is a DC level, a ramp through it centred 0.4 ns after clk falls, or a tone.
vsig sig_ramp 0 pwl(0 {vsig_dc-ramp*0.6n} {t0-0.2n} {vsig_dc-ramp*0.6n} {t0+1n} {vsig_dc+ramp*0.6n} 10n {vsig_dc+ramp*0.6n})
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
xload load cmp vdd vdd vss sg13g2_and2_1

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

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(eq)
save v(pd) v(phi) v(phs) v(vdd) v(vh_sig) v(vh_thr) v(vin) v(vss)
save v(vthr) v(xsampler.clear) v(xsampler.off) v(xsampler.off_late) v(xsampler.off_n) v(xsampler.phs_n) v(xsampler.xdrv.clear_l) v(xsampler.xdrv.clear_m)
save v(xsampler.xdrv.off_m) v(xsampler.xdrv.phi_b) v(xsampler.xdrv.phi_c) v(xsampler.xdrv.phi_d) v(xsampler.xdrv.phi_delay) v(xsampler.xdrv.phi_late) v(xsampler.xdrv.phi_late_b) v(xsampler.xdrv.phi_t)
save v(xsampler.xdrv.phs_b) v(xsampler.xsig.base) v(xsampler.xsig.boost) v(xsampler.xsig.bottom) v(xsampler.xsig.link) v(xsampler.xsig.link_mid) v(xsampler.xsig.mid) v(xsampler.xsig.top)
save v(xsampler.xthr.base) v(xsampler.xthr.boost) v(xsampler.xthr.bottom) v(xsampler.xthr.link) v(xsampler.xthr.link_mid) v(xsampler.xthr.mid) v(xsampler.xthr.top)
let t_stop = 4.4e-9

* RUNS
* Three DC runs hold a different level in each cell. Six runs ramp the signal at 0.1 V/ns up and
* down through 0.1, 0.25 and 0.4 V with the threshold at that level, which is how the decisions
* that rebuild a waveform see the T/H. Their held difference gives the effective sampling instant
* at each level, and its slope is k. Eight runs of a 2.5 GHz tone, the threshold at 0.25 V, step
* the phase by 45 degrees, which stands for eight coherent clocks.
compose sig_levels values 0.1 0.25 0.4
compose thr_levels values 0.25 0.4 0.1
compose phases values 0 45 90 135 180 225 270 315
let slope = 0.1e9
let amplitude = 0.125
let instants = vector(6) * 0
let held = vector(8) * 0
let pedestal_mv = 0
let pedestal_diff_mv = 0
let held_min_v = 1
let held_max_v = 0
let gap_ps = 0
let t_phs_fall_ns = 0
let t_phs_rise_ns = 0
let t_eq_fall_ns = 0
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let vgb_max_v = 0
let well_forward_v = -1
let run = 0
while run lt 17
  alterparam ramp = 0
  alterparam tone_amplitude = 0
  if run lt 3
    let sig_level = sig_levels[run]
    let thr_level = thr_levels[run]
    alterparam vsig_dc = $&sig_level
    alterparam vthr_dc = $&thr_level
  end
  if run ge 3 & run lt 9
    let level = 0.1 + 0.15 * floor((run - 3) / 2)
    let run_slope = slope
    if run eq 2 * floor(run / 2)
      let run_slope = -slope
    end
    alterparam vsig_dc = $&level
    alterparam vthr_dc = $&level
    alterparam ramp = $&run_slope
  end
  if run ge 9
    let step = run - 9
    let phase = phases[step]
    alterparam vsig_dc = 0.25
    alterparam vthr_dc = 0.25
    alterparam tone_amplitude = $&amplitude
    alterparam tone_frequency = 2.5e9
    alterparam tone_phase = $&phase
  end
  reset
  tran 2p $&t_stop 0 2p

  * EDGES AND HELD VALUES
  let half_supply = v(vdd)[0] / 2
  let drive = v(xsampler.xsig.boost) - v(vin)
  let phs_fall = -1
  let gate_fall = -1
  let phs_rise = -1
  let eq_fall = -1
  meas tran phs_fall when v(xsampler.phs_n)=$&half_supply fall=1
  meas tran gate_fall when drive=$&half_supply fall=1
  meas tran phs_rise when v(xsampler.phs_n)=$&half_supply rise=1
  meas tran eq_fall when v(eq)=$&half_supply fall=1
  if phs_fall lt 0 | gate_fall lt 0 | phs_rise lt 0 | eq_fall lt 0
    echo "error: phase edge missing in run $&run"
    quit 1
  end
  let t_read = (phs_rise + eq_fall) / 2
  let held_sig = -1
  let held_thr = -1
  meas tran held_sig find v(vh_sig) at=$&t_read
  meas tran held_thr find v(vh_thr) at=$&t_read
  if held_sig lt 0 | held_thr lt 0
    echo "error: held value missing in run $&run"
    quit 1
  end
  let run_gap = (gate_fall - phs_fall) * 1e12
  let clk_fall = -1
  meas tran clk_fall when v(clk)=$&half_supply fall=1
  if clk_fall lt 0
    echo "error: clk edge missing in run $&run"
    quit 1
  end

  * DEVICE VOLTAGES OVER THE WHOLE RUN
  * Every terminal pair of every sampler device (blocks/th.sp and blocks/thdrv.sp), and each
  * junction of the PMOS whose n-well sits on the boosted top plate.
  let run_gs = 0
  let run_gd = 0
  let run_ds = 0
  let run_gb = 0
  let run_well = -1
  let run_gs = max(run_gs, vecmax(abs(v(pd) - v(vss))))
  let run_gs = max(run_gs, vecmax(abs(v(phi) - v(vdd))))
  let run_gs = max(run_gs, vecmax(abs(v(phi) - v(vss))))
  let run_gs = max(run_gs, vecmax(abs(v(phs) - v(vdd))))
  let run_gs = max(run_gs, vecmax(abs(v(phs) - v(vss))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.off))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.off_n))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.phs_n))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_b))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_c))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_d))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_delay))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_late))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_late_b))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_t))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xdrv.phs_b))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xsig.boost))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xsig.mid))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xthr.boost))))
  let run_gs = max(run_gs, vecmax(abs(v(vdd) - v(xsampler.xthr.mid))))
  let run_gs = max(run_gs, vecmax(abs(v(vh_sig) - v(xsampler.off))))
  let run_gs = max(run_gs, vecmax(abs(v(vh_sig) - v(xsampler.off_late))))
  let run_gs = max(run_gs, vecmax(abs(v(vh_thr) - v(xsampler.off))))
  let run_gs = max(run_gs, vecmax(abs(v(vh_thr) - v(xsampler.off_late))))
  let run_gs = max(run_gs, vecmax(abs(v(vin) - v(xsampler.off))))
  let run_gs = max(run_gs, vecmax(abs(v(vin) - v(xsampler.xsig.boost))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.clear))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.off))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.off_n))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.phs_n))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_b))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_c))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_d))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_late))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_late_b))))
  let run_gs = max(run_gs, vecmax(abs(v(vss) - v(xsampler.xdrv.phs_b))))
  let run_gs = max(run_gs, vecmax(abs(v(vthr) - v(xsampler.off))))
  let run_gs = max(run_gs, vecmax(abs(v(vthr) - v(xsampler.xthr.boost))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.off_n) - v(xsampler.xsig.boost))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.off_n) - v(xsampler.xsig.link_mid))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.off_n) - v(xsampler.xthr.boost))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.off_n) - v(xsampler.xthr.link_mid))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xsig.base))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xthr.base))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.xdrv.clear_l) - v(xsampler.xdrv.phi_t))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.xdrv.clear_m) - v(xsampler.xdrv.phi_delay))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.xdrv.off_m) - v(xsampler.xdrv.phi_t))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.xsig.link) - v(xsampler.xsig.top))))
  let run_gs = max(run_gs, vecmax(abs(v(xsampler.xthr.link) - v(xsampler.xthr.top))))
  let run_gd = max(run_gd, vecmax(abs(v(pd) - v(vh_sig))))
  let run_gd = max(run_gd, vecmax(abs(v(pd) - v(vh_thr))))
  let run_gd = max(run_gd, vecmax(abs(v(phi) - v(xsampler.xdrv.phi_b))))
  let run_gd = max(run_gd, vecmax(abs(v(phs) - v(xsampler.xdrv.phs_b))))
  let run_gd = max(run_gd, vecmax(abs(v(vdd) - v(xsampler.off_n))))
  let run_gd = max(run_gd, vecmax(abs(v(vdd) - v(xsampler.xsig.boost))))
  let run_gd = max(run_gd, vecmax(abs(v(vdd) - v(xsampler.xthr.boost))))
  let run_gd = max(run_gd, vecmax(abs(v(vh_sig) - v(xsampler.off))))
  let run_gd = max(run_gd, vecmax(abs(v(vh_sig) - v(xsampler.off_late))))
  let run_gd = max(run_gd, vecmax(abs(v(vh_sig) - v(xsampler.xsig.boost))))
  let run_gd = max(run_gd, vecmax(abs(v(vh_thr) - v(xsampler.off))))
  let run_gd = max(run_gd, vecmax(abs(v(vh_thr) - v(xsampler.off_late))))
  let run_gd = max(run_gd, vecmax(abs(v(vh_thr) - v(xsampler.xthr.boost))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.clear) - v(xsampler.phs_n))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.clear) - v(xsampler.xdrv.phi_delay))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.clear) - v(xsampler.xdrv.phi_t))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.clear) - v(xsampler.xsig.base))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.clear) - v(xsampler.xthr.base))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off) - v(xsampler.off_n))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off) - v(xsampler.phs_n))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off) - v(xsampler.xdrv.phi_t))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off) - v(xsampler.xsig.mid))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off) - v(xsampler.xthr.mid))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off_late) - v(xsampler.off_n))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off_n) - v(xsampler.xsig.link))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.off_n) - v(xsampler.xthr.link))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xdrv.clear_l))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xdrv.off_m))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xdrv.phs_b))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xsig.bottom))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xsig.link))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xsig.link_mid))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xthr.bottom))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xthr.link))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.phs_n) - v(xsampler.xthr.link_mid))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xdrv.clear_m) - v(xsampler.xdrv.phi_t))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xdrv.phi_b) - v(xsampler.xdrv.phi_c))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xdrv.phi_c) - v(xsampler.xdrv.phi_d))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xdrv.phi_d) - v(xsampler.xdrv.phi_t))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xdrv.phi_delay) - v(xsampler.xdrv.phi_late_b))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xdrv.phi_late) - v(xsampler.xdrv.phi_late_b))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xsig.base) - v(xsampler.xsig.boost))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xsig.boost) - v(xsampler.xsig.link))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xsig.boost) - v(xsampler.xsig.top))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xthr.base) - v(xsampler.xthr.boost))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xthr.boost) - v(xsampler.xthr.link))))
  let run_gd = max(run_gd, vecmax(abs(v(xsampler.xthr.boost) - v(xsampler.xthr.top))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.clear))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.off))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.off_late))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.off_n))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.phs_n))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_b))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_c))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_d))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_delay))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_late_b))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_t))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xdrv.phs_b))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xsig.boost))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xsig.link))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xsig.top))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xthr.boost))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xthr.link))))
  let run_ds = max(run_ds, vecmax(abs(v(vdd) - v(xsampler.xthr.top))))
  let run_ds = max(run_ds, vecmax(abs(v(vh_sig) - v(vin))))
  let run_ds = max(run_ds, vecmax(abs(v(vh_sig) - v(vss))))
  let run_ds = max(run_ds, vecmax(abs(v(vh_thr) - v(vss))))
  let run_ds = max(run_ds, vecmax(abs(v(vh_thr) - v(vthr))))
  let run_ds = max(run_ds, vecmax(abs(v(vin) - v(xsampler.xsig.base))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.off_late))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.off_n))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.phs_n))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.clear_l))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.off_m))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_b))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_c))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_d))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_delay))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_late_b))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_t))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xdrv.phs_b))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xsig.base))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xsig.bottom))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xsig.mid))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xthr.base))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xthr.bottom))))
  let run_ds = max(run_ds, vecmax(abs(v(vss) - v(xsampler.xthr.mid))))
  let run_ds = max(run_ds, vecmax(abs(v(vthr) - v(xsampler.xthr.base))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.clear) - v(xsampler.xdrv.clear_m))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.off) - v(xsampler.xdrv.off_m))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xdrv.clear_l) - v(xsampler.xdrv.clear_m))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xsig.base) - v(xsampler.xsig.link_mid))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xsig.boost) - v(xsampler.xsig.mid))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xsig.boost) - v(xsampler.xsig.top))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xsig.link) - v(xsampler.xsig.link_mid))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xthr.base) - v(xsampler.xthr.link_mid))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xthr.boost) - v(xsampler.xthr.mid))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xthr.boost) - v(xsampler.xthr.top))))
  let run_ds = max(run_ds, vecmax(abs(v(xsampler.xthr.link) - v(xsampler.xthr.link_mid))))
  let run_gb = max(run_gb, vecmax(abs(v(pd) - v(vss))))
  let run_gb = max(run_gb, vecmax(abs(v(phi) - v(vdd))))
  let run_gb = max(run_gb, vecmax(abs(v(phi) - v(vss))))
  let run_gb = max(run_gb, vecmax(abs(v(phs) - v(vdd))))
  let run_gb = max(run_gb, vecmax(abs(v(phs) - v(vss))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(vss))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.off))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.off_n))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.phs_n))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_b))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_c))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_d))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_delay))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_late))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_late_b))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phi_t))))
  let run_gb = max(run_gb, vecmax(abs(v(vdd) - v(xsampler.xdrv.phs_b))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.clear))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.off))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.off_late))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.off_n))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.phs_n))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_b))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_c))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_d))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_delay))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_late))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_late_b))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phi_t))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xdrv.phs_b))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xsig.boost))))
  let run_gb = max(run_gb, vecmax(abs(v(vss) - v(xsampler.xthr.boost))))
  let run_gb = max(run_gb, vecmax(abs(v(xsampler.xsig.boost) - v(xsampler.xsig.top))))
  let run_gb = max(run_gb, vecmax(abs(v(xsampler.xsig.link) - v(xsampler.xsig.top))))
  let run_gb = max(run_gb, vecmax(abs(v(xsampler.xthr.boost) - v(xsampler.xthr.top))))
  let run_gb = max(run_gb, vecmax(abs(v(xsampler.xthr.link) - v(xsampler.xthr.top))))
  let run_well = max(run_well, vecmax(v(vdd) - v(xsampler.xsig.top)))
  let run_well = max(run_well, vecmax(v(vdd) - v(xsampler.xthr.top)))
  let run_well = max(run_well, vecmax(v(xsampler.xsig.boost) - v(xsampler.xsig.top)))
  let run_well = max(run_well, vecmax(v(xsampler.xthr.boost) - v(xsampler.xthr.top)))

  set held_sig = "$&held_sig"
  set held_thr = "$&held_thr"
  set run_gap = "$&run_gap"
  set t_sample = "$&phs_fall"
  set t_centre = "$&clk_fall"
  set t_read = "$&t_read"
  set t_phs_rise = "$&phs_rise"
  set t_eq_fall = "$&eq_fall"
  set run_gs = "$&run_gs"
  set run_gd = "$&run_gd"
  set run_ds = "$&run_ds"
  set run_gb = "$&run_gb"
  set run_well = "$&run_well"
  set run = "$&run"
  destroy all

  * Results leave each run through string variables, so every let below lives in the const plot.
  let run = $run
  let vgs_max_v = max(vgs_max_v, $run_gs)
  let vgd_max_v = max(vgd_max_v, $run_gd)
  let vds_max_v = max(vds_max_v, $run_ds)
  let vgb_max_v = max(vgb_max_v, $run_gb)
  let well_forward_v = max(well_forward_v, $run_well)
  if run lt 3
    let sig_level = sig_levels[run]
    let thr_level = thr_levels[run]
    let pedestal_sig = ($held_sig - sig_level) * 1000
    let pedestal_thr = ($held_thr - thr_level) * 1000
    echo "pedestal at $&sig_level V: $&pedestal_sig mV, at $&thr_level V: $&pedestal_thr mV"
    let pedestal_mv = max(pedestal_mv, max(abs(pedestal_sig), abs(pedestal_thr)))
    let pedestal_diff_mv = max(pedestal_diff_mv, abs(pedestal_sig - pedestal_thr))
    let held_min_v = min(held_min_v, min($held_sig, $held_thr))
    let held_max_v = max(held_max_v, max($held_sig, $held_thr))
    let gap_ps = max(gap_ps, $run_gap)
    let t_phs_fall_ns = max(t_phs_fall_ns, ($t_sample - $t_centre) * 1e9)
    let t_phs_rise_ns = max(t_phs_rise_ns, ($t_phs_rise - $t_centre) * 1e9)
    let t_eq_fall_ns = max(t_eq_fall_ns, ($t_eq_fall - $t_centre) * 1e9)
    let t_sample = $t_sample
  end
  if run ge 3 & run lt 9
    let slot = run - 3
    let instants[slot] = ($held_sig - $held_thr) / run_slope
    let t_centre = $t_centre + 0.4e-9
  end
  if run ge 9
    let slot = run - 9
    let held[slot] = $held_sig
  end
  let run = run + 1
end

echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "held_min_v = $&held_min_v"
echo "held_max_v = $&held_max_v"
echo "gap_ps = $&gap_ps"

* EDGES AFTER CLK FALLS AT THE PIN, LATEST OF THE DC RUNS
echo "t_phs_fall_ns = $&t_phs_fall_ns"
echo "t_phs_rise_ns = $&t_phs_rise_ns"
echo "t_eq_fall_ns = $&t_eq_fall_ns"

* SAMPLING INSTANT AGAINST LEVEL
* The ramps up and down give the effective instant at each level, and the cells' pedestal difference
* cancels between them. k is its shift from 0.1 to 0.4 V, the bow its middle point off that line.
let instant_ps = vector(3)
let index = 0
while index lt 3
  let instant_ps[index] = ((instants[2 * index] + instants[2 * index + 1]) / 2 + t_centre - t_sample) * 1e12
  let index = index + 1
end
echo "instant at 0.1, 0.25 and 0.4 V after phs_n falls: $&instant_ps ps"
let k_signed = (instant_ps[2] - instant_ps[0]) / 0.3
let k_ps_per_v = abs(k_signed)
let instant_bow_ps = instant_ps[1] - (instant_ps[0] + instant_ps[2]) / 2
echo "fitted k with sign: $&k_signed ps/V"
echo "k_ps_per_v = $&k_ps_per_v"
echo "instant_bow_ps = $&instant_bow_ps"

* LOSS AT 2.5 GHZ
let omega = 2 * pi * 2.5e9
let theta = omega * t_sample + phases * pi / 180
let sine = 2 * mean(held * sin(theta))
let cosine = 2 * mean(held * cos(theta))
let magnitude = sqrt(sine^2 + cosine^2)
let loss_2g5_db = 20 * log10(amplitude / magnitude)
echo "loss_2g5_db = $&loss_2g5_db"

* DEVICE VOLTAGE FIGURES
let device_max_v = max(vgs_max_v, max(vgd_max_v, vds_max_v))
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"
echo "device_max_v = $&device_max_v"
echo "vgb_max_v = $&vgb_max_v"
echo "well_forward_v = $&well_forward_v"
.endc

.end
