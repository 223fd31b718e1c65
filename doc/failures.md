# Design failures

Each entry is a version that did not work, what caused it and how it was fixed.

## clkgen: phi fell before phs
The first cut drove phi through a NOR2_2, two inverters and an INV_8 so that it would trail phs (NAND2 and BUF_4) by about 30 ps. The by-hand run of the clkgen timing deck at typ put phi 3 ps ahead of phs, and 7 ps ahead at slow_cold, because the NOR's falling output and the large final inverter were faster than the NAND path. With phi first, the transmission gate would set the sampling instant, at a time that depends on the input level. We sized the phi path down (NOR2_1, INV_1, INV_4), which puts phi 18 ps behind phs at typ, 26 ps at slow_cold, 27 ps at slow_hot and 13 ps at fast_hot. A version with one more inverter pair lagged by 56 ps at slow_cold, more than the 40 ps that keeps the held value from mixing two instants.

## clkgen: the phases arrived too late for the decision budget
The second cut of clkgen took lat from two 4-stage delay cells in series (about 0.71 ns at typ). With the real comparator the decision bench gave 2.67 ns at slow_hot and 2.68 ns at slow_cold against 2.5 ns, because the delay cells stretch by 1.4 at the slow corners and the window from eq to lat grew to 0.9 ns. The second delay cell was replaced by a shorter one, which moved lat 0.2 ns earlier at slow_hot, and the decision came to 2.42 ns at slow_hot and 2.47 ns at slow_cold. The margin at slow_cold is small.

## clkgen: eq opened before the bottom plates were grounded
clkgen was first tuned against capacitive loads only. In the T/H transient with the real cells, the T/H's own phase drivers delayed phs by about 80 ps, so eq opened at the moment phs rose at the bottom-plate switches, and the held values were read while the bottom plates still floated (pedestal 83 mV). Two more buffers now hold eq, which opens 60 ps after phs rises at the switch gates at typ, and the benches read the held values on phs at the switch gate rather than at the pin.

## ngspice control language: comparisons written with < and >
In `let` and `if` lines of a .control block, `>` and `<` are read as output and input redirection. The first decision bench wrote each bisection result to a file named after the right-hand side and then always took the same branch, so the trip point ran to the edge of the search window. All benches now use gt, lt, ge, le and ne. The vector name eq is an operator too, so the record column for the equaliser phase is called eq_phase.

## th: bottom-plate switch sized for gate matching
The first T/H had a 56u bottom-plate switch, chosen so that its gate load matched the transmission gate and the phs and phi chains stayed alike. The offset bench with typ mismatch found a trip point of 12 mV in one sample and beyond 20 mV in another. Held values showed that the two T/H cells differed by about 20 mV at equal inputs. The charge that the large switch releases when phs falls lands partly in the MIM while the transmission gate still holds the top plate, and its mismatch between the cells is a pedestal difference. The switch is now 8u with a matching smaller second driver stage, and the same two samples gave trip points of -7.1 and 2.4 mV with a shift across common mode of at most 0.79 mV. clkgen's phi NOR was resized to bring the phs-to-phi gap at the switch gates back to 25 ps at typ.

## th: unbalanced driver chains
The first T/H drove phi through a 2/4 pin stage and the bottom-plate switch through a chain with an 8u switch as load. The phi chain was about 30 ps slower, so the gap at the switch gates was 77 to 104 ps against 30 ps at the pins. Both chains now start with the same 8/16 pin stage.

## th: pedestal too large with a narrow PMOS
With a 16u PMOS in the transmission gate the pedestal was -73 to -97 mV at typ, from NMOS feedthrough landing while the bottom plate floats. A PMOS as wide as the NMOS, turned off after it by a third driver stage, brought the pedestal within 36 mV at every corner in the T/H's own bench.

## th: sampling-instant shift with slow drivers
With 16/32 drivers the T/H bench with ideal phases gave k = 66 ps/V at slow_hot, because most of the hold node is sampled when the transmission gate turns off, at a time that depends on the input level. Doubling the drivers gave 48 ps/V. With the clock generator and the comparator in the loop the T/H transient gives 85 ps/V at typ, which is far above the 35 ps/V budget (see the open list).

## preamp: mixed lengths in the cross pair and the diode loads
An L=0.13u cross pair beside L=0.5u diode loads carried 4 % of the diode's current density at slow_cold and 55 % at fast_hot, so the cross-to-diode ratio could not be held. Both now use L=0.25u, and the ratio is set by width (0.69 to 0.73 over the corners).

## preamp: low gain with diode and cross pair alone
NMOS and PMOS gm/ID are alike inside the headroom window, so diode loads and the cross pair alone gave a gain of 2.6 to 3.7. Switched current bleeders that take about 37 of the 49 uA a side raised it to 7.0 to 8.7. Bleeders that stayed on during the latch phase left 15 to 18 uA for the cross pair and a 500 ps regeneration time constant, so their gates are switched off with the diode gates.

## preamp: wide input pair
A 40u/0.3u pair sat so low in VSG that at 0.1 V input the latch common mode (0.47 to 0.5 V) pushed it into triode, and the outputs never separated by 0.4 V. A 28u/0.3u pair lifts the common source node.

## preamp: tail unit out of saturation at slow_cold
With the bias unit at 2u/0.5u the tail's VDSsat was about 0.21 V, and at 0.4 V input at slow_cold the tail lost 16 % of its current. The unit is now 8u/0.5u (gm/ID 14 at 10 uA), and the tail is ten such units.

## preamp and sr_latch: minimum-length switches and an unbuffered SR stage
Minimum-length gate switches and equaliser were nearly off at slow_cold when passing 0.45 V, and the previous decision stayed on the diode gates; they are now L=0.25u. An SR stage that drove the NOR latch directly, fired 0.1 ns after lat, repeated the previous decision at 5 mV because of the state-dependent load; it now has buffers, a NAND latch, a longer clock delay and a 4u input pair.

## wake: binary counter too large, and write_spice unusable
A binary saturating counter came to 334 transistors. A 4-bit LFSR with a sticky ready and merged clock gates brought it to 268. Yosys's write_spice orders cell pins as Liberty lists them, leaves out the supplies and joins aliases with a voltage source, so the netlist is written from Yosys's JSON in the kit's SPICE pin order by scripts/wake_netlist.py.

## judge: kickback read as tracking
The first freeze check compared the range of the held node with the range of the input in the hold window. In the first whole-macro run the latch's kickback moved the held nodes by up to 74 mV about 1 ns after the sampling edge, and the check failed every clock although the decisions were right. The check now takes the rms distance between the held node and the moving input, which is large for a held node whatever steps it takes.

## Offset shift across common mode from the T/H phase drivers
Ten seeds at each corner (offset bench, after the bottom-plate switch was reduced) gave a worst shift of 6.75 mV at slow_cold, 5.64 mV at slow_hot, 4.66 mV at fast_hot and 5.00 mV at typ, against 1.5 mV, with an offset spread of about 6 mV rms. In one slow_cold seed the trip point was 13.1 mV at 0.1 V and 6.4 mV at 0.4 V, and switching off the mismatch of both T/H cells (mm_ok=0 on their devices) brought it to 0.07 mV, so the difference between the two cells was the cause.
- First attempt: each transmission-gate device was split into four separate fingers, because the kit draws one length error for an instance however wide it is. At slow_cold the worst shift fell only to 5.17 mV and the offset spread to 4.3 mV rms.
- Second attempt: a run with only the T/H drivers' mismatch switched on gave 2.9 mV of offset. Each cell had its own phase drivers, and their mismatch moved the two cells' switch edges apart, which changes how the switch charge divides. One driver chain (blocks/thdrv.sp, twice the width) now drives both cells' switch gates. Ten seeds at slow_cold gave a worst shift of 0.70 mV, a worst bow of 0.13 mV and an offset spread of 1.5 mV rms.

