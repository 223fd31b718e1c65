# Forhold

Forhold is a hard macro for IHP SG13G2 that gives a product chip's built-in self-test at least 2.5 GHz of tracking bandwidth behind a 50 MHz clock. It is the front end of an undersampling waveform digitiser. A track-and-hold with a bootstrapped NMOS switch samples the signal, an identical replica samples the test controller's DC threshold, and a preamplified regenerative comparator decides which held value is larger. Because the two held values carry the same pedestal and the same switch nonlinearity, these cancel at the decision point. A coherent tone and an 8-bit threshold sweep run by the controller rebuild the waveform point by point. Every device is a 1.2 V sg13_lv MOS, a cap_cmim or a kit standard cell.

```
 vin  --50R--> [ th (signal)  ] --vh_sig--+
                     ^                    +--> [ comparator: preamp + latch ] --> [ sr_latch ] --cmp--> [ wake ] --> dout, ready
 vthr --50R--> [ th (replica) ] --vh_thr--+        ^ vbp, eq              ^ lat          ^ lat             ^ clk, pd
                     ^ phs_n, off, off_n, off_late, clear (thdrv, one driver for both cells)
 clk, pd ----> [ clkgen ] --phs, phi--> [ thdrv ]  [ bias ] <-- ibias 10 uA, pd
```

Each th cell is an NMOS switch whose gate is lifted to about vin plus VDD in track by its own 600 fF boost capacitor, a small PMOS that opens first, a half-width dummy, a 123 fF MIM and an 8u bottom-plate switch. The gate's pull-down starts from the bottom-plate switch's own gate signal, so the sampling instant is set by phs_n. sampler (thdrv and both th cells) and comparator are drawn; the other blocks are simulated from their schematics.

## Results

All figures below are from one run of `.ci/run` on a clean clone of commit cfac9d3 with an empty HOME (4619 s), in which signoff's lock check passed for every configuration: SIGNOFF PASS for signoff/sampler.toml and signoff/comparator.toml, and SIGNOFF OPEN for signoff/forhold.toml, where the five rows that failed and the missed stretch row are on the open list. The planted faults of all three configurations were caught in the same run. doc/datasheet.md holds every row with its corner and netlist, the timing of one period and the main curves; `make datasheet` wrote it from this run.

