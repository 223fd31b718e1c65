vin_kick: disturbance at the vin pin behind 50 ohm, 1 nH and 0.3 pF, at the sampling instant and when track starts, and its residue at the next sample
.include blocks/forhold.sp

.param vin_dc=0.1 vthr_dc=0.09

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 1meg
cref ibias 0 1p

* CLOCK THROUGH 50 OHM: 50 MHZ, SAMPLES AT 10, 30, 50 AND 70 NS
vclk clk_src 0 pulse({vdd} 0 10n 50p 50p 9.95n 20n)
rclk clk_src clk 50
vpd pd 0 0

* TESTER LINES: 50 OHM SOURCE, 1 NH BOND WIRE, 0.3 PF PAD
* The threshold gets the same fixture, so that the replica sees the signal's source.
vsig vin_src 0 {vin_dc}
rsig vin_src vin_line 50
lsig vin_line vin 1n
csig vin 0 0.3p
vthr vthr_src 0 {vthr_dc}
rthr vthr_src vthr_line 50
lthr vthr_line vthr 1n
cthr vthr 0 0.3p

* FRONT END, LOADED BY ONE LOGIC INPUT
xdut vin vthr ibias clk pd cmp vdd 0 frontend
xload load cmp vdd vdd 0 sg13g2_and2_1

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(vthr) v(clk) v(cmp) v(vdd) v(xdut.xsampler.phs_n)
let worst_sample = 0
let worst_track = 0
let worst_residue = 0
let worst_thr = 0
let sample_at_ps = 0
let track_at_ns = 0
let runs = 0