## Comparator: decision at slow_cold after the T/H changes
After the T/H changes, CI's sign-off run gave 2.70 ns at slow_cold and 2.51 ns at slow_hot in the decision bench. Probing one case showed the cause. At 0.1 V input the latch nodes rose to 0.58 to 0.69 V after lat, within 0.1 V of the pair's common source (0.66 to 0.70 V). The input pair went into triode and the difference grew only from 3 mV to 25 mV in 0.4 ns. Firing the SR stage later, or widening its input pair, did not help. Widening the diode loads and the cross pair three times (same ratio, so the same track-mode loop gain) kept the latch nodes about 60 mV lower, and the decision came to 2.37 ns at slow_cold and 2.28 ns at slow_hot. The wider loads run at a lower current density and cut the preamplifier gain to 6.4 at typ, so the bleeders were raised from 7u to 8u (40 of the 50 uA a side), which restored 8.8 at typ (5.8 at fast_hot, 12.2 at slow_cold).

## Comparator layout: the decision bench found no bias or clkgen
The first comparator configuration ran benches/decision.sp as it stands, and ngspice stopped at `unknown subckt: xdut.xbias`. The deck includes blocks/forhold.sp, which only instantiates sampler, clkgen, bias and sr_latch, because in signoff/forhold.toml these are cells and signoff supplies them. In signoff/comparator.toml only the comparator is a cell. The configuration now includes the four schematics through `[spice] include`, together with the kit's standard-cell netlist for the gates inside clkgen and bias, which signoff does not supply since the deck does not instantiate them itself.

## Comparator layout: first DRC of the full cell
The first drawing with the bleeders gave three kinds of error in the kit's deck:
- M3.b: the tail has 11 fingers a side, drawn as parts of 6 and 5 fingers beside the two pair rows. Both parts were placed from the same inner edge, so their gate contacts, and the vbp columns on them, lay 0.44 um apart. Both parts are now centred on one column.
- M1.e: the Metal1 joins under the bleeder switches lay 0.21 um from the tap rail's Metal1, which the ptap1 PCell draws to within 0.03 um of its active edge. The wide-line rule wants 0.22 um. The joins now lie 0.2 um further from the rail.
- M2.d: the vbn strap on the taps' single drain strip was a 0.3 um square, under the 0.144 um2 minimum area. It is now 0.8 um long.

## preamp_dc on the extracted comparator
Once signoff/forhold.toml simulated the comparator from its layout, preamp_dc at typ stopped with `no such device or model name n.xc.xpre.xda.nsg13_lv_nmos`. The bench reads the diode load's and the cross pair's gm from the devices themselves, and the extracted netlist numbers its devices afresh. The bench now reads the load current and the gm ratio from replica devices biased at the comparator's output voltages, and runs on the extracted comparator: gain 4.53, cross-to-diode gm ratio 0.706 and least diode-load current 14.2 uA at typ (`signoff sim signoff/forhold.toml preamp_dc --corner typ`, commit 7e7206f). The ratio of each half under mismatch needs the devices themselves, so benches/preamp_devices.sp runs with `--schematic` (make preamp-seeds).

## Comparator layout: output columns on Metal4 side by side
The first redraw moved the outp and outn columns from Metal3 to Metal4 at 1 um either side of the axis, to take them away from the vbn, cs and input columns on Metal3. On Metal3 the vbn and cs column between the outputs had screened them from each other. On Metal4 nothing did, and Magic gave 1.14 fF between the two columns alone. The output columns now lie at 2 um either side (0.52 fF between them), and the input and diode-gate columns moved out to 3.5 um.

## Comparator layout: lighter outputs gave almost no speed
With outp and outn down from 22 to 16.7 fF of wiring and the capacitance between them from 5.1 to 2.7 fF, the decision bench at slow_cold moved only from 2.414 to 2.409 ns (commit 631cacc against c666782). We ran the bench's deck by hand with the comparator's schematic devices and its extracted wiring capacitors, leaving out one group of capacitors at a time. Those on lat, latb and eq cost about 37 ps, most of it the 3.6 fF between the lat and latb lines, which ran side by side at 0.6 um pitch above the switch row and above the mirror row. The two lines swing in opposite directions, and latb comes from a small inverter (xinvp, xinvn). The eq line now runs between lat and latb above the switch row, and an empty track separates them above the mirror row. That brought their coupling to 1.1 fF and the bench to 2.396 ns (bf404a6).

## Comparator layout: hold capacitor beside the outp column
The hold capacitor lies on the left of the axis only. With its bottom plate 0.7 um from the outp column, outp carried 0.4 fF more than outn, most of it to vss. The plate now keeps 1.2 um from the column and the difference is 0.15 fF. This sets the cell's width, now 29.2 um.

## Comparator layout: unequal input-to-output couplings
In the first redraw the lower pair row strapped outp low and outn high and the upper row the other way round. Each input gate line reached only its own input column, so the two inputs' lines crossed the output columns in different numbers, and Magic gave 0.31 fF from inp to outp against 0.35 fF from inn to outn, and 0.62 against 0.67 fF for the crossed pairs. Both rows now strap outn low and outp high, so the pair with its gate lines is unchanged when turned half a turn with A and B exchanged, and both output columns run past the top input line. The couplings are now 0.38 against 0.41 fF and 0.60 against 0.61 fF. The two rows' straps face each other across the gap between the rows, which added 0.07 fF between the outputs and 3 ps at slow_cold (2.399 ns, f96c646).

## Comparator layout: DRC of the redrawn cell
- M1.b: dummy gates contacted below the cross-pair and load rows lay 0.09 um from the source strips running down to the rail. The dummies are contacted above the rows.
- M3.b: the hold capacitor's vss via left a 0.12 um notch on the vss column between its Metal3 pad and the rail via's pad. Those vias have no Metal3 pad now, since the column encloses them.
- V3.b: the right switch's rise into the outn column lay closer than 0.22 um to the equaliser's via to that column. The equaliser's Metal3 strap now reaches the switch's via instead.

## Comparator layout: decision run on a stale drawing
One decision run at slow_cold stopped with "timestep too small" after a singular matrix on two unnamed nets. build/gds/comparator.gds still held a trial drawing with the hold capacitor moved off its nets, and signoff sim extracted and simulated it as it was. Every decision run now follows `make layout` and a DRC and LVS run.

## Comparator layout: 2.25 ns is out of reach by wiring
The decision deck at slow_cold, run by hand on the extracted comparator of commit 631cacc with every wiring capacitor removed, gives 2.262 ns, the same as the schematic (2.263 ns, `signoff sim signoff/forhold.toml decision --corner slow_cold --schematic`, commit a8da444). The 10% margin below the specification's 2.5 ns (2.25 ns) therefore needs a change in the circuit, not in the wiring. With only the capacitors on outp and outn removed (bf404a6) the deck gives 2.292 ns. Of the wiring that remains on each output, about 7 fF lies in the devices' own contact strips and gate bars and the Metal1 beside them, which the routing cannot change.