| Row | Limit | Worst figure | Where | Margin | Extracted in the run | Status |
|---|---|---|---|---|---|---|
| sim-typ errors (128 clocks, 201.5625 MHz, four thresholds) | at most 0 | 0 | typ | | sampler, comparator | met |
| sim-typ decisions | at least 128 | 132 | typ | 3 % | sampler, comparator | met |
| whole-macro errors from pd falling | at most 0 | 0 | typ | | sampler, comparator | met |
| whole-macro decisions after ready | at least 32 | 36 | typ | 12 % | sampler, comparator | met |
| T/H bandwidth through 50 ohm | at least 2.5 GHz | 2.90 GHz | slow_cold | 16 % | sampler, comparator | met |
| T/H bandwidth, the sampler's own configuration | at least 2.5 GHz | 2.82 GHz | slow_cold | 13 % | sampler | met |
| decision at 1 mV after a full-scale opposite input | at most 2.5 ns | 2.33 ns | slow_cold | 7 % | sampler, comparator | met |
| decision, the comparator's own configuration | at most 2.5 ns | 2.33 ns | slow_cold | 7 % | comparator | met |
| held difference in the case that sets the decision (project row) | 0.9 to 1.1 mV | 0.926 mV | fast_hot | 3 % | sampler, comparator | met |
| offset shift over 0.1 to 0.4 V, ten seeds | at most 1.5 mV | 0.91 mV | fast_hot sample 6 | 39 % | sampler, comparator | met |
| input-referred noise at 85 C (estimate) | at most 0.6 mV | 0.358 mV | typ temp=85 | 40 % | sampler, comparator | met |
| preamplifier hysteresis | at most 0.1 mV | 1.6e-08 mV | slow_cold | 100 % | comparator | met |
| ready after pd falls | at most 300 ns | 260.3 ns | slow_cold | 13 % | sampler, comparator | met |
| offset at the first decision read with ready high, four seeds | at most 1 mV | 0.141 mV | fast_hot samples 1 and 3 | 86 % | sampler, comparator | met |
| active power at 50 MHz | at most 1.2 mW | 0.451 mW | typ | 62 % | sampler, comparator | met |
| power-down current, clk running (stretch) | at most 1 uA | 1.227 uA | fast_hot | -23 % | sampler, comparator | missed (stretch), open |
| errors after a supply ramp with pd high (project row) | at most 0 | 0 | slow_cold | | sampler, comparator | met |
| decisions judged after ready in the supply-ramp run, of nine (project row) | at least 8 | 8 | fast_hot | 0 % | sampler, comparator | met |
| held amplitude loss at 2.5 GHz (project row) | at most 3 dB | 3.39 dB | slow_hot | -13 % | sampler, comparator | missed, open |
| sampling-instant shift k (project row) | at most 35 ps/V | 26.24 ps/V | slow_hot | 25 % | sampler, comparator | met |
| largest sampler device voltage (project row) | at most 1.32 V | 1.509 V | fast_hot | -14 % | sampler, comparator | missed, open |
| highest sampler node in power-down against vdd (project row) | at most 1.05 of vdd | 1.0003 of vdd | slow_cold | 5 % | sampler, comparator | met |
| least diode-load current in track (project row) | at least 10 uA | 10.30 uA | slow_cold | 3 % | comparator | met |
| held difference's change from eq opening to lat, kickback (project row) | at most 0.1 mV | 0.0099 mV | slow_cold | 90 % | sampler, comparator | met |
| larger hold-node step after the decision (project row) | at most 15 mV | 97.0 mV | fast_hot | -546 % | sampler, comparator | missed, open |
| peak disturbance at the vin pin (project row) | at most 10 mV | 38.1 mV | fast_hot | -281 % | sampler, comparator | missed, open |
| vin pin's residue before the next sampling edge (project row) | at most 0.1 mV | 0.012 mV | fast_hot | 88 % | sampler, comparator | met |
| SR stage's offset referred to the comparator input (project row) | at most 0.3 mV | 7.17 mV | fast_hot | -2289 % | comparator | missed, open |
| SFDR near 200 MHz, 0.25 Vpp, 2 ps rms jitter (model) | at least 48 dB | 51.76 dB | slow_hot | 3.8 dB | model from sampler, comparator | met |
| SFDR near 20 MHz (model, stretch) | at least 58 dB | 68.62 dB | typ | 10.6 dB | model from sampler, comparator | met (stretch) |
| model against transistors, held difference at 201.5625 MHz, 32 samples | at most 1 mV | 0.535 mV | slow_cold | 47 % | sampler, comparator | met |
| sequencer testbench failures (Icarus) | at most 0 | 0 | no corner | | | met |
| unknown outputs after reset (Icarus) | at most 0 | 0 | no corner | | | met |
| routing and DRC violations, stock OpenROAD flow | at most 0 | 0 | no corner | | | met |
| worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 5.099 ns | slow | | | met |
| worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.181 ns | fast | | | met |

Margins are taken against the limit at the worst corner. "Extracted" means that the named cells are simulated from their extracted layouts, with bias, clkgen, sr_latch and the sequencer from their schematics; signoff's own report calls such a run schematic, since some blocks are. The bandwidth's worst figure is th_ac's 0.4 V case, which reads its 0.25 GHz reference while the hold node still settles from the level step (+1.03 dB at 0.25 GHz at slow_cold, +1.17 dB in the sampler's configuration), so it understates the bandwidth; the 0.1 and 0.25 V cases give 3.97 and 3.62 GHz at slow_cold. The noise figure is an estimate (0.358 mV at typ and 0.317 mV at slow_hot): ngspice has no periodic noise analysis, so the bench takes the preamplifier's .noise density, weights it with the response of the window from eq opening to lat at that corner, and adds kT/C of both hold nodes with the hold capacitance measured from the sampler (291 and 303 fF). Active power is the whole macro's mean supply power over the 124 whole clocks of sim_typ after ready, with the tone running.

