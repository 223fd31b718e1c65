Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again after the first cut, when the T/H became a bootstrapped switch. The tables keep the findings of both rounds, the cases of a second reading of the first plan, and the repairs asked for after the first cut. Figures are from CI's run of commit 5599be9 on a clean clone (``signoff run``, with the sampler and the comparator extracted from their layouts and the other blocks from their schematics) unless a row names another run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - The sampling-instant budget could not close: RC lag and a level-dependent gate edge gave about 60 ps/V, a second harmonic near -46.5 dBc.
     - high
     - A bottom-plate switch in each T/H. After the first cut (126 ps/V at slow_cold) the NMOS gate is bootstrapped, a small PMOS opens first and the gate's pull-down starts from the bottom-plate switch's own gate signal (second round below).
     - The project row sample_instant_shift (th_tran, at most 35 ps/V, every corner): 5.930 ps/V at typ, 17.69 at slow_cold, 23.25 at slow_hot, 2.567 at fast_hot, met. sfdr_200 (model, CI of e10dfd5): 57.55 dB at slow_cold and 54.21 dB at slow_hot, met; Ron's swing alone gives 59.9 and 55.4 dB.
   * - The preamplifier remembered the previous decision, and the pair's Cgd wrote it back into the hold node.
     - high
     - Equaliser across the preamplifier outputs, closed in track and opened after the bottom plates are grounded again.
     - decision at every corner, opposite full-scale input first: worst 2.287 ns at slow_cold. sim_typ: 0 errors in 128 judged decisions.
   * - The SR latch read the latch nodes as logic levels, and at fast_hot with 0.1 V in both set and reset were asserted.
     - high
     - A lat-clocked PMOS-input sense stage, precharged while lat is low, compares the two latch nodes with each other and feeds a NAND latch.
     - decision at held common mode 0.1 and 0.4 V at every corner (met); main at every corner: 0 errors in 36 decisions at each corner.
   * - A series switch on the diode loads made the load negative and the preamplifier latched in track.
     - high
     - The diode loads' gates are switched (to the drain in track, to vss at lat) and their current path has no switch.
     - preamp_dc hysteresis at every corner: at most 6.4e-09 mV, cross-to-diode gm ratio 0.683 to 0.725. Ten mismatch seeds at slow_cold (make preamp-seeds, commit 5599be9): hysteresis at most 5e-06 mV, the ratio of one half up to 0.918 and the loop's geometric mean up to 0.751, against 0.8; no seed latches in track. The least diode-load current falls to 7.2 uA on the worst of those seeds; the project row on it is nominal.
   * - The offset's bow across common mode was missing from the SFDR budget.
     - high
     - Bow budgeted at 0.5 mV for the worst seed.
     - offset prints bow_mv beside shift_mv: worst bow over ten seeds at every corner 0.53 mV (slow_cold, sample 9), above the 0.5 mV budget; 0.18 mV at most over 30 seeds at typ. The model takes the offset against common mode of the seed with the lowest SFDR from its own preamplifier sweeps and pedestal runs; with that term alone it gives 66.4 dB at slow_cold and 67.7 dB at slow_hot near 200 MHz (CI of e10dfd5), so the bow is not what limits the SFDR.
   * - Regeneration was slower than budgeted with a cross pair sized like the diode loads.
     - high
     - A cross pair separate from the diode loads, and switched bleeders that leave the whole tail current to the cross pair at lat. Loads and cross pair three times wider than their current needs, so that the latch nodes stay below the pair's common source at 0.1 V input.
     - decision met at every corner, 9 % of margin at slow_cold (2.29 ns); 4 % (2.39 ns) with the sampler's schematic in signoff/comparator.toml. The 10 % margin is not reached (Design failures, the comparator layout's 2.25 ns entry).
   * - A fitted aperture delay could hide a swapped sampling edge or a one-clock slip.
     - medium
     - Decision n is judged against the held difference of sample n read from the hold nodes, and a hold node that follows its input more than 1 ns after a falling clk edge fails the run.
     - tests/test_judge.py: a known-answer record passes, a swapped edge and a one-clock slip fail, a kickback step does not, a hold node that stops tracking fails, and a missing or garbled record fails.
   * - Power-down current was specified with clk stopped, while the test clock may run in mission mode.
     - low
     - clk is gated by pd at the clkgen input and in the sequencer; the pd bench takes clk running for the row and prints clk stopped beside it.
     - pd at fast_hot: 1.136 uA running, 1.098 uA stopped, against the 1 uA stretch row. Listed as unmet.
   * - The CPU plan had no line for the model bench.
     - medium
     - The model is to take offsets from preamplifier sweeps rather than bisection.
     - The model bench takes about 12 minutes a corner on one core (preamplifier sweeps and three DC runs for each of ten seeds, 51 single-sample T/H runs). CI took 4616 s on a clean clone of e10dfd5 against the 30-minute aim, recorded in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - The part of the hold node that is not the MIM follows the input until the gate opens, so the held value mixes two instants and the sampled bandwidth can fall below 2.5 GHz while th_ac passes.
     - high
     - The boosted gates' pull-down starts from phs_n, the bottom-plate switches' own gate signal.
     - The project row hold_loss_2g5 (th_tran, at most 3 dB at 2.5 GHz): 1.559 dB typ, 1.573 dB slow_cold, 2.306 dB slow_hot, 1.224 dB fast_hot, met.
   * - The noise estimate used the settled preamplifier, while the latch fires after 0.35 to 0.55 ns, which understates the noise about twofold.
     - high
     - The noise bench weights the input-referred density with the response of the eq-to-lat window, whose length it measures from clkgen at the same corner, before adding kT/C of the hold capacitance that it measures from the sampler.
     - noise: 0.502 mV at typ and 0.471 mV at slow_hot, both at 85 C.
   * - With clk gated low in power-down the phases would sit in the decision state, leaving dynamic nodes floating.
     - medium
     - pd forces lat low, eq and phi and phs high through clkgen's input gate, whatever clk does; the SR stage is precharged and the preamplifier's outputs are held by its diode loads.
     - pd measures from an operating point with pd high (1.128 uA at fast_hot) and from an active run (1.136 uA); the row takes the worse.