## Bootstrapped T/H: the boost capacitor's bottom plate floated at the start of track
In the first bootstrapped version the base of each boost capacitor was released by the same phase that starts the track. The boosted gate then charged from the top plate while base floated, so top and base fell together: base reached -0.27 V and top 0.72 V, which forward-biased xcharge's source junction into its n-well by 0.48 V (by-hand T/H transient, typ, working copy on e75b62f). base is now held at vss by its own phase, clear, until a delay cell after phi, and xpre lifts boost from vdd to a threshold below VDD before the top plate is connected, so the top plate gives only the last part of the charge. The worst well junction then sat at 0.10 to 0.15 V forward.

## Bootstrapped T/H: gate drive lost to charge sharing
With a 220 fF boost capacitor and no xpre the gate drive in track was 0.80 V at typ with 0.4 V in and 0.84 V with 0.1 V in, against 1.2 V of supply, because about 100 fF of gate and top-plate load shares the capacitor's charge (same run). A 600 fF capacitor and xpre bring it to 1.06 V and 1.08 V (sampler alone, typ).

## Bootstrapped T/H: link gate pulled up too slowly
With a 1u pull-up, link rose only to 0.58 V by the time the pull-down acted, so xlink stayed on and the pull-down also discharged the top plate through it. boost fell late and the top plate lost 0.4 V (by-hand run, typ, working copy on e75b62f). link is now pulled to vdd by an 8u PMOS on phs_n, at the same stage as the bottom-plate switch.

## Phase drivers: overshoot above the rails
Three structures in the first thdrv drove logic nodes well outside the rails. Long-channel inverters (L=0.5u) used as a delay overshot to 1.46 V at typ, because their weak outputs could not hold against the Miller current of a sharp input edge. Stacked NMOS whose lower gate fell last left the node between them floating at -0.2 V. off_n rose to 1.38 V at typ when off rose. The delay is now a kit delay cell with a buffer, each stack has the first-falling gate at vss, and off_n has a 24 fF MIM. At typ the worst device voltage of the sampler came to 1.32 V (th_tran, typ, a615f3e). At fast_hot (1.32 V supply) every fast logic edge still couples 50 to 130 mV beyond the rails, so the row on device voltage is not met there (see the T/H results).

## Bootstrapped T/H: capacitive kick from phs_n
A 37 fF MIM from phs_n to boost, meant to start the gate's fall at the bottom-plate edge itself, cut the gap between phs_n and the boosted gate from 52 ps to 8 to 27 ps (working copy on e75b62f). The gate then reached its threshold while phs_n was still falling, earlier at 0.4 V than at 0.1 V because of the switch's body effect, so the shift of the sampling instant rose from 16 to 85 ps/V at slow_hot and from 9 to 31 ps/V at typ (T/H transient). A 30 fF kick still gave 87 ps/V at slow_hot in a ramp run. The kick was removed.

## Bootstrapped T/H: half-width dummy on one phase
A dummy of half the switch width on off left -31 to -55 mV of pedestal at slow_cold, and on off_late +51 to +84 mV at typ (DC runs of the T/H transient, 150 fF MIM). The input side takes most of the switch's channel charge while boost falls over 25 to 50 ps, so a dummy that turns on late over-compensates and one that turns on with the pull-down under-compensates by an amount that moves with the corner. The dummy is now 6u on off and 2u on off_late (half the width in all), and the pedestal stays within 23 mV at every corner (th_tran, all four corners, a615f3e).

## T/H transient: k from a tone with a fixed threshold
The first T/H transient for the bootstrapped cell took k from the second harmonic of a 206.25 MHz tone on vin with vthr at 0.25 V, as for the first cut, and gave 55 ps/V at typ (working copy on e75b62f). The same tone with vthr following it gave 9 ps/V, and ramps through each level with vthr at that level gave 7 to 10 ps/V. With vthr fixed, the comparator's input pair is steered by the tone, and its gate capacitance, part of the hold node, swings with the level. The decisions that rebuild a waveform are those where the held values are nearly equal, so the pair is balanced then. The bench now takes k from ramps with the threshold at each level. Part of the first cut's 63 to 126 ps/V was this effect. With a 150 fF MIM and a fixed threshold the 206.25 MHz tone still gave 64 ps/V at typ and 89 to 150 ps/V at the slow corners, which matters only for decisions far from the threshold.

## Operating point in power-down at slow_cold
With the switches open in power-down, both hold nodes float on leakage at any operating point taken with pd high. At slow_cold the operating point then failed (trouble with node ibias) in some T/H transient runs and in the whole-macro pd and wakeup benches. An .ic on the hold nodes fixed each bench, but every bench that starts in power-down would have needed one. Each cell now has a 0.5u NMOS that ties its hold node to vss while pd is high, so the sampler has a pd port, and the operating point converges at every corner without a start value.

## T/H bandwidth: window opened before the track phase settled
The first multi-tone th_ac window started 1.3 ns after phi rose. At slow_hot the delay cell that releases base and the boosted gate's rise take about 1.4 ns, so the window caught the end of the settling and gave 2.58 GHz instead of 3.07 GHz. The window now starts at 2.5 ns.

## Bootstrapped T/H: 2.5 GHz loss at slow_hot
With a 150 fF MIM and an 8u bottom-plate switch the held amplitude at 2.5 GHz was 3.2 dB down at slow_hot, over the 3 dB row (th_tran, working copy on e75b62f). The bottom-plate switch sits in series with the MIM in track, and most of the loss was the track-mode response, not the gap between the bottom-plate and gate instants: a 48u cascode left the gap and the loss unchanged, and a 20u switch gained only 0.04 dB. A 16u bottom-plate switch and a 123 fF MIM (111 fF at cap_bcs) gave 2.35 dB (th_tran, slow_hot, a615f3e).

## Bootstrapped T/H: memory of the level at the start of track, and the decision at slow_cold
With the bootstrapped cell (2u xinput) the decision bench gave 2.51 ns at slow_cold against the 2.5 ns row (2.37 ns with the first cut), the worst case being 0.4 V common mode after the opposite threshold step. The held difference at eq was only about half the 1 mV overdrive. A T/H run with plain capacitors in place of the comparator showed why: after a 0.3 V step 30 ps before clk falls, the held value is 0.38 mV lower than with the input at its final level throughout, and the boosted gate's drive is 3.5 mV higher (slow_cold). The step must come after the boosted gate has risen at the start of track for this to happen; a dip of the input during the track phase leaves nothing. So the boost's charge, and with it the switch's channel charge at the sample, carries the input level of the start of track. The charge through xpre, xcharge and the cascode differed by less than 0.1 fC between the two histories, and shrinking xpre and xcharge to 0.15u or doubling the delay before clear falls left the memory unchanged, so its mechanism is not yet found. A wider xinput made it worse (2.59 ns with 6u). A 1u xinput lets base, and with it the gate drive, lag a fresh step by about 0.3 ns, which offsets the memory for a step just before the sample: 0.05 mV at every corner for the bench's step, and the decision came to 2.46 ns (decision, slow_cold, 03b56d3). A step 0.25 to 1 ns before the sample still leaves 0.35 mV at slow_cold.