The model's rows come from forhold/model.py with parameters that the model bench took from the extracted sampler and comparator at each corner (Error model, below). The sampling instant's shift with the level, k, is 17.6 ps/V at slow_cold (th_tran). The architecture document (Linearity near 200 MHz) splits it into about 3.7 ps/V of RC lag in track and about 14 ps/V from the sampling event itself, where the gate's fall reaches the switch's turn-off point (vin plus a threshold that rises with vin) at a level-dependent time. The model bench's own ramps, read in track 0.1 ns before clk falls, put the lag at 37.0 ps at 0.1 V and 42.7 ps at 0.4 V at slow_cold, about 19 ps/V, so this reading does not reproduce the split. The transistors' own 201.5625 MHz record holds a second harmonic 3 to 5 dB above the model's at the slow corners (design review, third round, finding 19), so Ron's swing alone does not set the SFDR there, and the model does not yet carry the sampling event's share. On this run's parameters the model falls below 48 dB above about 300 MHz at slow_hot and 550 MHz at slow_cold, which no row holds (forhold.model at the frequencies of `make sfdr`, run by hand). `make sfdr` itself refuses fast_hot's records from 700 to 1800 MHz as leakage, so the SFDR curve is not in the datasheet (open list, sfdr_curve). doc/sim_typ.png is drawn from the sim_typ record of the same run.