Findings of the second review
-----------------------------

The revised plan, with a bootstrapped T/H, one phase driver for both cells and a drawn sampler, was read by one reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 10. The bootstrapped switch's channel charge, half of it on a 140 to 160 fF node, gives a pedestal of 55 to 105 mV, so a 0.1 V input is held near 0 V at fast_hot.
     - high
     - A half-width dummy switch on the hold node, split over off and off_late, and a 123 fF MIM. The comparator's headroom is checked over the held range that th_tran measures. The bottom-plate switch is 8u, which leaves a larger common-mode pedestal than 16u but less of its mismatch between signal and replica (Design failures, 'offset_shift at slow_cold: the bottom-plate switch').
     - th_tran: pedestal at most 49.7 mV over the corners, held range 0.075 to 0.388 V. preamp_dc over 0.05 to 0.45 V: each diode load keeps at least 10.99 uA at slow_cold. offset_shift met at every corner (worst 1.01 mV).
   * - 11. The bottom plate floats between phs falling and the gate opening, so the held value mixes the two instants; with 100 ps between them a 2.5 GHz tone loses 3 dB.
     - high
     - The boosted gates' pull-down starts from phs_n through off, one stage after the bottom-plate switch. A capacitive kick from phs_n to the gate cut the gap but raised k (Design failures).
     - hold_loss_2g5 met at every corner (above). The gap is 37.55 ps at typ, 26.81 ps at fast_hot and 59.37 ps at slow_hot, over the plan's 30 ps at the slow corners.
   * - 12. A decision bench stepping the input 30 ps before the sampling instant cannot pass.
     - high
     - The opposite input and the opposite previous decision hold until 30 ps before clk falls at the pin, as in the first cut's bench.
     - decision at every corner, worst 2.287 ns at slow_cold. The step also showed the T/H's memory of the level at the start of track, which the 0.5u base follower now offsets (Design failures).
   * - 13. An .ac bench cannot hold the boost capacitor's charge, so it measures a switch with leakage-level gate drive.
     - high
     - th_ac is a transient: a hold, then a long track phase with eleven tones at 0.1, 0.25 and 0.4 V.
     - bandwidth (locked, extracted sampler): 5.765 GHz typ, 4.544 GHz slow_cold, 4.153 GHz slow_hot, 6.307 GHz fast_hot. The same charge state made wakeup_offset's settled reference wrong, and it is now taken at the third sample.
   * - 14. A device-voltage check without bulk misses the boosted gate, 1.6 to 1.7 V above the substrate at fast_hot.
     - medium
     - th_tran prints every terminal pair of every sampler device, with gate-to-bulk beside the project row on gate-to-source, gate-to-drain and drain-to-source.
     - sampler_device_voltage: 1.350 V typ, 1.227 V slow_cold, 1.217 V slow_hot, 1.473 V fast_hot, against 1.32 V. Unmet at typ and fast_hot after three recorded attempts: the phase drivers' logic nodes are kicked about 0.1 V beyond the rails by fast edges. Gate-to-bulk reaches 1.608 V at fast_hot, which doc/datasheet.md states as a reliability note.