## clkgen: lat fired earlier from a shorter delay pair
The preamplifier builds little more gain after about 0.2 ns of the eq-to-lat window, so lat was taken from a shorter pair of delay cells (sd2 and sd1 in place of sd3 and sd2), about 150 ps earlier (36d658a). At typ the window from eq opening to lat fell to about 80 ps. CI's run of that commit gave a noise estimate of 0.82 mV at typ and 85 C against 0.6 mV, because the window's response weights the preamplifier's density much less when the window is short, an offset shift of 1.63 mV at slow_hot and a wake-up offset of 1.05 mV at fast_hot. The change was reverted (82ece9a).

## Bootstrapped T/H: one stage less in the phs chain
To move the bottom-plate edge earlier, clkgen's phs output (an inv_8) was made to drive thdrv's second stage directly, with one inverter taken out of thdrv. The pulse at phs_n then collapsed into a runt at slow_cold, because the inv_8 could not drive the 64u stage within the pulse's width, and the switches never opened fully (working copy on bf2b6ed). The stage was put back.

## Decision at slow_cold with the power-down rest devices
With the pd rest devices in the sampler the decision bench gave 2.543 ns at slow_cold against 2.5 ns (working copy on bf2b6ed, schematic sampler). The worst case was 0.4 V common mode with the threshold stepped from 0.1 V 30 ps before clk falls. A T/H-only run showed the held difference at 0.40 mV instead of the 0.93 mV it has with the threshold at its final level throughout, so the memory of the level at the start of track (entry above on the bootstrapped T/H) halved the 1 mV overdrive. A 0.7u xinput brings the held difference to 1.02 mV in that run. The falling decision also passes one more gate in the SR latch than the rising one, so its NAND latch went from 1u to 2u and its buffers from 0.5u/0.3u to 1u/1u. Together they gave 2.449 ns on the schematic and 2.348 ns with the sampler extracted (`signoff sim signoff/forhold.toml decision --corner slow_cold`, a5420c7). Widening only the SR latch gave 2.474 ns, with lat from the shorter delay pair.

## th_ac: no operating point for the extracted netlists at slow_cold
With the extracted sampler, th_ac at slow_cold stopped with "timestep too small" after gmin and source stepping had failed, in the sampler's own configuration and in the macro's. .nodeset and .ic on the boost nodes, more gmin steps and a larger gmin did not help. rshunt of 1e14 ohm converged with the comparator's schematic but not with its extracted netlist. rshunt of 1e12 ohm converges in both (4.72 GHz at slow_cold, b8e8e2e). It carries 1 pA at 1 V, which moves a hold node by 0.1 uV in 10 ns.

