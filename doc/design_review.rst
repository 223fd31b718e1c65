Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. The first table keeps their nine findings, the second the cases of a second reading of the plan. Figures are from the CI run of commit 78c1c3b on a clean clone (``signoff run``, schematic) unless a row names another run; figures of earlier versions are from single-bench runs (``signoff sim``).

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
     - Bottom-plate switch in each T/H, transmission-gate NMOS sized for 67 ohm at 0.4 V at slow_cold.
     - th_tran prints k at every corner: 83 ps/V at typ, 126 at slow_cold, 115 at slow_hot, 63 at fast_hot. Still open: the hold node is about 300 fF in track, not 130 fF, and the switch's on-resistance triples across the input range at 1.08 V. Listed in signoff/pending; sfdr_200 is not built.
   * - The preamplifier remembered the previous decision, and the pair's Cgd wrote it back into the hold node.
     - high
     - Equaliser across the preamplifier outputs, closed in track and opened after the bottom plates are grounded again.
     - decision at every corner, opposite full-scale input first: worst 2.37 ns at slow_cold. sim_typ: 0 errors in 130 judged decisions.
   * - The SR latch read the latch nodes as logic levels, and at fast_hot with 0.1 V in both set and reset were asserted.
     - high
     - A lat-clocked PMOS-input sense stage, precharged while lat is low, compares the two latch nodes with each other and feeds a NAND latch.
     - decision at held common mode 0.1 and 0.4 V at every corner (met), main at every corner: 0 errors (33 to 35 judged decisions).
   * - A series switch on the diode loads made the load negative and the preamplifier latched in track.
     - high
     - The diode loads' gates are switched (to the drain in track, to vss at lat) and their current path has no switch. Cross-to-diode gm ratio 0.65 to 0.72.
     - preamp_dc hysteresis at every corner: below 2e-8 mV. The run with mismatch seeds at slow_cold was not made.
   * - The offset's bow across common mode was missing from the SFDR budget.
     - high
     - Bow budgeted at 0.5 mV for the worst seed.
     - offset prints bow_mv beside shift_mv. With separate drivers in each T/H cell the worst bow over ten seeds was 1.08 mV at slow_cold and 1.72 mV at fast_hot. With one driver chain for both cells it is 0.13 mV at slow_cold.
   * - Regeneration was slower than budgeted with a cross pair sized like the diode loads.
     - high
     - A cross pair separate from the diode loads, and switched bleeders that leave the whole tail current to the cross pair at lat. Loads and cross pair three times wider than their current needs, so that the latch nodes stay below the pair's common source at 0.1 V input.
     - decision met at every corner with 0.13 ns of margin at slow_cold. The regeneration time constant is still over the 100 ps aim at 0.1 V input.
   * - A fitted aperture delay could hide a swapped sampling edge or a one-clock slip.
     - medium
     - Decision n is judged against the held difference of sample n read from the hold nodes, and a hold node that follows its input more than 1 ns after a falling clk edge fails the run.
     - tests/test_judge.py: a known-answer record passes, a swapped edge and a one-clock slip fail, a kickback step does not, and a missing or garbled record fails.
   * - Power-down current was specified with clk stopped, while the test clock may run in mission mode.
     - low
     - clk is gated by pd at the clkgen input and in the sequencer; the pd bench takes clk running for the row and prints clk stopped beside it.
     - pd at fast_hot: 1.27 uA running, 0.98 uA stopped, against the 1 uA stretch row. Listed as unmet.
   * - The CPU plan had no line for the model bench.
     - medium
     - The model is to take offsets from preamplifier sweeps rather than bisection.
     - Not built yet. CI's run time is recorded in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - The part of the hold node that is not the MIM follows the input until phi falls, so the held value mixes two instants and the sampled bandwidth can fall below 2.5 GHz while th_ac passes.
     - high
     - clkgen and the T/H's drivers keep the phs-to-phi gap at the switch gates at 15 to 35 ps over the corners.
     - A project row, hold_loss_2g5, from th_tran at every corner (at most 3 dB): 1.45 dB typ, 1.76 dB slow_cold, 1.88 dB slow_hot, 1.19 dB fast_hot, with a gap of 14 to 35 ps.
   * - The noise estimate used the settled preamplifier, while the latch fires after 0.35 to 0.55 ns, which understates the noise about twofold.
     - high
     - The noise bench weights the input-referred density with the response of the eq-to-lat window, whose length it measures from clkgen at the same corner, before adding kT/C.
     - noise: 0.51 mV at typ and 0.48 mV at slow_hot, both at 85 C (the settled estimate alone would be 0.22 mV for the preamplifier).
   * - With clk gated low in power-down the phases would sit in the decision state, leaving dynamic nodes floating.
     - medium
     - pd forces lat low, eq and phi and phs high through clkgen's input gate, whatever clk does; the SR stage is precharged and the preamplifier's outputs are held by its diode loads.
     - pd measures from an operating point with pd high (1.12 uA at fast_hot) and from an active run (1.27 uA); the row takes the worse.

Change after the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - With a phase-driver chain inside each T/H cell, the two chains' mismatch moved the two cells' switch edges apart. The offset bench with ten seeds gave 4 to 9 mV rms of offset and a shift across common mode of up to 6.75 mV against 1.5 mV.
     - high
     - One driver chain of twice the width (thdrv) drives the switch gates of both cells. This changes the plan, which put the drivers inside th. The change was checked by the benches listed here and has not been through an independent review.
     - offset over ten seeds at every corner: worst shift 1.46 mV at fast_hot (0.70 mV at slow_cold); th_tran gap 24 ps and loss 1.45 dB at typ.

Deviation in the decision bench
-------------------------------

The plan keeps the opposite full-scale input until 30 ps before the sampling instant. Taken at the bottom-plate switch, no track-and-hold that meets 2.5 GHz can settle a 0.3 V step to 1 mV in 30 ps (that takes 5.7 time constants, 0.36 ns at 2.5 GHz), so the decision would be wrong rather than slow. The bench takes the sampling instant as the controller sees it, the clk falling edge at the pin: the input edge ends 30 ps before it, and the T/H settles during the clkgen and driver delay (0.23 to 0.51 ns).
