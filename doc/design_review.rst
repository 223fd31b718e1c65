Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, again after the first cut, when the T/H became a bootstrapped switch, and a third time after the whole circuit was built. The tables keep the findings of all three rounds, the cases of a second reading of the first plan, and the repairs asked for after the first cut. Figures are from CI's run of commit 5599be9 on a clean clone (``signoff run``, with the sampler and the comparator extracted from their layouts and the other blocks from their schematics) unless a row names another run.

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

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - With a phase-driver chain inside each T/H cell, the two chains' mismatch moved the two cells' switch edges apart. The offset bench with ten seeds gave 4 to 9 mV rms of offset and a shift across common mode of up to 6.75 mV against 1.5 mV.
     - high
     - One driver chain of twice the width (thdrv) drives the switch gates of both cells. The second review read the plan with this change.
     - offset over ten seeds at every corner: worst shift 1.01 mV.

Findings of the third review
----------------------------

The built circuit was read at netlist and waveform level, block by block, and the revised plan by one reviewer who had no part in it. Findings 15 to 30 come from the built circuit and 31 to 35 from the revised plan. Figures in this table are from runs of ``signoff sim`` at one corner each, with the sampler and the comparator extracted from their layouts, on the commit or working copy that each row names. Rows whose fix belongs to the next piece of work (the model, CI time, the build's temporary folders and the documents) or to the drawing of the whole macro say so and give no figure.

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 15. The decision bench's opposite full-scale input left 2 to 4 mV held, not 1 mV, which flattered the margin.
     - high
     - The trip point is found with the very stimulus that is then offset by 1 mV, and the bench prints the held difference read from the hold nodes before eq opens.
     - decision (92fd04a): 1.408 ns at typ, 2.328 ns at slow_cold, 2.243 ns at slow_hot and 1.051 ns at fast_hot against 2.5 ns, with 0.929, 0.981, 0.941 and 0.926 mV held (least single case 0.925 mV at slow_cold); the project row decision_held_difference (0.9 to 1.1 mV) met at every corner. The plan's 2.0 ns aim is missed and listed (decision_time_aim).
   * - 16. The SR stage sets the offset at fast_hot: 8.1 mV rms over ten seeds.
     - high
     - The SR stage rebuilt and fired from the latch itself. Three stages were built and simulated (fired by a ramp from the tail's bias, the same with larger cross pairs, and by a detector on the latch difference); each fired late enough for its own offset and decided after 2.5 ns at the slow corners, because the latch itself is slow (finding 31). The inverter-fired stage is kept.
     - offset over ten seeds (92fd04a): 2.33 mV rms at typ, 1.12 at slow_cold, 1.11 at slow_hot, 8.58 at fast_hot (worst -15.08 mV); offset_shift at most 0.98 mV (fast_hot). Not met at fast_hot; the aim of 3 mV rms is on the open list (offset_spread_aim).
   * - 17. The preamplifier's gain was 4.4 against "near 10".
     - medium
     - A 200 uA tail of 240u/0.5u, an 80u/0.2u pair, bleeders taking a fixed share from tail-current taps, a three-finger equaliser with the same junction on both outputs.
     - preamp_dc (working copy on 03bd080): gain 9.17 typ, 10.17 slow_cold, 9.26 slow_hot, 8.10 fast_hot; least diode-load current 12.54, 10.30, 11.68 and 15.31 uA; tail headroom margin 210, 42.7, 62.5 and 392 mV and pair margin 39.1, 44.5, 23.8 and 14.2 mV over the held range.
   * - 18. Kickback ate 40 % of a 1 mV held difference, and up to 58 mV landed on a hold node after the decision.
     - medium
     - Dummy PMOS neutralisers from each output to the opposite input, sized to the pair's Cgd, and the kickback bench.
     - kickback (92fd04a): the held difference changes by 0.0084, 0.0099, 0.0095 and 0.0085 mV from eq opening to lat at typ, slow_cold, slow_hot and fast_hot, against 0.1 mV. The post-decision step is 70.6, 43.4, 62.2 and 97.0 mV against 15 mV, on the open list (kickback_post_step).
   * - 19. The model cannot see the second harmonic.
     - high
     - Belongs to the next piece of work (the model held to the transistors' harmonics).
     - No figure yet.
   * - 20. eq opened inside the bottom plates' regrounding at slow_cold, and th_tran read its held values inside the same step.
     - medium
     - A shorter phs path in clkgen (one own NAND stage behind an own NOR), and th_tran reads every held value once the difference has settled within 0.1 mV.
     - th_tran (working copy on 7e7c403 with the clkgen and th_tran of 60dd7b8): settled 92, 150, 145 and 63 ps after phs_n rises at typ, slow_cold, slow_hot and fast_hot, and eq starts to open 48, 60, 73 and 43 ps after that. Read settled, hold_loss_2g5 is 1.98, 3.07, 3.39 and 1.64 dB: unmet at the slow corners after three recorded trials on the gap and the base path (open list, hold_loss_2g5). clk to eq is 0.70 ns at slow_cold against 0.5 ns (open list, clkgen_eq_timing).
   * - 21. The device-voltage reason said that the boosted devices stay within 1.32 V, which was false.
     - medium
     - th_tran checks every MOS of both th cells and thdrv, the kit delay cell's inner devices included. One more attempt on the boosted devices (a 24 fF MIM on off) was run and not kept.
     - th_tran (same working copy): 1.366 V typ, 1.258 V slow_cold, 1.232 V slow_hot, 1.509 V fast_hot against 1.32 V; the open list names every device above 1.32 V at typ and fast_hot.
   * - 22. The sampler kicks its own vin pin by 25 to 30 mV at each sampling instant.
     - medium
     - The vin_kick bench behind 50 ohm, 1 nH and 0.3 pF. The cause is about 15 fC of the switch's own channel charge leaving through the input as its gate falls; the whole dummy switch on off took it from 28 to 26.5 mV at typ, too little to keep.
     - vin_kick (CI of 7e7c403): peak 27.5 to 38.0 mV over the corners against 10 mV, on the open list (vin_pin_peak); the residue row (0.1 mV before the next sampling instant) met at every corner.
   * - 23. Power-down current above its stretch row.
     - low
     - phs held low in power-down was built and simulated: 1.060 uA at fast_hot, but with the bottom plates floating th_tran lost its operating point at slow_cold, so phs rests high until the drawn sampler has a rest device on each bottom plate.
     - pd (working copy on 7e7c403 with the clkgen of 60dd7b8): 1.227 uA at fast_hot against 1 uA, on the open list (stretch_pd_current, pd_phs_low).
   * - 24. Matching was drawn but unchecked, and the comparator's input lines differed by 4.4 %.
     - medium
     - vss shield lines on both sides of each input column of the comparator (f80d9e8). The matching test and its planted fault come with the drawing of the whole macro.
     - The comparator's DRC and LVS in its own configuration; no matching test yet.
   * - 25. The layout holds a general router, and the hold nodes leave the sampler 101 um apart.
     - medium
     - Belongs to the drawing of the whole macro.
     - No figure yet.
   * - 26. CI took 77 minutes against 30.
     - medium
     - offset and wakeup_offset search within windows set by the trip point they already hold, the model bench runs four decks at a time, and make check runs the drawn cells' configurations beside the macro's.
     - CI of cfac9d3: 4619 s against 6897 s on 2ff1336, over the 30-minute aim and within the 120-minute limit (open list, ci_time_aim).
   * - 27. Parallel layout runs break each other through the kit's fixed PCell file.
     - low
     - Each PCell call gets a private temporary folder (54977aa). The run of two layouts side by side in separate checkouts belongs to the next piece of work.
     - No figure yet.
   * - 28. The routed sequencer is not the one simulated.
     - medium
     - Belongs to the drawing of the whole macro.
     - No figure yet.
   * - 29. Power-up needs pd high, and nothing said so.
     - low
     - The power_up bench (vdd ramped from 0 in 0.5 us with pd high and clk running, then pd released), and the requirement in the port table, the README and the datasheet.
     - power_up: 0 errors with 9 of 9 decisions judged at slow_cold (working copy on 92fd04a) and 0 errors with 8 of 9 at fast_hot (92fd04a), ready 246.8 and 246.5 ns after pd falls.
   * - 30. The flow's constraints give no reasons.
     - low
     - Belongs to the next piece of work (the documents and the flow's constraints).
     - No figure yet.
   * - 31. A gate delay cannot fire the SR stage at the right point at every corner.
     - high
     - The sr_offset bench prints the latch's time constant, the firing point and the SR stage's offset referred to the comparator input at every corner. The detector-fired and ramp-fired stages are recorded in Design failures; the latch's time constant, not the firing, is what misses the plan.
     - sr_offset (92fd04a): latch time constant 223 ps typ, 208 ps slow_cold, 290 ps slow_hot, 344 ps fast_hot against the plan's 130 and 165 ps; the kept stage fires 116, 147, 170 and 102 ps after lat; referred offset 2.90, 0.80, 1.57 and 7.17 mV against 0.3 mV, on the open list (sr_offset_referred).
   * - 32. A kickback budget up to the SR stage's firing cannot be met and does not matter.
     - medium
     - The 0.1 mV budget runs from eq opening to lat, and the change at the SR stage's firing is printed beside it.
     - kickback (92fd04a): to the SR stage's firing the held difference changes by 0.0130, 0.0236, 0.0230 and 0.0093 mV at typ, slow_cold, slow_hot and fast_hot, printed beside the row.
   * - 33. The longest runs would be made twice.
     - medium
     - Belongs to the next piece of work (CI time) and to the whole macro's configuration.
     - No figure yet.
   * - 34. A harmonic agreement within 1 dB is too tight for a 32-point record's third harmonic.
     - medium
     - Belongs to the next piece of work (the model).
     - No figure yet.
   * - 35. A literal centroid rule fails on the mirror-symmetric rows.
     - medium
     - Belongs to the matching test, which comes with the drawing of the whole macro.
     - No figure yet.

Deviation in the decision bench
-------------------------------

The plan keeps the opposite full-scale input until 30 ps before the sampling instant. Taken at the bottom-plate switch, no track-and-hold that meets 2.5 GHz can settle a 0.3 V step to 1 mV in 30 ps (that takes 5.7 time constants, 0.36 ns at 2.5 GHz), so the decision would be wrong rather than slow. The bench takes the sampling instant as the controller sees it, the clk falling edge at the pin: the input edge ends 30 ps before it, and the T/H settles during the clkgen and driver delay (0.22 to 0.50 ns, th_tran). Finding 12 of the second review asks for the same.