## judge: track window of the whole-macro runs at slow_cold
With the bootstrapped sampler, main at slow_cold gave no value: "vh_thr does not follow vthr in track" at every clk edge. phi rises only after lat has fallen in clkgen, and off then falls through a small NMOS stack, so at slow_cold the switches close 1.2 to 1.9 ns after clk rises. Until then the hold nodes sit up to 159 mV from their inputs (by-hand run of the same deck with the sampler's inner nodes saved, a5420c7), and they have settled by 2.1 ns. The judge's track window started 1 ns after clk rises. It now starts 2.5 ns after it, which still leaves 7.5 ns of track to check, and the record of that run gives 0 errors in 34 judged decisions. Tests now cover a late track start and a hold node that stops tracking.

## wakeup_offset: settled trip point taken from the operating point
The bench took the settled trip point from the first sample after the operating point. With the bootstrapped sampler that sample is not the steady state, because at the operating point the boost capacitors sit at a level set by leakage (finding 13 of the design review, for th_ac). At fast_hot one of the four seeds then differed by 1.40 mV between the first decision after ready and that reference (`signoff sim signoff/forhold.toml wakeup_offset --corner fast_hot --samples 4`, 19156e4). The settled trip point is now taken at the third sample, after two hold phases have recharged both boost capacitors, and the same four seeds give at most 0.11 mV. The two searches take 12 and 8 steps (24 and 23 uV), so the bench costs about as much as before.

## Sampler: base released before the boosted gates had risen, drawn cell at slow_cold
With the sampler extracted, th_tran at slow_cold gave a device voltage of 1.356 V against 1.32 V (1.22 V on the schematic), an n-well junction forward-biased by 0.33 V, and in one run a dip of the boosted gate in track. A by-hand run of the whole-macro deck with the inner nets saved showed why: clear fell 0.2 ns after boost had started to rise, before the gate had reached its level, so the charge that the boost capacitor gave to the gate pulled base to -0.24 V (main deck at slow_cold, a5420c7). The drawing's capacitance on boost and top slows the gate's rise, and the margin of the schematic was gone. A 1u pull-down stack for clear in place of 4u gave 1.227 V, 0.10 V forward bias and no dip (th_tran, slow_cold, working copy on 99d99cc), and weaker inverters after the delay cell gave 1.222 V and 0.15 V. The stack was taken, because it forward-biases the well least and draws less area. The decision bench at slow_cold stayed at 2.348 ns.

## pd: operating point on the SR latch's metastable balance
With the SR latch's NAND pair widened to 2u, pd at fast_hot gave 185 uA from an operating point with pd high, and 1.14 uA from an active run (99d99cc). The operating point had q and qb at 0.64 V, the latch's metastable balance, which no real latch holds, and the gates behind cmp drew the current. The bench now starts cmp at 0 V with an .ic, and gives 1.137 uA from rest, 1.142 uA from the active run and 1.107 uA with clk stopped.

## Sampler: device voltages beyond the rails
The project row holds the largest gate-to-source, gate-to-drain and drain-to-source voltage of any sampler device to 1.32 V. The extracted sampler gives 1.350 V at typ and 1.472 V at fast_hot (th_tran, e90fb95), while the slow corners stay near 1.23 V. The boosted devices are not the cause. A by-hand run of th_tran that prints every pair above 1.3 V found, at typ, off_n kicked 0.14 V above vdd when the boosted gates rise through xpre, and at fast_hot off_n at 1.43 V, the output of the kit's own delay cell (phi_late) at 1.43 V and phi_t against off_m at 1.40 V. Each is a logic node that a fast edge kicks about 0.1 V beyond its rail through the Miller capacitance of the gates it drives or of its own driver, and at fast_hot the supply itself is 1.32 V, which leaves no room for any kick. Three attempts did not close the row:
- phi_t's driver cut from 12u/24u to 4u/8u, to soften its edge: 1.568 V at fast_hot (schematic sampler), because the weaker node gave way more to the Miller current.
- phi_t's driver doubled to 24u/48u and the MIM on off_n raised from 24 to 54 fF: 1.326 V at typ and 1.436 V at fast_hot (extracted, working copy on b8e8e2e).
- the same with 96 fF on off_n: 1.433 V at typ and 1.429 V at fast_hot, because the slower off_n moved the worst kick to another node.
The row stays on the open list with the drawn cell's figures. Gate-to-bulk of the boosted switch, printed beside the row, reaches 1.61 V at fast_hot.

## Decision with the sampler's schematic in the comparator's configuration
CI's run of 10db511 gave 2.540 ns at slow_cold in signoff/comparator.toml, where the comparator is extracted and the sampler comes from its schematic, against 2.348 ns in the macro's configuration with the sampler extracted. The sampler's schematic lost its estimated wire loads when the cell was drawn, and without them the level memory at the start of track is larger. Narrowing xinput again offsets more of it (`signoff sim ... decision --corner slow_cold` in both configurations, working copies on 10db511):

| xinput | comparator.toml (sampler schematic) | forhold.toml (sampler extracted) | k at slow_cold |
|---|---|---|---|
| 0.7u | 2.540 ns | 2.348 ns | 15.8 ps/V |
| 0.6u | 2.474 ns | 2.316 ns | |
| 0.5u | 2.402 ns | 2.284 ns | 19.3 ps/V |
| 0.4u | 2.329 ns | 2.246 ns | 26.3 ps/V |

The gate drive now lags a ramp for longer, so k rises. 0.4u was taken, which gives the decision 10 % of margin with the cell drawn and leaves k 25 % inside its row.

## th_ac in the sampler's own configuration at slow_cold, and offset_shift with a 0.4u follower
CI's run of 1cb68db (0.4u xinput) gave offset_shift 1.575 mV at slow_cold, sample 9, against 1.5 mV, and th_ac in signoff/sampler.toml, where the comparator comes from its schematic, again found no operating point at slow_cold despite rshunt of 1e12 ohm. The follower is now 0.5u (45f75e7), between the decision's margin and the offset row. Neither fix has been rerun yet, so both rows stay on the open list. The out_of_reach key of the device-voltage row was removed, because signoff reads its entries as files of the attempts' records and the entries were sentences.

## offset_shift at slow_cold: the bottom-plate switch
With the follower at 0.5u the offset run at slow_cold (10 seeds) still gave 1.575 mV on sample 9, the same figure as with 0.4u, so the follower was not the cause. Probes of that seed showed the signal and replica hold nodes 0.59 mV apart at 0.1 V and 0.63 mV the other way at 0.4 V after the sample, which is most of the shift; the comparator adds the rest. The difference builds up while the bottom plates float and the top switches open. Scaling device groups in the extracted netlist, with the seeds' draws kept, and measuring the held difference over all ten seeds at slow_cold gave a worst spread from 0.1 to 0.4 V of 1.21 mV as drawn, 0.98 mV with the bottom-plate switch at half width and 0.89 mV at 0.3 of it, while the dummies, the top-switch PMOS, the pull-down and the MIM moved it by 10 % or less. The likely mechanism is that the bottom-plate switch's drain junction holds the floating bottom plate, so more of the top switch's level-dependent charge stays on the hold node; this was not isolated further. It is now 8u instead of 16u, and the offset run at slow_cold gives a worst shift of 1.007 mV (sigma 0.285 mV, was 0.527 mV).

## th_ac: operating point at 0.4 V, and with the planted fault
In the sampler's own configuration (comparator from its schematic) th_ac found no operating point at slow_cold for the 0.4 V level, and the planted fault charge_gate_on_off, whose boost capacitor floats in hold, found none at all with rshunt at 1e12 ohm. The operating point is now always taken at 0.25 V and the levels move to their target in the first 0.1 ns, while the sampler holds, and rshunt is 1e10 ohm (100 pA at 1 V). The bandwidth at slow_cold is 4.44 GHz in that configuration, and the fault gives 1.84 GHz at slow_cold in a run by hand of its deck.

## Model against the transistors: the sampling instant
The model bench compares the model's held difference (signal less replica, threshold at 0.25 V) with the extracted T/H at 201.5625 MHz, 32 samples, against 1 mV. Three ways of measuring the effective sampling instant were tried on the same runs of model_th, each judged by hand on the bench's saved rows:
- Ramps of 0.1 V/ns through each level, as th_tran takes k: 1.48 mV at slow_cold. The ramps put the instant about 10 ps earlier than the tone, although 0.05 and 0.2 V/ns gave the same instant, so slew alone is not the cause.
- Small probe tones (50 mV at 201.5625 MHz) crossing each level rising and falling at 0.5 ns after clk falls: 1.184 mV at slow_cold, 1.348 mV at typ, 0.644 mV at slow_hot and 1.964 mV at fast_hot (`make model` on an uncommitted working tree of e5998b4). A full-scale probe through mid-scale gave the same instant within 0.25 ps, so amplitude is not the cause either. The error was a timing error that grew with the distance between the probe's crossing and the instant, up to 0.27 ns at fast_hot.
- The arcsine that turns the probe's swing into time now divides by the held difference's own gain, about 0.93 from the pedestal's slope. Refitted on the same rows: 0.248 mV at typ, 0.975 mV at slow_cold, 0.520 mV at slow_hot and 0.237 mV at fast_hot. `make model` with this fit and rshunt of 1e10 ohm in model_th (added for the planted fault's operating point, below) gave 0.252, 0.913, 0.510 and 0.239 mV.
The rest at slow_cold is a gain error of 0.4 mV and a third harmonic of 0.3 mV. The DC pedestal's slope falls from 0.93 at mid-scale to 0.91 at the ends, and the tone shows less of this compression than the DC runs do.

## Planted fault for the model: a tenth of the switch width
A switch at 0.8u instead of 8u (both halves, schematic and drawing) was tried first as the planted fault that must move a model figure. The model gave sfdr_200 of 51.2 dB at slow_cold, still above 48 dB, because the bootstrapped gate keeps Ron's swing over the input range small even at ten times the resistance, and only the agreement row moved (4.4 mV). The planted fault is now the switch's gate wired to off_n instead of the boosted node, which gives 36.1 dB at slow_cold (`signoff sim ... model --corner slow_cold` on a patched copy). Its first run stopped when seed 7's operating point failed at ibias, so model_th now has rshunt of 1e10 ohm, as th_ac has.

## SFDR curve: a coherent record refused as leakage
`make sfdr` on CI's parameters of e10dfd5 stopped at fast_hot near 300 MHz: the leak check read the tone as 1.8e-4 bins off bin 1 and its leakage of -74.9 dBc as reaching the largest spur at -69.9 dBc. The record is coherent by construction. The sine fit's frequency is pulled by the record's own harmonics, which sit next to a tone in bin 1. Leakage below -66 dBc (an offset under 5e-4 bins) is no longer taken for an off-bin tone, and tests/test_spectrum.py keeps that record as a case. An SFDR above about 66 dB is therefore not proof of coherence.

## Preamplifier: gain of 8 at fast_hot
A 200 uA tail with the 28u pair of the first cut would have put the pair at VSG 0.60 V and the tail out of saturation at slow_cold, so the pair went to 80u/0.2u (the same VSG as 80u/0.3u for half the gate capacitance). With the diode loads and cross pair at their old shape the gain was 6.5 to 7.4 over the corners at 0.25 V, and the loads' output conductance at fast_hot held it there. Raising the cross-to-diode ratio was not open, because ten seeds at slow_cold already lift the loop's ratio to 0.79 at a nominal 0.75. What reached 8.1 at fast_hot was a larger bleeder share at L=2u, in fingers of one width with their mirror, and a 12u bias unit (0.83 uA/um) for a tail that stays saturated at 0.4 V at slow_cold. The share is bounded by the 10 uA floor on the diode loads at slow_cold and 0.45 V, so both figures have little margin (preamp_dc, schematic, at df5ddf8).

