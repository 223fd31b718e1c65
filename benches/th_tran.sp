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
save v(eq) v(lat) v(clk) v(pd) v(phi) v(phs) v(vdd) v(vh_sig)
save v(vh_thr) v(vin) v(vss) v(vthr) v(xsampler.clear) v(xsampler.off) v(xsampler.off_late) v(xsampler.off_n)
save v(xsampler.phs_n) v(xsampler.xdrv.clear_l) v(xsampler.xdrv.clear_m) v(xsampler.xdrv.off_m) v(xsampler.xdrv.phi_b) v(xsampler.xdrv.phi_c) v(xsampler.xdrv.phi_d) v(xsampler.xdrv.phi_delay)
save v(xsampler.xdrv.phi_late) v(xsampler.xdrv.phi_late_b) v(xsampler.xdrv.phi_t) v(xsampler.xdrv.phs_b) v(xsampler.xdrv.xphi_delay.net1) v(xsampler.xdrv.xphi_delay.net2) v(xsampler.xdrv.xphi_delay.net3) v(xsampler.xsig.base)
save v(xsampler.xsig.boost) v(xsampler.xsig.bottom) v(xsampler.xsig.link) v(xsampler.xsig.link_mid) v(xsampler.xsig.mid) v(xsampler.xsig.top) v(xsampler.xthr.base) v(xsampler.xthr.boost)
save v(xsampler.xthr.bottom) v(xsampler.xthr.link) v(xsampler.xthr.link_mid) v(xsampler.xthr.mid) v(xsampler.xthr.top)
let t_stop = 4.5e-9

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
let eq_to_lat_min_ps = 1e6
let eq_to_lat_max_ps = 0
let t_settled_ns = 0
let settle_margin_ps = 1e6
let quiet_settle = 0
let vgb_max_v = 0
let well_forward_v = -1
let devices = 74
let device_peak = vector(devices) * 0
let device_bulk = vector(devices) * 0
define terminal_peak(gate, drain, source) max(vecmax(abs(gate - source)), max(vecmax(abs(gate - drain)), vecmax(abs(drain - source))))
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

  * EDGES
  let half_supply = v(vdd)[0] / 2
  let lat_start = v(vdd)[0] / 10
  let drive = v(xsampler.xsig.boost) - v(vin)
  let phs_fall = -1
  let gate_fall = -1
  let phs_rise = -1
  let eq_fall = -1
  let lat_rise = -1
  let clk_fall = -1
  meas tran phs_fall when v(xsampler.phs_n)=$&half_supply fall=1
  meas tran gate_fall when drive=$&half_supply fall=1
  meas tran phs_rise when v(xsampler.phs_n)=$&half_supply rise=1 td=$&phs_fall
  meas tran eq_fall when v(eq)=$&half_supply fall=1
  meas tran lat_rise when v(lat)=$&lat_start rise=1
  meas tran clk_fall when v(clk)=$&half_supply fall=1
  if phs_fall lt 0 | gate_fall lt 0 | phs_rise lt 0 | eq_fall lt 0 | lat_rise lt 0 | clk_fall lt 0
    echo "error: phase edge missing in run $&run"
    quit 1
  end

  * SETTLING OF THE HELD DIFFERENCE
  * The reference is the held difference as eq starts to open (0.9 of the supply), since eq's own
  * kick moves a large difference by 0.1 to 0.2 mV and then recovers, and that is the comparator's
  * share. The DC runs have settled once the difference stays within 0.1 mV of it. The ramps and
  * the tone keep moving the hold nodes through the open switches' capacitance, so they are read at
  * the latest settling time of the DC runs. A margin of a few picoseconds means that eq opened
  * inside the regrounding step.
  let eq_high = v(vdd)[0] * 0.9
  let eq_start = -1
  meas tran eq_start when v(eq)=$&eq_high fall=1 td=$&phs_fall
  if eq_start lt 0
    echo "error: eq edge missing in run $&run"
    quit 1
  end
  let difference = v(vh_sig) - v(vh_thr)
  let reference = 10
  meas tran reference find difference at=$&eq_start
  if reference gt 1
    echo "error: held difference missing in run $&run"
    quit 1
  end
  if run lt 3
    let outside = (abs(difference - reference) gt 1e-4) * (time ge phs_rise) * (time le eq_start)
    let t_read = max(vecmax(time * outside), phs_rise)
  else
    let t_read = phs_rise + quiet_settle
  end
  let held_sig = -1
  let held_thr = -1
  meas tran held_sig find v(vh_sig) at=$&t_read
  meas tran held_thr find v(vh_thr) at=$&t_read
  if held_sig lt 0 | held_thr lt 0
    echo "error: held value missing in run $&run"
    quit 1
  end
  let run_settled = (t_read - phs_rise) * 1e9
  let run_margin = (eq_start - t_read) * 1e12
  let run_lat = (lat_rise - eq_fall) * 1e12
  let run_gap = (gate_fall - phs_fall) * 1e12

  * DEVICE VOLTAGES OVER THE WHOLE RUN
  * Gate-to-source, gate-to-drain and drain-to-source of every MOS of blocks/th.sp (both cells),
  * blocks/thdrv.sp and the kit delay cell inside it, and gate-to-bulk of each beside them.
  let run_peaks = vector(devices) * 0
  let run_bulk = vector(devices) * 0
  let run_peaks[0] = terminal_peak(v(xsampler.xsig.boost), v(vh_sig), v(vin))
  let run_bulk[0] = vecmax(abs(v(xsampler.xsig.boost) - v(vss)))
  let run_peaks[1] = terminal_peak(v(xsampler.xsig.boost), v(vh_sig), v(vin))
  let run_bulk[1] = vecmax(abs(v(xsampler.xsig.boost) - v(vss)))
  let run_peaks[2] = terminal_peak(v(xsampler.off), v(vh_sig), v(vin))
  let run_bulk[2] = vecmax(abs(v(xsampler.off) - v(vdd)))
  let run_peaks[3] = terminal_peak(v(xsampler.off), v(vh_sig), v(vh_sig))
  let run_bulk[3] = vecmax(abs(v(xsampler.off) - v(vss)))
  let run_peaks[4] = terminal_peak(v(xsampler.off_late), v(vh_sig), v(vh_sig))
  let run_bulk[4] = vecmax(abs(v(xsampler.off_late) - v(vss)))
  let run_peaks[5] = terminal_peak(v(pd), v(vh_sig), v(vss))
  let run_bulk[5] = vecmax(abs(v(pd) - v(vss)))
  let run_peaks[6] = terminal_peak(v(xsampler.phs_n), v(xsampler.xsig.bottom), v(vss))
  let run_bulk[6] = vecmax(abs(v(xsampler.phs_n) - v(vss)))
  let run_peaks[7] = terminal_peak(v(xsampler.xsig.boost), v(xsampler.xsig.top), v(vdd))
  let run_bulk[7] = vecmax(abs(v(xsampler.xsig.boost) - v(xsampler.xsig.top)))
  let run_peaks[8] = terminal_peak(v(xsampler.xsig.link), v(xsampler.xsig.boost), v(xsampler.xsig.top))
  let run_bulk[8] = vecmax(abs(v(xsampler.xsig.link) - v(xsampler.xsig.top)))
  let run_peaks[9] = terminal_peak(v(xsampler.xsig.boost), v(xsampler.xsig.base), v(vin))
  let run_bulk[9] = vecmax(abs(v(xsampler.xsig.boost) - v(vss)))
  let run_peaks[10] = terminal_peak(v(xsampler.clear), v(xsampler.xsig.base), v(vss))
  let run_bulk[10] = vecmax(abs(v(xsampler.clear) - v(vss)))
  let run_peaks[11] = terminal_peak(v(xsampler.off_n), v(vdd), v(xsampler.xsig.boost))
  let run_bulk[11] = vecmax(abs(v(xsampler.off_n) - v(vss)))
  let run_peaks[12] = terminal_peak(v(vdd), v(xsampler.xsig.boost), v(xsampler.xsig.mid))
  let run_bulk[12] = vecmax(abs(v(vdd) - v(vss)))
  let run_peaks[13] = terminal_peak(v(xsampler.off), v(xsampler.xsig.mid), v(vss))
  let run_bulk[13] = vecmax(abs(v(xsampler.off) - v(vss)))
  let run_peaks[14] = terminal_peak(v(xsampler.phs_n), v(xsampler.xsig.link), v(vdd))
  let run_bulk[14] = vecmax(abs(v(xsampler.phs_n) - v(vdd)))
  let run_peaks[15] = terminal_peak(v(xsampler.off_n), v(xsampler.xsig.link), v(vdd))
  let run_bulk[15] = vecmax(abs(v(xsampler.off_n) - v(vdd)))
  let run_peaks[16] = terminal_peak(v(xsampler.off_n), v(xsampler.xsig.link), v(xsampler.xsig.link_mid))
  let run_bulk[16] = vecmax(abs(v(xsampler.off_n) - v(vss)))
  let run_peaks[17] = terminal_peak(v(xsampler.phs_n), v(xsampler.xsig.link_mid), v(xsampler.xsig.base))
  let run_bulk[17] = vecmax(abs(v(xsampler.phs_n) - v(vss)))
  let run_peaks[18] = terminal_peak(v(xsampler.xthr.boost), v(vh_thr), v(vthr))
  let run_bulk[18] = vecmax(abs(v(xsampler.xthr.boost) - v(vss)))
  let run_peaks[19] = terminal_peak(v(xsampler.xthr.boost), v(vh_thr), v(vthr))
  let run_bulk[19] = vecmax(abs(v(xsampler.xthr.boost) - v(vss)))
  let run_peaks[20] = terminal_peak(v(xsampler.off), v(vh_thr), v(vthr))
  let run_bulk[20] = vecmax(abs(v(xsampler.off) - v(vdd)))
  let run_peaks[21] = terminal_peak(v(xsampler.off), v(vh_thr), v(vh_thr))
  let run_bulk[21] = vecmax(abs(v(xsampler.off) - v(vss)))
  let run_peaks[22] = terminal_peak(v(xsampler.off_late), v(vh_thr), v(vh_thr))
  let run_bulk[22] = vecmax(abs(v(xsampler.off_late) - v(vss)))
  let run_peaks[23] = terminal_peak(v(pd), v(vh_thr), v(vss))
  let run_bulk[23] = vecmax(abs(v(pd) - v(vss)))
  let run_peaks[24] = terminal_peak(v(xsampler.phs_n), v(xsampler.xthr.bottom), v(vss))
  let run_bulk[24] = vecmax(abs(v(xsampler.phs_n) - v(vss)))
  let run_peaks[25] = terminal_peak(v(xsampler.xthr.boost), v(xsampler.xthr.top), v(vdd))
  let run_bulk[25] = vecmax(abs(v(xsampler.xthr.boost) - v(xsampler.xthr.top)))
  let run_peaks[26] = terminal_peak(v(xsampler.xthr.link), v(xsampler.xthr.boost), v(xsampler.xthr.top))
  let run_bulk[26] = vecmax(abs(v(xsampler.xthr.link) - v(xsampler.xthr.top)))
  let run_peaks[27] = terminal_peak(v(xsampler.xthr.boost), v(xsampler.xthr.base), v(vthr))
  let run_bulk[27] = vecmax(abs(v(xsampler.xthr.boost) - v(vss)))
  let run_peaks[28] = terminal_peak(v(xsampler.clear), v(xsampler.xthr.base), v(vss))
  let run_bulk[28] = vecmax(abs(v(xsampler.clear) - v(vss)))
  let run_peaks[29] = terminal_peak(v(xsampler.off_n), v(vdd), v(xsampler.xthr.boost))
  let run_bulk[29] = vecmax(abs(v(xsampler.off_n) - v(vss)))
  let run_peaks[30] = terminal_peak(v(vdd), v(xsampler.xthr.boost), v(xsampler.xthr.mid))
  let run_bulk[30] = vecmax(abs(v(vdd) - v(vss)))
  let run_peaks[31] = terminal_peak(v(xsampler.off), v(xsampler.xthr.mid), v(vss))
  let run_bulk[31] = vecmax(abs(v(xsampler.off) - v(vss)))
  let run_peaks[32] = terminal_peak(v(xsampler.phs_n), v(xsampler.xthr.link), v(vdd))
  let run_bulk[32] = vecmax(abs(v(xsampler.phs_n) - v(vdd)))
  let run_peaks[33] = terminal_peak(v(xsampler.off_n), v(xsampler.xthr.link), v(vdd))
  let run_bulk[33] = vecmax(abs(v(xsampler.off_n) - v(vdd)))
  let run_peaks[34] = terminal_peak(v(xsampler.off_n), v(xsampler.xthr.link), v(xsampler.xthr.link_mid))
  let run_bulk[34] = vecmax(abs(v(xsampler.off_n) - v(vss)))
  let run_peaks[35] = terminal_peak(v(xsampler.phs_n), v(xsampler.xthr.link_mid), v(xsampler.xthr.base))
  let run_bulk[35] = vecmax(abs(v(xsampler.phs_n) - v(vss)))
  let run_peaks[36] = terminal_peak(v(phs), v(xsampler.xdrv.phs_b), v(vss))
  let run_bulk[36] = vecmax(abs(v(phs) - v(vss)))
  let run_peaks[37] = terminal_peak(v(phs), v(xsampler.xdrv.phs_b), v(vdd))
  let run_bulk[37] = vecmax(abs(v(phs) - v(vdd)))
  let run_peaks[38] = terminal_peak(v(xsampler.xdrv.phs_b), v(xsampler.phs_n), v(vss))
  let run_bulk[38] = vecmax(abs(v(xsampler.xdrv.phs_b) - v(vss)))
  let run_peaks[39] = terminal_peak(v(xsampler.xdrv.phs_b), v(xsampler.phs_n), v(vdd))
  let run_bulk[39] = vecmax(abs(v(xsampler.xdrv.phs_b) - v(vdd)))
  let run_peaks[40] = terminal_peak(v(phi), v(xsampler.xdrv.phi_b), v(vss))
  let run_bulk[40] = vecmax(abs(v(phi) - v(vss)))
  let run_peaks[41] = terminal_peak(v(phi), v(xsampler.xdrv.phi_b), v(vdd))
  let run_bulk[41] = vecmax(abs(v(phi) - v(vdd)))
  let run_peaks[42] = terminal_peak(v(xsampler.xdrv.phi_b), v(xsampler.xdrv.phi_c), v(vss))
  let run_bulk[42] = vecmax(abs(v(xsampler.xdrv.phi_b) - v(vss)))
  let run_peaks[43] = terminal_peak(v(xsampler.xdrv.phi_b), v(xsampler.xdrv.phi_c), v(vdd))
  let run_bulk[43] = vecmax(abs(v(xsampler.xdrv.phi_b) - v(vdd)))
  let run_peaks[44] = terminal_peak(v(xsampler.xdrv.phi_c), v(xsampler.xdrv.phi_d), v(vss))
  let run_bulk[44] = vecmax(abs(v(xsampler.xdrv.phi_c) - v(vss)))
  let run_peaks[45] = terminal_peak(v(xsampler.xdrv.phi_c), v(xsampler.xdrv.phi_d), v(vdd))
  let run_bulk[45] = vecmax(abs(v(xsampler.xdrv.phi_c) - v(vdd)))
  let run_peaks[46] = terminal_peak(v(xsampler.xdrv.phi_d), v(xsampler.xdrv.phi_t), v(vss))
  let run_bulk[46] = vecmax(abs(v(xsampler.xdrv.phi_d) - v(vss)))
  let run_peaks[47] = terminal_peak(v(xsampler.xdrv.phi_d), v(xsampler.xdrv.phi_t), v(vdd))
  let run_bulk[47] = vecmax(abs(v(xsampler.xdrv.phi_d) - v(vdd)))
  let run_peaks[48] = terminal_peak(v(xsampler.phs_n), v(xsampler.off), v(vdd))
  let run_bulk[48] = vecmax(abs(v(xsampler.phs_n) - v(vdd)))
  let run_peaks[49] = terminal_peak(v(xsampler.xdrv.phi_t), v(xsampler.off), v(vdd))
  let run_bulk[49] = vecmax(abs(v(xsampler.xdrv.phi_t) - v(vdd)))
  let run_peaks[50] = terminal_peak(v(xsampler.xdrv.phi_t), v(xsampler.off), v(xsampler.xdrv.off_m))
  let run_bulk[50] = vecmax(abs(v(xsampler.xdrv.phi_t) - v(vss)))
  let run_peaks[51] = terminal_peak(v(xsampler.phs_n), v(xsampler.xdrv.off_m), v(vss))
  let run_bulk[51] = vecmax(abs(v(xsampler.phs_n) - v(vss)))
  let run_peaks[52] = terminal_peak(v(xsampler.xdrv.phi_late), v(xsampler.xdrv.phi_late_b), v(vss))
  let run_bulk[52] = vecmax(abs(v(xsampler.xdrv.phi_late) - v(vss)))
  let run_peaks[53] = terminal_peak(v(xsampler.xdrv.phi_late), v(xsampler.xdrv.phi_late_b), v(vdd))
  let run_bulk[53] = vecmax(abs(v(xsampler.xdrv.phi_late) - v(vdd)))
  let run_peaks[54] = terminal_peak(v(xsampler.xdrv.phi_late_b), v(xsampler.xdrv.phi_delay), v(vss))
  let run_bulk[54] = vecmax(abs(v(xsampler.xdrv.phi_late_b) - v(vss)))
  let run_peaks[55] = terminal_peak(v(xsampler.xdrv.phi_late_b), v(xsampler.xdrv.phi_delay), v(vdd))
  let run_bulk[55] = vecmax(abs(v(xsampler.xdrv.phi_late_b) - v(vdd)))
  let run_peaks[56] = terminal_peak(v(xsampler.phs_n), v(xsampler.clear), v(vdd))
  let run_bulk[56] = vecmax(abs(v(xsampler.phs_n) - v(vdd)))
  let run_peaks[57] = terminal_peak(v(xsampler.xdrv.phi_t), v(xsampler.clear), v(vdd))
  let run_bulk[57] = vecmax(abs(v(xsampler.xdrv.phi_t) - v(vdd)))
  let run_peaks[58] = terminal_peak(v(xsampler.xdrv.phi_delay), v(xsampler.clear), v(vdd))
  let run_bulk[58] = vecmax(abs(v(xsampler.xdrv.phi_delay) - v(vdd)))
  let run_peaks[59] = terminal_peak(v(xsampler.xdrv.phi_delay), v(xsampler.clear), v(xsampler.xdrv.clear_m))
  let run_bulk[59] = vecmax(abs(v(xsampler.xdrv.phi_delay) - v(vss)))
  let run_peaks[60] = terminal_peak(v(xsampler.xdrv.phi_t), v(xsampler.xdrv.clear_m), v(xsampler.xdrv.clear_l))
  let run_bulk[60] = vecmax(abs(v(xsampler.xdrv.phi_t) - v(vss)))
  let run_peaks[61] = terminal_peak(v(xsampler.phs_n), v(xsampler.xdrv.clear_l), v(vss))
  let run_bulk[61] = vecmax(abs(v(xsampler.phs_n) - v(vss)))
  let run_peaks[62] = terminal_peak(v(xsampler.off), v(xsampler.off_n), v(vss))
  let run_bulk[62] = vecmax(abs(v(xsampler.off) - v(vss)))
  let run_peaks[63] = terminal_peak(v(xsampler.off), v(xsampler.off_n), v(vdd))
  let run_bulk[63] = vecmax(abs(v(xsampler.off) - v(vdd)))
  let run_peaks[64] = terminal_peak(v(xsampler.off_n), v(xsampler.off_late), v(vss))
  let run_bulk[64] = vecmax(abs(v(xsampler.off_n) - v(vss)))
  let run_peaks[65] = terminal_peak(v(xsampler.off_n), v(xsampler.off_late), v(vdd))
  let run_bulk[65] = vecmax(abs(v(xsampler.off_n) - v(vdd)))
  let run_peaks[66] = terminal_peak(v(xsampler.xdrv.xphi_delay.net3), v(xsampler.xdrv.phi_late), v(vdd))
  let run_bulk[66] = vecmax(abs(v(xsampler.xdrv.xphi_delay.net3) - v(vdd)))
  let run_peaks[67] = terminal_peak(v(xsampler.xdrv.xphi_delay.net2), v(xsampler.xdrv.xphi_delay.net3), v(vdd))
  let run_bulk[67] = vecmax(abs(v(xsampler.xdrv.xphi_delay.net2) - v(vdd)))
  let run_peaks[68] = terminal_peak(v(xsampler.xdrv.xphi_delay.net1), v(xsampler.xdrv.xphi_delay.net2), v(vdd))
  let run_bulk[68] = vecmax(abs(v(xsampler.xdrv.xphi_delay.net1) - v(vdd)))
  let run_peaks[69] = terminal_peak(v(xsampler.xdrv.phi_t), v(xsampler.xdrv.xphi_delay.net1), v(vdd))
  let run_bulk[69] = vecmax(abs(v(xsampler.xdrv.phi_t) - v(vdd)))
  let run_peaks[70] = terminal_peak(v(xsampler.xdrv.xphi_delay.net3), v(xsampler.xdrv.phi_late), v(vss))
  let run_bulk[70] = vecmax(abs(v(xsampler.xdrv.xphi_delay.net3) - v(vss)))
  let run_peaks[71] = terminal_peak(v(xsampler.xdrv.xphi_delay.net2), v(xsampler.xdrv.xphi_delay.net3), v(vss))
  let run_bulk[71] = vecmax(abs(v(xsampler.xdrv.xphi_delay.net2) - v(vss)))
  let run_peaks[72] = terminal_peak(v(xsampler.xdrv.xphi_delay.net1), v(xsampler.xdrv.xphi_delay.net2), v(vss))
  let run_bulk[72] = vecmax(abs(v(xsampler.xdrv.xphi_delay.net1) - v(vss)))
  let run_peaks[73] = terminal_peak(v(xsampler.xdrv.phi_t), v(xsampler.xdrv.xphi_delay.net1), v(vss))
  let run_bulk[73] = vecmax(abs(v(xsampler.xdrv.phi_t) - v(vss)))
  let run_well = -1
  let run_well = max(run_well, vecmax(v(vdd) - v(xsampler.xsig.top)))
  let run_well = max(run_well, vecmax(v(vdd) - v(xsampler.xthr.top)))
  let run_well = max(run_well, vecmax(v(xsampler.xsig.boost) - v(xsampler.xsig.top)))
  let run_well = max(run_well, vecmax(v(xsampler.xthr.boost) - v(xsampler.xthr.top)))
  set peaks = ( )
  set bulks = ( )
  let index = 0
  while index lt devices
    let value = run_peaks[index]
    set peaks = ( $peaks "$&value" )
    let value = run_bulk[index]
    set bulks = ( $bulks "$&value" )
    let index = index + 1
  end

  set held_sig = "$&held_sig"
  set held_thr = "$&held_thr"
  set run_gap = "$&run_gap"
  set run_settled = "$&run_settled"
  set run_margin = "$&run_margin"
  set run_lat = "$&run_lat"
  set t_sample = "$&phs_fall"
  set t_centre = "$&clk_fall"
  set t_phs_rise = "$&phs_rise"
  set t_eq_fall = "$&eq_fall"
  set run_well = "$&run_well"
  set run = "$&run"
  destroy all

  * Results leave each run through string variables, so every let below lives in the const plot.
  let run = $run
  let index = 0
  foreach value $peaks
    let device_peak[index] = max(device_peak[index], $value)
    let index = index + 1
  end
  let index = 0
  foreach value $bulks
    let device_bulk[index] = max(device_bulk[index], $value)
    let index = index + 1
  end
  let well_forward_v = max(well_forward_v, $run_well)
  if run lt 3
    let t_settled_ns = max(t_settled_ns, $run_settled)
    let settle_margin_ps = min(settle_margin_ps, $run_margin)
    let quiet_settle = t_settled_ns * 1e-9
  end
  let eq_to_lat_min_ps = min(eq_to_lat_min_ps, $run_lat)
  let eq_to_lat_max_ps = max(eq_to_lat_max_ps, $run_lat)
  if run lt 3
    echo "run $&run: settled $run_settled ns after phs_n rises, $run_margin ps before eq starts to open"
  end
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
    let held[slot] = $held_sig - $held_thr
  end
  let run = run + 1