Repairs after the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Case
     - Repair
     - Covered by, and result
   * - At slow_cold with both inputs at 0.4 V the bleeders left each diode load about 0.3 uA, and the tail was at the edge of saturation.
     - The bleeders are tapped from the tail and take a fixed share of its actual current; the sizing comments give the shares measured.
     - The project row preamp_diode_current (preamp_dc, at least 10 uA over 0.05 to 0.45 V): 10.99 uA at slow_cold, 14.22 uA at typ, met. The gain fell to 4.435 to 4.532 (open list).
   * - pd fell at one phase of clk only.
     - The wakeup bench also drops pd just after a falling clk edge and prints the worse.
     - wakeup_ready: 246.8 ns and 260.3 ns at slow_cold, against 300 ns.
   * - wakeup_offset judged the decision of the sample before ready, which the controller never reads.
     - It judges the decision of the sample at 250 ns, read with ready high on the rising edge at 260 ns.
     - wakeup_offset over four seeds: worst 0.082 mV, against 1 mV.
   * - The open list's faults line said four and listed five.
     - The line names the two faults still to build and the two that are built.
     - signoff/pending.
   * - The garbled-record case had three rows, so it failed on length.
     - The case has enough rows to pass the length check.
     - tests/test_judge.py, test_garbled_record_fails.

Change after the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - With a phase-driver chain inside each T/H cell, the two chains' mismatch moved the two cells' switch edges apart. The offset bench with ten seeds gave 4 to 9 mV rms of offset and a shift across common mode of up to 6.75 mV against 1.5 mV.
     - high
     - One driver chain of twice the width (thdrv) drives the switch gates of both cells. The second review read the plan with this change.
     - offset over ten seeds at every corner: worst shift 1.01 mV.

Deviation in the decision bench
-------------------------------

The plan keeps the opposite full-scale input until 30 ps before the sampling instant. Taken at the bottom-plate switch, no track-and-hold that meets 2.5 GHz can settle a 0.3 V step to 1 mV in 30 ps (that takes 5.7 time constants, 0.36 ns at 2.5 GHz), so the decision would be wrong rather than slow. The bench takes the sampling instant as the controller sees it, the clk falling edge at the pin: the input edge ends 30 ps before it, and the T/H settles during the clkgen and driver delay (0.22 to 0.50 ns, th_tran). Finding 12 of the second review asks for the same.
