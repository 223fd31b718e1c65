# Forhold

Forhold is a hard macro for IHP SG13G2 that gives a product chip's built-in self-test at least 2.5 GHz of tracking bandwidth behind a 50 MHz clock. It is the front end of an undersampling waveform digitiser: a CMOS transmission-gate track-and-hold samples the signal, an identical replica samples the test controller's DC threshold, and a preamplified regenerative comparator decides which held value is larger. Because the two held values carry the same pedestal and the same switch nonlinearity, these cancel at the decision point. A coherent tone and an 8-bit threshold sweep run by the controller rebuild the waveform point by point. Every device is a 1.2 V sg13_lv MOS, a cap_cmim or a kit standard cell.

```
 vin  --50R--> [ th (signal)  ] --vh_sig--+
                     ^                    +--> [ comparator: preamp + latch ] --> [ sr_latch ] --cmp--> [ wake ] --> dout, ready
 vthr --50R--> [ th (replica) ] --vh_thr--+        ^ vbp, eq              ^ lat          ^ lat             ^ clk, pd
                     ^ phi_n, phi_p, phs_n (one driver for both cells)
 clk, pd ----> [ clkgen ] --phs, phi--> [ thdrv ]  [ bias ] <-- ibias 10 uA, pd
```

## Results

Figures are from CI's run of commit 78c1c3b on a clean clone (`bash .ci/run`, `signoff run signoff/forhold.toml`), every one on the schematic: no layout has been drawn or extracted yet. The verdict of that run was SIGNOFF OPEN, with 13 of 20 rows met and the rest on the open list. CI took 1047 s on 8 cores.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| sim-typ errors (128 clocks, 201.5625 MHz, four thresholds) | 0 | 0 of 130 judged | typ | met |
| sim-typ decisions | at least 128 | 132 | typ | met |
| whole-macro errors from pd falling | 0 | 0 at every corner (33 to 35 judged) | all | met |
| whole-macro decisions after ready | at least 32 | 36 | all | met |
| T/H bandwidth through 50 ohm | at least 2.5 GHz | 4.81 GHz | slow_cold | met |
| decision at 1 mV after a full-scale opposite input | at most 2.5 ns | 2.37 ns | slow_cold | met |
| offset shift over 0.1 to 0.4 V, ten seeds | at most 1.5 mV | 1.46 mV | fast_hot | met |
| input-referred noise at 85 C (estimate from .noise and kT/C) | at most 0.6 mV | 0.51 mV | typ | met |
| preamplifier hysteresis | at most 0.1 mV | 1.2e-8 mV | fast_hot | met |
| ready after pd falls | at most 300 ns | 246.8 ns | slow_cold | met |
| offset at the first decision after ready, four seeds | within 1 mV | 0.23 mV | fast_hot | met |
| active power at 50 MHz | at most 1.2 mW | 0.29 mW | typ | met |
| held amplitude loss at 2.5 GHz (project row) | at most 3 dB | 1.88 dB | slow_hot | met |
| power-down current, clk running (stretch) | at most 1 uA | 1.27 uA | fast_hot | missed |
| SFDR near 200 MHz (model) | at least 48 dB | | | not built |
| SFDR near 20 MHz (model, stretch) | at least 58 dB | | | not built |
| model against transistors | within 1 mV | | | not built |
| logic bench, reset test, flow violations and slack | 0, 0, 0, 0 ns | | | not built |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the bench takes the preamplifier's .noise density, weights it with the response of the window from eq opening to lat at that corner, and adds kT/C of both hold nodes (100 fF each, an estimate until the cells are drawn).

Two design figures without a row are worth knowing. The T/H's sampling instant moves with the input level by k = 83 ps/V at typ and 126 ps/V at slow_cold (th_tran), far above the 35 ps/V that the SFDR budget near 200 MHz allows. The preamplifier's gain is 5.8 to 12.2 over the corners (preamp_dc). Both are on the open list or in doc/design_review.rst.

## Getting started

The project needs the machine's ngspice, Yosys (with read_slang), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending.

On a fresh machine:

```
bash .ci/run        # installs the Python packages, then make check: tests, sign-off, open list
make sim-typ        # the main job: the whole macro at the typical corner, and doc/sim_typ.png
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vin | analog in | signal, 0.1 to 0.4 V, from a 50 ohm source |
| vthr | analog in | threshold, 0.1 to 0.4 V, from a 50 ohm source |
| ibias | analog in | 10 uA reference current into the pin |
| clk | in | 50 MHz sampling clock, sampled on the falling edge |
| pd | in | power-down, high is off, asynchronous |
| dout | out | 1 when the held vin is above the held vthr, low until ready |
| ready | out | high once the wake-up count has elapsed after pd falls |

The controller reads dout on the rising edge of clk. dout then presents the decision of the sample taken on the falling edge 10 ns earlier.

## Timing of one period

| Event | typ | slow_cold | fast_hot |
|---|---|---|---|
| phs falls at the bottom-plate switches (sampling instant) | 0.32 ns | 0.50 ns | 0.22 ns |
| phi falls at the transmission gates | +24 ps | +32 ps | +14 ps |
| eq opens | 0.52 ns | 0.80 ns | 0.38 ns |
| lat rises | 0.86 ns | 1.21 ns | 0.64 ns |
| cmp valid (decision bench, 1 mV overdrive) | 1.42 ns | 2.37 ns | 1.06 ns |

Times are from clk falling at the pin, read from the T/H transient and the decision bench of the same CI run; lat at typ and fast_hot is from clkgen alone on capacitive loads. In power-down clkgen holds phi, phs and eq high and lat low, whatever clk does, so every dynamic node has a defined level.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit a block; forhold.sp holds the front end, the macro and the estimated wire loads |
| rtl/wake.sv | the wake-up sequencer; `make rtl` synthesises it with Yosys onto kit cells and writes build/rtl/wake.sp |
| benches/ | plain ngspice decks, one a bench, in signoff's form |
| forhold/ | the sizing tables' generator, the decision check of the whole-macro runs and its plot |
| tables/ | gm/ID and delay tables generated by `make tables` |
| signoff/ | the configuration, the locked limits and the open list |
| doc/ | design review, failures, plots |

## Make targets

| Target | What it does |
|---|---|
| tables | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos and inverter delay tables, at the four corners |
| rtl | the sequencer netlist of kit cells |
| sim-typ | the whole macro at typ: wake-up, then 128 clocks of a 201.5625 MHz tone at four thresholds |
| corners | every transistor bench at every corner, one run at a time, logs in build/corners |
| mismatch | the seeded benches with ten samples at typ, logs in build/mismatch |
| check | the tests, `signoff run` on every configuration in signoff/, then the open list |

Not built yet: layout, extract, model, sfdr and datasheet (see signoff/pending).