## Preamplifier: bleeders switched at the gate
With 72u/2u bleeders the old scheme, which grounded the bleeder gates at lat and reconnected them to vbn for track, shared about 0.9 pF of gate with vbn's 150 fF. The two bleeder gates were left 4 mV apart after a decision, about 2.4 mV referred to the input, and a 1 mV decision after a full-scale opposite input came out wrong at slow_cold. The bleeders now keep their gates on vbn and are opened at lat by a switch in the drain.

## Preamplifier: vbn during the decision
With the bleeder gates on vbn, vbn rose by 0.1 V during each decision and took about 10 ns to return, so the outputs sat near 0.07 V at the start of the next track. The losing side's pair device is in triode while the latch holds, and the taps, which share its gate, take about twice their share of the tail. The taps and the mirror diode are now switched off at lat, so vbn holds on the bleeder gates through the decision.

## Preamplifier: finger widths of the mirror
Bleeders in 2u fingers at L=2u were 36 fingers a side, 94 um of row. In 9u fingers with a 7.8u single-finger mirror the diode loads lost a tenth of their current at slow_cold (7.4 uA instead of 10.7 uA), because the mirror ratio moves with the finger width at this length. The mirror is now one 9u finger like the bleeders, and the taps were widened from 3.5u to 3.95u to set the share.

## Comparator layout: bleeder drains meeting between the rows
The first drawing of the two bleeder rows, the upper with A and B exchanged, brought both rows' drains to a ka and a kb line in the gap between them. Where a lower A strip faces an upper B strip, the two Metal1 extensions overlapped and shorted ka to kb (LVS). Each row now has its own drain lines above it.

## Comparator layout: the inputs' coupling to the diode gates
With the taps' B gate line one level lower than A's, the inn line ran 0.35 um above the ga line, and the extracted cell coupled ga to inn with 0.36 fF against 0.16 fF to inp. When ga falls at lat this moved the held difference by about 0.2 mV at slow_cold. The taps' lines are now at one height, ending just past their vias, and ga couples to inp and inn within 0.05 fF. The inputs' total wiring is 23.50 and 23.51 fF, against 4.4 % apart before the shields.

## kickback: second case of each common mode garbled
The first draft of the kickback bench passed each case's readings out of its run through a string and rebuilt them with `compose` after `destroy all`. The second case of each common mode then printed a held difference of -3.18 mV for a 1 mV input and 0 ps from eq to lat, with ngspice warning of index limits (`signoff sim ... kickback --corner typ`, working copy on 54977aa). The likely cause is `compose` onto the vector that the first case had left in the const plot, which did not give back the eight readings. This was not isolated further. Each case now works out its figures inside its own run's plot and only updates accumulators made in the const plot before the first run.

## vin_kick: residue read at the next sampling instant itself
Read where phs_n crosses half the supply, the residue at typ came out at 6.9 mV, because that sample's own phase edges (phs_n falling through the bottom-plate switch into the MIM and the still closed switch) have already moved vin by then. The previous period's disturbance had in fact settled to 7 uV before the next clk edge (`signoff sim ... vin_kick --corner typ`, working copy on 54977aa). The residue is now the largest disturbance over the nanosecond before clk falls at the pin, which comes 0.2 to 0.5 ns before the sampling instant and before any edge of the next sample.

## power_up: one of eight samples inside the judge's band at slow_cold
The tone was placed so that the eight samples after ready straddled the threshold at least 9 mV away from it at typ's sampling delay. At slow_cold the crossing moved by 1.4 samples, one sample was held 3.9 mV from the threshold, and only seven decisions were judged (`signoff sim ... power_up --corner slow_cold`, working copy on 54977aa). The bench now reads nine samples. The held difference moves by about 23 mV a sample near the crossing, so at most one sample falls inside the 9.4 mV wide band wherever a corner puts the sampling instant.

## kickback: the step on the hold nodes after the decision
After lat the latch nodes' common mode rises, and through the pair's Cgd and the neutralisers' overlap both hold nodes step up together. The larger step came out at 138 mV on the comparator's schematic at fast_hot (kickback, `signoff sim ... kickback --corner fast_hot`, working copy on df5ddf8 with a scratch SR stage that had a fire net), against a 15 mV budget. Three trials were run at that corner:
- The preamplifier's n-wells at vdd instead of cs gave 119 mV. The pair's body at vdd raises its threshold and takes headroom at a 0.4 V input, which the tail has little of at slow_cold, so it was not kept.
- A wider cross pair and wider diode loads, to hold the latch nodes' common mode lower, gave 142 mV.
- Neutralisers at L=0.13u instead of 0.2u, with the same overlap, gave 124 mV and were kept (efdcb32).

On the extracted comparator the step is 43 mV at slow_cold and 97 mV at fast_hot. The step is a common-mode one and leaves the held difference within 0.011 mV, so it does not touch the decision. It reaches the input pin only when track starts, which vin_kick measures. A remedy needs the latch nodes' common mode held during the decision (a common-mode clamp or a reset of the outputs before the sampler returns to track), which is a larger change to the drawn cell.

## vin_kick: the sampling instant's charge at the pin
The largest disturbance at vin comes at the sampling instant. About 15 fC is drawn from the input as the switch gate falls, and behind 50 ohm, 1 nH and 0.3 pF it gives 28 to 38 mV over the corners, against 10 mV. The start of track adds 2 to 9 mV and the residue before the next sample is below 0.01 mV (`signoff sim ... vin_kick`, working copy on 54977aa). A trial with the whole dummy switch on off gave 26.5 mV at typ against 28 mV, too little to keep. Most of the charge is the channel's own, so a smaller peak needs a narrower switch (which costs the 2.5 GHz loss) or a buffer ahead of the sampler.