* The first sample follows the operating point, where leakage sets the boost capacitors, so
* the samples at 30 and 50 ns are judged and the one at 70 ns gives the last residue.
* The accumulators are made before the first run, so they live in the const plot and outlast destroy all.
* DC LEVELS, THRESHOLD 10 MV BELOW AND ABOVE
foreach level 0.1 0.4
  foreach side -1 1
    let threshold = $level + $side * 10e-3
    alterparam vin_dc = $level
    alterparam vthr_dc = $&threshold
    reset
    tran 5p 71n 0 20p
    let half = v(vdd)[0] / 2
    let disturbance = v(vin) - $level
    let disturbance_thr = v(vthr) - threshold

    let period = 0
    while period lt 2
      let clk_number = period + 2

      * EDGES OF THIS SAMPLE AND OF THE NEXT
      let next_number = clk_number + 1
      let clk_edge = -1
      let sample_edge = -1
      let track_edge = -1
      let next_clk_edge = -1
      let next_edge = -1
      meas tran clk_edge when v(clk)=$&half fall=$&clk_number
      meas tran sample_edge when v(xdut.xsampler.phs_n)=$&half fall=$&clk_number
      meas tran track_edge when v(clk)=$&half rise=$&clk_number
      meas tran next_clk_edge when v(clk)=$&half fall=$&next_number
      meas tran next_edge when v(xdut.xsampler.phs_n)=$&half fall=$&next_number
      if clk_edge lt 0 | sample_edge lt 0 | track_edge lt 0 | next_clk_edge lt 0 | next_edge lt 0
        echo "error: phs_n or clk edge missing at $level V, side $side, sample $&clk_number"
        quit 1
      end
      if clk_edge ge sample_edge | sample_edge ge track_edge | track_edge ge next_clk_edge | next_clk_edge ge next_edge
        echo "error: phs_n and clk edges out of order at $level V, side $side"
        quit 1
      end

      * PEAKS IN HOLD AND IN TRACK, EACH FROM CLK AT THE PIN
      let hold_top = -1
      let hold_bottom = 1
      let track_top = -1
      let track_bottom = 1
      let hold_top_at = -1
      let hold_bottom_at = -1
      let track_top_at = -1
      let track_bottom_at = -1
      meas tran hold_top max disturbance from=$&clk_edge to=$&track_edge
      meas tran hold_bottom min disturbance from=$&clk_edge to=$&track_edge
      meas tran hold_top_at max_at disturbance from=$&clk_edge to=$&track_edge
      meas tran hold_bottom_at min_at disturbance from=$&clk_edge to=$&track_edge
      meas tran track_top max disturbance from=$&track_edge to=$&next_clk_edge
      meas tran track_bottom min disturbance from=$&track_edge to=$&next_clk_edge
      meas tran track_top_at max_at disturbance from=$&track_edge to=$&next_clk_edge
      meas tran track_bottom_at min_at disturbance from=$&track_edge to=$&next_clk_edge
      if hold_top_at lt 0 | hold_bottom_at lt 0 | track_top_at lt 0 | track_bottom_at lt 0
        echo "error: vin not read at $level V, side $side, sample $&clk_number"
        quit 1
      end
      let hold_peak = hold_top
      let hold_at = hold_top_at
      if -hold_bottom gt hold_top
        let hold_peak = -hold_bottom
        let hold_at = hold_bottom_at
      end
      let track_peak = track_top
      let track_at = track_top_at
      if -track_bottom gt track_top
        let track_peak = -track_bottom
        let track_at = track_bottom_at
      end

      * RESIDUE BEFORE THE NEXT SAMPLE
      * Read over the nanosecond before clk falls at the pin, because the next sample's own phase
      * edges start to kick vin before phs_n crosses half the supply.
      let settle_top = 1
      let settle_bottom = -1
      let settle_start = next_clk_edge - 1e-9
      meas tran settle_top max disturbance from=$&settle_start to=$&next_clk_edge
      meas tran settle_bottom min disturbance from=$&settle_start to=$&next_clk_edge
      if settle_top eq 1 | settle_bottom eq -1
        echo "error: residue not read at $level V, side $side, sample $&clk_number"
        quit 1
      end
      let residue = max(settle_top, -settle_bottom)

      * THE REPLICA'S OWN PIN
      let thr_top = -1
      let thr_bottom = 1
      meas tran thr_top max disturbance_thr from=$&clk_edge to=$&next_clk_edge
      meas tran thr_bottom min disturbance_thr from=$&clk_edge to=$&next_clk_edge
      let thr_peak = max(thr_top, -thr_bottom)

      * DECISION READ WHEN CLK RISES
      let decided = -1
      meas tran decided find v(cmp) at=$&track_edge
      let right = (decided gt half) eq ($side lt 0)
      if right eq 0
        echo "error: wrong decision at $level V, side $side, sample $&clk_number"
        quit 1
      end

      let hold_peak_mv = hold_peak * 1e3
      let hold_after_ps = (hold_at - sample_edge) * 1e12
      let track_peak_mv = track_peak * 1e3
      let track_after_ns = (track_at - track_edge) * 1e9
      let residue_sample_mv = residue * 1e3
      let thr_peak_mv = thr_peak * 1e3
      echo "sample at $level V, threshold side $side, clk $&clk_number: sampling $&hold_peak_mv mV at $&hold_after_ps ps after phs_n falls, track start $&track_peak_mv mV at $&track_after_ns ns after clk rises, residue $&residue_sample_mv mV, vthr pin $&thr_peak_mv mV"
      if hold_peak_mv gt worst_sample
        let worst_sample = hold_peak_mv
        let sample_at_ps = hold_after_ps
      end
      if track_peak_mv gt worst_track
        let worst_track = track_peak_mv
        let track_at_ns = track_after_ns
      end
      let worst_residue = max(worst_residue, residue_sample_mv)
      let worst_thr = max(worst_thr, thr_peak_mv)
      let period = period + 1
    end
    destroy all
    let runs = runs + 1
  end
end

if runs ne 4
  echo "error: vin_kick ran $&runs of 4 runs"
  quit 1
end
let peak_mv = max(worst_sample, worst_track)
echo "peak_sampling_mv: $&worst_sample at $&sample_at_ps ps after phs_n falls"
echo "peak_track_mv: $&worst_track at $&track_at_ns ns after clk rises"
echo "peak_mv = $&peak_mv"
echo "residue_mv = $&worst_residue"
echo "peak_vthr_mv: $&worst_thr"
.endc
.end