Not met, and on the open list (signoff/pending), with figures from the same run:
- The largest voltage across any two terminals of a sampler device, a project row held to 1.32 V, is 1.366 V at typ and 1.509 V at fast_hot. th_tran checks every device of both th cells and thdrv, the kit delay cell's inner devices included, and prints the worst. The open list names each device above 1.32 V from an earlier run by hand (working copy on 7e7c403), whose worst figures this run repeats: at typ only off_n's two drivers and the delay cell's inner devices, and at fast_hot, where the supply is itself 1.32 V, almost every sampler device, the boosted ones included. Gate-to-bulk of the boosted switch reaches 1.611 V at fast_hot.
- The held amplitude at 2.5 GHz, read once the held difference has settled after the bottom plates are grounded again, is 3.07 dB down at slow_cold and 3.39 dB at slow_hot against the project row's 3 dB. The gap from phs_n to the boosted gate's fall, 58 to 59 ps at the slow corners against the plan's 30 ps, is the cause.
- The input pin's disturbance is 27.5 to 38.1 mV over the corners against 10 mV. About 15 fC of the switch's own channel charge leaves through the input as its gate falls at the sampling instant (Design failures, 'vin_kick: the sampling instant's charge at the pin'). A narrower switch would cost the 2.5 GHz loss, so a smaller peak needs a buffer ahead of the sampler. The residue before the next sampling instant is within its 0.1 mV row.
- After the decision the larger step on a hold node is 70.6 mV at typ, 43.4 at slow_cold, 62.2 at slow_hot and 97.0 at fast_hot against 15 mV: the latch nodes' common-mode rise couples through the pair's Cgd and the neutralisers. It is common to both hold nodes and moves the held difference by less than 0.01 mV up to lat and 0.024 mV up to the SR stage's firing.
- The SR stage's own offset, referred to the comparator's input through the gain to the latch nodes at its firing instant, is 2.90 mV at typ, 0.80 at slow_cold, 1.57 at slow_hot and 7.17 at fast_hot against 0.3 mV. The kept stage fires 102 to 170 ps after lat, when the latch has grown the difference only 1.05 to 1.45 times. Three rebuilt stages fired later and missed the 2.5 ns decision limit, because the latch grows with a time constant of 208 to 344 ps against the plan's 130 to 165 ps (Design failures, the 'SR stage' entries).
- The power-down current, a stretch row, is 1.227 uA at fast_hot with clk running against 1 uA. Holding phs low in power-down gave 1.060 uA in a trial (Design failures, 'clkgen: phs held low in power-down') but cost th_tran its operating point at slow_cold with the bottom plates floating, so phs rests high until the drawn sampler has a rest device on each bottom plate.

CI took 4619 s on this run, against CI's limit of 120 minutes and an aim of 30: forhold's rows took 4165 s on eight cores and its planted faults 326 s, with the comparator's configuration (884 s of rows) and the sampler's (134 s) run beside forhold's. Summed over the run folders' file times, with the three configurations' runs sharing the eight cores, the 16 wake-up offset runs took about 7900 s, the 40 offset runs 4500 s, main 4000 s, decision 3200 s, sim_typ 2200 s, th_tran 2000 s and the model bench, four decks at a time, 1900 s of wall time over four corners. The offset bench searches its trip points at 0.1 and 0.4 V within 3 mV of the one at 0.25 V, and the wake-up offset bench starts its settled search from a first-sample estimate and steps the search at ready away from the settled trip point, so that most seeds take two runs of 253.5 ns there (the bench prints the count); the wake-up offset figures are now the middles of 0.094 mV intervals, against 0.047 mV before. The run of 2ff1336, with the searches and the model bench as they were and the configurations one after another, took 6897 s with the same figures in every other row.

The third design review's findings, with each repair and the run that covers it, are in doc/design_review.rst (Findings of the third review).

Design aims that are not rows, from the same run: k is 17.6 ps/V at slow_cold and 26.2 ps/V at slow_hot against an aim of 15 ps/V, because the 0.5u base follower that keeps the decision's margin lets the gate drive lag a ramp. eq opens 0.70 ns after clk falls at slow_cold against the plan's 0.5 ns, 60 to 73 ps after the held difference has settled at the slow corners (th_tran). With a true 1 mV held difference cmp is valid 1.408 ns after clk falls at typ, 2.328 ns at slow_cold, 2.243 ns at slow_hot and 1.051 ns at fast_hot, with 0.93 to 0.98 mV held (decision), within the 2.5 ns limit and above the plan's 2.0 ns aim at the slow corners. The untrimmed input-referred offset itself has no row; its spread over ten seeds is 2.33 mV rms at typ, 1.12 at slow_cold, 1.11 at slow_hot and 8.58 at fast_hot (worst -15.08 mV, mean -5.28 mV), against the plan's aim of 3 mV rms (offset with ten samples at each corner). At fast_hot the SR stage sets it: sr_offset gives its own offset as 20.1 mV rms at its inputs there, 7.17 mV referred to the comparator's input. The threshold sweep sees a fixed offset as a shift of the whole waveform.

## Drawn cells

| Cell | Size | Wiring (Magic) | DRC | LVS | Picture |
|---|---|---|---|---|---|
| sampler | 117.0 x 31.2 um (3654 um2) | 413 fF | 0 errors | match | doc/sampler_layout.png |
| comparator | 32.7 x 89.1 um (2915 um2) | 271 fF | 0 errors | match | doc/comparator_layout.png |

`make layout` draws both cells with a gdstk script (layout/), taking each device from the kit's PCells through KLayout, and the sampler's delay cell from the kit's standard-cell GDS. The comparator's PMOS input pair is drawn ABBA over BAAB, with its neutralisers crossed like the pair, the bleeders in two rows that share a centroid, the loads and cross pair in alternating two-finger groups, and vss shields beside both input columns. Sizes, wiring, DRC and LVS are from CI of cfac9d3. In the sampler the replica th is the mirror image of the signal th about thdrv, so both hold nodes and both boost nodes carry the same wiring (9.5 fF on each hold node and 15.0 fF on each boost node, `signoff extract`). signoff/sampler.toml and signoff/comparator.toml check DRC and LVS and run the locked rows of each cell on the extracted netlist, each with one planted fault.

## Getting started

The project needs the machine's ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD with the flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

On a fresh machine:

```
bash .ci/run        # installs the Python packages, then make check: tests, sign-off, open list
make sim-typ        # the main job: the whole macro at the typical corner, and doc/sim_typ.png
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V; pd must be high while vdd ramps |
| vin | analog in | signal, 0.1 to 0.4 V, from a 50 ohm source |
| vthr | analog in | threshold, 0.1 to 0.4 V, from a 50 ohm source |
| ibias | analog in | 10 uA reference current into the pin |
| clk | in | 50 MHz sampling clock, 50 % duty, sampled on the falling edge. The decision time holds for clk falling in 50 ps from a 50 ohm source, as in the benches. A slower fall lengthens it, and a 200 ps fall misses the specification's 2.5 ns limit at slow_cold. |
| pd | in | power-down, high is off, asynchronous; it is also the wake-up sequencer's only reset |
| dout | out | 1 when the held vin is above the held vthr, low until ready |
| ready | out | high once the wake-up count has elapsed after pd falls |

The controller reads dout on the rising edge of clk. dout then presents the decision of the sample taken on the falling edge 10 ns earlier.

## Timing of one period

| Event | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| phs_n falls at the bottom-plate switches (sampling instant) | 0.14 ns | 0.21 ns | 0.21 ns | 0.10 ns |
| boosted gate falls (gap after phs_n) | +37 ps | +58 ps | +59 ps | +27 ps |
| phs_n rises, bottom plates grounded again | 0.29 ns | 0.46 ns | 0.46 ns | 0.21 ns |
| held difference settled within 0.1 mV (after phs_n rises) | +92 ps | +150 ps | +145 ps | +63 ps |
| eq starts to open (after the held difference has settled) | +48 ps | +60 ps | +73 ps | +43 ps |
| eq opens | 0.46 ns | 0.70 ns | 0.71 ns | 0.33 ns |
| lat rises | eq + 285 ps | eq + 368 ps | eq + 433 ps | eq + 251 ps |
| cmp valid (decision bench, a true 1 mV held after a full-scale opposite input) | 1.41 ns | 2.33 ns | 2.24 ns | 1.05 ns |

Times are from clk falling at the pin, in CI of 2ff1336. All but the last row are read from th_tran at each corner. The cmp row is from the decision bench, which finds the trip point with the same stimulus that it then offsets by 1 mV, and reads 0.93 to 0.98 mV on the hold nodes before eq opens. The SR stage's clock (its net fire) rises 102 to 170 ps after lat, and the latch grows the difference with a time constant of 208 to 344 ps over the corners (sr_offset, same run). eq starts to open when it falls through 0.9 of the supply, and it opens at half the supply. th_tran takes the held difference as settled once it stays within 0.1 mV of its value as eq starts to open, worst of the DC runs, and reads every held value from then on. In power-down clkgen holds phi, phs and eq high and lat low, whatever clk does, so every dynamic node has a defined level, the boosted gates rest at vss and the boost capacitors stay charged. The switches close again 1.2 to 1.9 ns after clk rises at slow_cold, because phi follows lat and eq in clkgen, which leaves over 8 ns of track.

## Error model

forhold/model.py rebuilds the 8-bit threshold sweep from its equations. Each held value is the tone at the sampling instant, passed through a first-order RC whose time constant (the source's 50 ohm plus Ron at that level, times the hold node's capacitance) follows the input, with a share of it sampled at the gate's later instant, plus the pedestal at that level. The replica holds its DC threshold plus the same pedestal. The decision takes off the comparator's offset at the common mode and adds its noise, and the clock has 2 ps rms of jitter. Every one of the 255 decisions of a point is a sampling event of its own, with its own jitter and noise from fixed seeds. The code is the number of thresholds a point is found above, and forhold/spectrum.py measures the SFDR of the coherent 4096-point record with a rectangular window. It refuses a record of the wrong length, a value that is not finite and a tone that leaks off its bin. The tone near 200 MHz is J = 16383 (199.99 MHz), which folds to bin 1, and the tone near 20 MHz is J = 1639.

The model bench (forhold/model_bench.py, bench `model`) takes every parameter from block simulations at the same corner, through signoff's header and netlist, so the sampler and the comparator are simulated extracted:

| Parameter | Block simulation |
|---|---|
| hold node capacitance, noise of one decision | benches/noise.sp (.noise of the preamplifier plus kT/C of both hold nodes, an estimate) |
| pedestal against level | benches/model_th.sp, DC levels 0.1 to 0.4 V with the threshold at 0.25 V, read from the held difference |
| Ron against level | benches/model_th.sp, the tracking lag of 0.1 V/ns ramps |
| sampling instant, gate share | benches/model_th.sp, probe tones at 201.5625 MHz crossing 0.125, 0.25 and 0.375 V rising and falling, and a full-scale one through 0.25 V |
| offset against common mode | benches/model_preamp.sp (preamplifier DC sweeps) and three DC runs of model_th.sp for each of the ten mismatch seeds; the seed with the lowest SFDR near 200 MHz is kept |

The same bench runs the extracted T/H on 32 samples of a 201.5625 MHz tone, one sample a run with the tone's phase stepped by 11.25 degrees, and prints held_error_mv, the worst difference between the model's held difference and the transistors' (signal less replica, threshold at 0.25 V), read after the bottom plates are grounded again and before eq opens. The held difference is compared because both hold nodes also carry a common kick that depends on both levels, and it cancels at the decision. In a run by hand of model_th's tone points at slow_cold the replica node, held at a DC threshold, moved by 2.3 mV with the signal; the comparator's input pair, which both nodes drive, is the likely path. The gate share is fitted within 0 to 1 together with the bottom-plate instant. The gate's delay after phs_n changes by only about 1 ps over the input range, so the share is loosely set (1 at typ and 0 at the other three corners in CI of cfac9d3), while the effective instant that the held value depends on fits the probes within 0.39 to 1.28 ps rms. `make model` runs the bench at every corner, and `make sfdr` draws doc/sfdr_frequency.png (SFDR from 20 MHz to 2.5 GHz) and doc/sfdr_spectrum.png (slow_cold near 200 MHz) from the parameters it left. Neither is committed while it refuses fast_hot's records (open list, sfdr_curve).

## Wake-up sequencer

rtl/wake.sv counts falling edges of clk after pd falls with a 4-bit LFSR behind a two-flop synchroniser, and raises ready on falling edge WAKE_CYCLES + 3 (13 at the default of 10), after which dout follows cmp. benches/logic/ holds a behavioural model and a self-checking Icarus testbench that compares the two while pd is asserted and released at 84 phases of clk, with short and long pulses, and a reset test that holds pd high from power-up and counts unknown outputs. scripts/flow_wake.sh takes the sequencer through the kit's stock OpenROAD flow (flow/wake/) with slow and fast Liberty corners, and times the routed database at each corner alone with a 5 % derate. `make lvs` of the flow fails as installed, so the flow's own LVS is not used.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block; forhold.sp holds the front end, the macro and the estimated wire loads between blocks |
| rtl/wake.sv | the wake-up sequencer; `make rtl` synthesises it with Yosys onto kit cells and writes build/rtl/wake.sp |
| flow/wake/ | configuration, constraints and timing script of the sequencer's stock OpenROAD flow |
| benches/ | plain ngspice decks, one a bench, in signoff's form; logic/ holds the sequencer's Icarus testbenches |
| scripts/ | the sequencer's synthesis, its Icarus bench and flow drivers, and the flow report reader |
| layout/ | the gdstk script of both drawn cells, its drawing helpers and the PNG renderer |
| forhold/ | the sizing tables' generator, the decision check of the whole-macro runs and its plot, the error model, its bench and the spectral measurement, the datasheet and its curves |
| tables/ | gm/ID and delay tables generated by `make tables` |
| signoff/ | the configurations, the locked limits, the open list, and records/ for the recorded runs outside CI |
| tests/ | tests of the project's own measurements, cases, and the planted faults' patches |
| doc/ | design review, failures, crossings, plots |

## Make targets

| Target | What it does |
|---|---|
| tables | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos and inverter delay tables, at the four corners |
| rtl | the sequencer netlist of kit cells |
| layout | build/gds/sampler.gds and build/gds/comparator.gds |
| extract | `signoff extract` of both cells into build/extracted/ |
| sim-typ | the whole macro at typ: wake-up, then 128 clocks of a 201.5625 MHz tone at four thresholds |
| corners | every transistor bench at every corner, one run at a time, logs in build/corners |
| mismatch | offset and wakeup_offset with 30 samples at typ, logs in build/mismatch |
| preamp-seeds | preamp_dc and its devices' gm ratios with ten seeds at slow_cold, logs in build/seeds |
| crossings | th_ac, th_tran, preamp_dc, decision and wakeup at the four crossings of the supply, process, temperature and passive ranges (`make -j4 crossings`), logs in build/crossings |
| doc/sampler_layout.png, doc/comparator_layout.png | pictures of the drawn cells |
| model | the model bench at every corner |
| sfdr | doc/sfdr_frequency.png and doc/sfdr_spectrum.png from the model's parameters (MODEL_RUNS=build/signoff/forhold/spec/model takes them from a whole sign-off run) |
| logic | the sequencer's Icarus testbench and reset test |
| flow | the sequencer through the stock OpenROAD flow, with its slack at the slow and fast corners |
| decision-curve | decision time against overdrive at every corner, logs in build/records |
| datasheet | doc/datasheet.md and its curves from the last sign-off run of each configuration (`make datasheet RUN="CI of abc1234"`) |
| check | the tests, `signoff run` on every configuration in signoff/ (the drawn cells' beside the macro's, their reports printed after it), then the open list |

## Recorded runs outside CI

These were run outside CI on commit 5599be9, before the preamplifier's rebuild, and have not been repeated on the present tree. doc/crossings.md says which ran side by side.

| Run | Command | Result |
|---|---|---|
| mismatch, 30 samples at typ | `make mismatch` | offset_shift at most 0.48 mV, offset spread 3.0 mV rms, bow within 0.18 mV; wakeup_offset at most 0.035 mV |
| preamplifier, ten seeds at slow_cold | `make preamp-seeds` | hysteresis at most 5e-06 mV; cross-to-diode gm ratio of one half up to 0.918, and of the loop (geometric mean of both halves) up to 0.751; least diode-load current 7.2 uA on the worst seed (the row on it is nominal) |
| crossings | `make -j3 crossings` | every locked row met at all four crossings; the device-voltage row missed at the two with a 1.32 V supply (1.486 and 1.465 V), as at fast_hot (doc/crossings.md) |