## clkgen: a faster phs path
clkgen took 0.50 ns from clk falling at the pin to phs_n falling at slow_cold, through six stages (NOR2, NAND2, BUF_8 and thdrv's two), and eq opened at 0.80 ns inside the bottom plates' regrounding. The phs stage is now one NAND of own devices that drives thdrv directly, behind an own NOR on clk and pd, and phs_n falls at 0.21 ns. The attempts on the way were run by hand on th_tran's circuit with the extracted sampler (working copy on 7e7c403):
- The pulse's end from a single INV_4: the pulse collapsed into a runt at slow_cold and phs_n never fell.
- The kit's NOR2_2 ahead of the single phs stage: a rose 0.27 ns after clk at slow_cold under the stage's gate load, and phs_n fell at 0.59 ns.
- Start and stop NANDs gated by an inverted pd: fast at fast_hot, but no operating point at slow_cold.
- eq and lat timed from the pulse's end (a delay cell and a NAND for eq, lat a delay cell after eq): eq opened 0.63 ns after clk at slow_cold with one inverter after the delay cell, and with three the front end's operating point failed at slow_cold in th_tran for some input levels (trouble with node ibias). Bisecting the netlist by hand showed the new eq and lat chains as the cause, though the mechanism was not found. eq and lat keep their own chains from a_n.

eq now opens 0.70 ns after clk at slow_cold, not 0.5 ns. thdrv's rising edge lags phs by about 0.17 ns at slow_cold against 0.08 ns for its falling edge, which stretches the bottom-plate pulse to about 0.25 ns, and the regrounding then takes up to 0.1 ns to settle within 0.1 mV. Reaching 0.5 ns needs a faster rising edge in thdrv, which is in the drawn sampler.

## clkgen: phs held low in power-down
With phs held low in power-down (an AOI stage with pd), pd gave 1.06 uA at fast_hot (1.14 uA before) and 0.046 uA at slow_cold, and pd_node_vdd_ratio 1.0003 at both (`signoff sim ... pd`, working copy on 7e7c403). The saving was smaller than the 0.92 uA trial, because the AOI's pd device and the wide NOR stack leak about 0.09 uA more than the old gates at fast_hot. With the bottom plates floating in power-down, th_tran's operating point then failed at slow_cold (trouble with node ibias), as the floating hold nodes once did. phs rests high in power-down again. A rest device on each bottom plate, as on the hold nodes, would let phs rest low, and that is a change to the drawn sampler. With phs high in power-down and the shorter phs path, pd gives 1.23 uA at fast_hot (1.14 uA before), because the wide PMOS stack of the input NOR and the phs NAND leak more than the kit gates they replace, and 0.04 uA at slow_cold, with pd_node_vdd_ratio 1.0003 at both (`signoff sim ... pd`, working copy on 7e7c403).

## th_tran: settled reads and the 2.5 GHz loss at slow_hot
th_tran read its pedestal, k and the 2.5 GHz loss halfway between phs_n rising and eq opening, inside the regrounding step at the slow corners. Each DC run now finds when the held difference has settled within 0.1 mV of its value as eq starts to open, and the ramp and tone runs are read at the latest of those times, because the input keeps moving the hold nodes through the open switches. Read that way the held amplitude at 2.5 GHz is 3.39 dB down at slow_hot and 3.07 dB at slow_cold against 3 dB (th_tran at both corners, working copy on 7e7c403 with the new clkgen). The fix belongs in the sampler. Two trials on the gap between phs_n and the boosted gate were run by hand with the sampler's schematic at slow_hot (DC run, 0.25 and 0.4 V):
- xoff_pa widened from 64u to 96u: the gap went from 49.7 to 46.1 ps.
- xpull and xcascode doubled to 48u: 52.0 ps, because off then carries more gate.
Neither moves the gap enough to bring the loss under 3 dB. A third trial aimed at the base path: xinput widened from 0.5u to 0.7u in both th cells, so that base and the boost capacitor's bottom plate follow the input with less lag. th_tran at slow_hot with the sampler's schematic (`signoff sim ... th_tran --corner slow_hot` on 92fd04a with the sampler's layout key removed, and the same with xinput at 0.7u) gave 2.967 dB before and 2.997 dB after, with k falling from 8.72 to 6.75 ps/V; the schematic's loss is 0.4 dB below the drawn cell's, and the wider follower did not lower it. The sampler and its drawing were not changed, and the row is on the open list.

## Sampler: boosted devices above 1.32 V at fast_hot
th_tran now checks every MOS of both th cells and thdrv, the kit delay cell's inner nodes included. At fast_hot every device but the two switch halves and xinput of each cell exceeds 1.32 V, the boosted ones by 20 to 85 mV (xlink 1.369 V, xlink_na 1.386 V, xpull 1.368 V, xdummy_b 1.366 V), and the delay cell's inner nodes give the largest figure (xp2, 1.509 V). At typ only off_n's two loads and the delay cell exceed it (1.35 to 1.37 V), and the slow corners stay at 1.26 V or below (th_tran, all four corners, working copy on 7e7c403). One attempt on the boosted devices was run by hand with the sampler's schematic at fast_hot: a 24 fF MIM on off, as off_n has, to damp off's overshoot above vdd. off's peak went from 1.375 to 1.374 V, xdummy_a's gate to source from 1.349 to 1.346 V, link to boost stayed at 1.398 V, and the gap grew by 1.1 ps. off's overshoot does not come from a fast edge of its own, and the MIM was not kept.

## SR stage: the ramp-fired draft fired too late
The first ramp-fired stage discharged a 6 fF ramp with 20 uA from an 8u/1u mirror device. It fired 0.92 ns after lat at typ (kickback, typ, working copy on 7e7c403) and 1.05 ns at slow_hot (hand run of the same netlist), far past the 0.5 to 0.55 ns budgeted from lat to the SR stage. The ramp's capacitance was mostly the wide L=1u device's own overlap and junction, so doubling it to 16u moved fire by only 50 ps (0.87 ns at typ, sr_offset on the same working copy). The local diode is now 1u/1u and the ramp device 3u/1u at 30 uA, which fires 0.55 ns after lat at typ and 0.63 ns at slow_hot (sr_offset, working copy on 7e7c403).

## SR stage: large cross pairs never resolved in time
With 4u/0.5u cross pairs on the first ramp-fired stage, the bench's ten copies had not decided when q was read 0.9 ns after lat, so the 13 to 26 mV rms it printed at their inputs was the copies' initial state, not an offset (sr_offset, typ, working copy on 7e7c403). Read at 3 ns, the unmismatched copy tripped at -13.8 mV, and a 10 mV threshold shift on an off precharge device moved the trip by tens of millivolts. Both output nodes charged to about 0.4 V together and then separated only slowly, and buffers with a higher threshold (2u/0.13u PMOS, 0.5u/0.5u NMOS) did not help. The stage now has 8u/0.25u inputs, an 8u tail, 4u/0.25u PMOS and 4u/0.5u NMOS cross pairs and 1u buffers, and the bench reads q at 3.6 ns and refuses a copy that has not reached a rail. Its unmismatched copy trips within 0.02 mV, and the input pair, the two cross pairs and nothing else move the trip.

## SR stage: slow to resolve with inputs of L=0.25u or more
The stage that meets its offset decides slowly. With 1 mV at the comparator input, q rose 1.19 ns after lat at typ and 1.62 ns at slow_hot (hand runs with the extracted comparator, working copy on 261922c), against 0.58 ns at typ for the minimum-length stage of 7e7c403. Of this, about 0.1 ns is fire to the tail, 0.15 ns charges both output nodes to the NMOS threshold, and the rest is regeneration from a small difference. At the slow corners the inputs see only about 0.58 V from source to gate, because the latch nodes sit near 0.47 V. Inputs of L=0.5u were 80 ps slower again at typ, and a larger input pair or tail did not speed it up. Not resolved.

## SR stage: referred offset at fast_hot
The ramp fires 0.55 ns after lat at fast_hot and 0.70 ns at slow_hot, while the latch grows more slowly at fast_hot over the same stretch, so at fire the difference has grown only 4.5 times there and the gain from the comparator input is 11.7. The stage's own offset is 10.9 mV rms at its inputs at fast_hot (3.9 mV at slow_hot), because the latch nodes sit at 0.38 V and the NMOS cross pair's share grows to about 1.9 times its threshold spread. This gives 0.94 mV referred against 0.3 mV (sr_offset, fast_hot, working copy on 261922c). A larger ramp capacitance would fire later at fast_hot, but slow_hot would move past 0.7 ns as well. Not resolved.

## SR stage: decision time at the slow corners
With the ramp-fired stage of 8u/0.25u inputs, decision gave 2.70 to 2.92 ns at slow_cold, and one of the four cases (held common mode 0.4 V, 1 mV below the trip point after a full-scale input above it) had no cmp edge within 3 ns of clk. At slow_hot the two rising cases took 2.78 and 2.88 ns and neither falling case gave an edge (decision at slow_cold and slow_hot, commit e6fcd4d). The stage of 7e7c403 gave 2.29 ns at slow_cold against the same 2.5 ns limit. Fire alone is 0.69 ns after lat at slow_hot against about 0.3 ns before, and the stage then takes about 0.9 ns more. On ideal inputs at slow_hot a 1 mV difference after a decision of the other sign needed 2.7 ns from lat to flip q, so the missing edges are slow decisions, not a stuck latch (hand run of the stage with ideal inputs, commit e6fcd4d). Cross pairs at minimum length (2u/0.13u) brought lat to q at slow_hot from 1.62 ns to 1.36 ns, against 0.98 ns for the old stage, and would roughly triple the NMOS pair's share of the offset at fast_hot. Not resolved. A stage that resolves within the 0.3 ns budgeted after firing needs another topology, not resizing of this one.

## kickback at slow_hot: wrong decision
kickback at slow_hot stopped with a wrong decision at 1 mV, held common mode 0.1 V, falling direction (kickback, slow_hot, commit e6fcd4d). This is the same slow decision as in decision at slow_hot, where the stage had not flipped q when the bench read it. typ, slow_cold and fast_hot ran (held change 0.0080, 0.0167 and 0.0076 mV, post step 70.4, 43.6 and 96.8 mV). Not resolved.

## SR stage: fired by a detector on the latch difference
The third attempt fired the clocked stage from the latch itself. Each latch node drove a PMOS follower (4u/0.25u from 5 uA, body on its source) that lifted it by one VSG, and two NMOS detectors (1u/0.25u) had their gates on one follower and their sources on the other latch node, so that their gate-to-source voltage was VSG plus or minus the latch difference and the latch's common mode dropped out. Replicas with gate and source on the same side, mirrored 2:1 onto the detector node as its pull-up, set the trip at twice the detectors' current at balance; fire was lat and the detector's fall, and the clocked stage and NAND latch were those of the ramp-fired stage. Runs of a scratch bench (the extracted comparator and the stage, eq opening at 0.3 ns, lat rising at 0.8 ns, 1 mV held, `signoff sim` at each corner, working copy on 29778df) gave:
- Followers of 2u at 5 uA and 10 uA: the detectors sat in moderate to strong inversion at balance, where their summed current grows only with the square of the difference, and the replicas left saturation; the stage fired at a latch difference of 0.22 to 0.63 V, and in one case at each setting (balanced input at slow_hot, and 1 mV at fast_hot with a 0.1 V held level) not within 2.7 ns of lat.
- Followers of 4u at 5 uA: the stage fired at 0.28 to 0.66 V of latch difference, 1.40 to 1.76 ns after lat at typ, 1.49 to 1.72 ns at slow_cold, 1.75 to 2.44 ns at slow_hot and 1.46 to 2.44 ns at fast_hot (held common mode 0.4 and 0.1 V). The detector node falls only once the detector current is several microamperes, far above its balance current, so the trip follows the detector's speed, not the ratio.

Whatever the detector, the latch is the cause. With 1 mV held the latch difference is 2.5 to 4 mV at lat, it hardly grows over the first 0.2 to 0.3 ns while the latch nodes' common mode rises by 0.1 to 0.15 V, and then it grows with a time constant of about 210 ps at slow_cold and 230 to 330 ps at slow_hot and fast_hot (held common mode 0.4 and 0.1 V), against the plan's 130 and 165 ps (the same scratch bench with a plain 2u/0.13u NMOS detector pair and 6 fF of wiring on each latch node, differences read every 0.1 to 0.2 ns). The difference reaches 30 mV only 0.9 ns after lat at slow_hot with a 0.1 V held level, so any stage that waits until its own offset no longer counts decides about 2.35 ns after clk there, against the 2.5 ns limit and the 2.0 ns aim. A lat-switched second cross pair on the latch nodes (24u/0.25u with an 8u switch to vss) brought the time constant to 172 ps at slow_cold, 215 ps at slow_hot and 193 ps at fast_hot (0.1 V held), and one of 48u/0.13u with a 16u switch did no better (226 ps at slow_hot), because it adds capacitance as fast as transconductance. Each latch node carries the input pair's drains, the neutralisers and the diode loads, an estimated 200 to 300 fF from the device sizes. Not resolved: the inverter-fired stage of 7e7c403 is kept, with fire as its firing net, and the sr_offset bench prints its time constant, firing point and referred offset. A latch that regenerates on light nodes, apart from the preamplifier's outputs, is the change left, and it belongs to the drawn comparator.

## power_up: pd's release found during the supply ramp at slow_cold
power_up looked for pd's falling edge from the start of the run, and at slow_cold found one at 250 ns, in the middle of the supply ramp, so the bench stopped with 'pd release or supply ramp not found' (`signoff sim ... power_up --corner slow_cold`, 92fd04a). pd follows the ramp through 50 ohm, and the gates it drives (clkgen's own input NOR since 60dd7b8) start to switch near half the final supply at slow_cold, and the current they draw most likely dipped pd across the level the bench looks for; the waveform was not saved, so the dip itself was not seen. The bench now looks for pd's release after the ramp has ended (from 500 ns), and slow_cold gives 0 errors with 9 of 9 decisions judged (working copy on 92fd04a).

## SFDR curve: fast_hot records refused from 700 to 1800 MHz
`make sfdr` on CI's parameters of 2ff1336 stopped at fast_hot near 700 MHz: the leak check read the tone as 5.7e-4 bins off bin 1 and its leakage of -64.8 dBc as reaching the largest spur at -60.5 dBc. The records at 1000, 1400 and 1800 MHz were refused alike (up to 1.1e-3 bins and -59.0 dBc), while those at 2200 and 2500 MHz and every record of the other corners passed. The records are coherent by construction, so the likely cause is the harmonics' pull on the sine fit of the entry above, now above the -66 dBc floor where the SFDR itself is near 60 dB. The curve is left out of the datasheet until the leak check can tell a harmonic-pulled fit from an off-bin tone, and the check is unchanged.

## CI: over its 120-minute limit
A clean-clone CI of ef51dae took 7426 s, and the landing's CI was stopped at 120 minutes while make check printed forhold's report. forhold's rows took 5129 s on eight cores in CI of 2ff1336, about 40,400 s of one core summed over the run folders: 14,100 s in the 16 wake-up offset runs (seven whole-macro runs of 253.5 ns each to find the trip point at ready, though it lay within 0.03 mV of the settled one on 14 of 16 seeds), 7,000 s in the 40 offset runs (three 12-step searches over +/- 50 mV where the trip points at 0.1 and 0.4 V lie within 1 mV of the one at 0.25 V), and 4,600 s in the model bench, whose 24 independent decks ran one after another; the planted switch fault reran that bench at both slow corners for 1086 s. The offset bench now searches 0.1 and 0.4 V within 3 mV of the 0.25 V trip point (falling back to the full search at the window's edge), the wake-up offset bench starts from a first-sample estimate and steps the search at ready away from the settled point, the model bench runs four decks at a time with preamplifier sweeps at 100 uV steps, and make check runs the drawn cells' configurations beside forhold's. CI of cfac9d3 took 4619 s (forhold's rows 4165 s, faults 326 s) with the same figures in every row but the two searched ones.