end

echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "held_min_v = $&held_min_v"
echo "held_max_v = $&held_max_v"
echo "gap_ps = $&gap_ps"

* EDGES AFTER CLK FALLS AT THE PIN, LATEST OF THE DC RUNS
* t_eq_fall_ns is the clk-to-eq delay, eq falling through half the supply.
echo "t_phs_fall_ns = $&t_phs_fall_ns"
echo "t_phs_rise_ns = $&t_phs_rise_ns"
echo "t_eq_fall_ns = $&t_eq_fall_ns"
echo "eq_to_lat_min_ps = $&eq_to_lat_min_ps"
echo "eq_to_lat_max_ps = $&eq_to_lat_max_ps"

* SETTLING, WORST OF ALL RUNS
echo "t_settled_ns = $&t_settled_ns"
echo "settle_margin_ps = $&settle_margin_ps"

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

* DEVICE VOLTAGES, EVERY DEVICE ABOVE 1.32 V LISTED
set names = ( )
set names = ( $names xsig.xsw1 xsig.xsw2 xsig.xtg_p xsig.xdummy_a xsig.xdummy_b xsig.xrest xsig.xbp xsig.xcharge )
set names = ( $names xsig.xlink xsig.xinput xsig.xclear xsig.xpre xsig.xcascode xsig.xpull xsig.xlink_pa xsig.xlink_pb )
set names = ( $names xsig.xlink_na xsig.xlink_nb xthr.xsw1 xthr.xsw2 xthr.xtg_p xthr.xdummy_a xthr.xdummy_b xthr.xrest )
set names = ( $names xthr.xbp xthr.xcharge xthr.xlink xthr.xinput xthr.xclear xthr.xpre xthr.xcascode xthr.xpull )
set names = ( $names xthr.xlink_pa xthr.xlink_pb xthr.xlink_na xthr.xlink_nb xdrv.xphs_an xdrv.xphs_ap xdrv.xphs_bn xdrv.xphs_bp )
set names = ( $names xdrv.xphi_an xdrv.xphi_ap xdrv.xphi_bn xdrv.xphi_bp xdrv.xphi_cn xdrv.xphi_cp xdrv.xphi_dn xdrv.xphi_dp )
set names = ( $names xdrv.xoff_pa xdrv.xoff_pb xdrv.xoff_na xdrv.xoff_nb xdrv.xphi_gn xdrv.xphi_gp xdrv.xphi_hn xdrv.xphi_hp )
set names = ( $names xdrv.xclear_pa xdrv.xclear_pb xdrv.xclear_pc xdrv.xclear_na xdrv.xclear_nb xdrv.xclear_nc xdrv.xoffn_n xdrv.xoffn_p )
set names = ( $names xdrv.xlate_n xdrv.xlate_p xdrv.xphi_delay.xp3 xdrv.xphi_delay.xp2 xdrv.xphi_delay.xp1 xdrv.xphi_delay.xp0 xdrv.xphi_delay.xn3 xdrv.xphi_delay.xn2 )
set names = ( $names xdrv.xphi_delay.xn1 xdrv.xphi_delay.xn0 )
let device_max_v = vecmax(device_peak)
let vgb_max_v = vecmax(device_bulk)
let index = 0
foreach name $names
  let value = device_peak[index]
  let bulk = device_bulk[index]
  if value gt 1.32
    echo "device $name above 1.32 V: $&value V, gate to bulk $&bulk V"
  end
  let index = index + 1
end
echo "device_max_v = $&device_max_v"
echo "vgb_max_v = $&vgb_max_v"
echo "well_forward_v = $&well_forward_v"
.endc

.end
