# Crossings

CI runs the four corners of the specification, where supply follows process (ss at 1.08 V, ff at 1.32 V) and the passives follow the transistors. Each block's shortest bench was also run once where those ranges cross: slow transistors at the high supply, fast transistors at the low supply, and the passives against the transistors. The corners are in signoff/records/crossings.toml, and `make -j4 crossings` runs them. The sampler and the comparator are extracted, the other blocks are from their schematics.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high_supply | ss | 1.32 V | -20 C | wcs |
| fast_hot_low_supply | ff | 1.08 V | 85 C | bcs |
| slow_fast_passives | ss | 1.08 V | -20 C | bcs |
| fast_slow_passives | ff | 1.32 V | 85 C | wcs |

## Results

All figures are from commit 5599be9. The th_ac and preamp_dc runs are from a first `make -j3 crossings` at low priority beside CI; its th_tran runs hit signoff's 30-minute time-out under that load and were deleted, and a second `make -j3 crossings` beside `make mismatch` ran th_tran, decision and wakeup.

| Bench and figure | Limit | slow_cold_high_supply | fast_hot_low_supply | slow_fast_passives | fast_slow_passives |
|---|---|---|---|---|---|
| th_ac bandwidth | at least 2.5 GHz | 5.96 GHz | 5.42 GHz | 4.95 GHz | 5.61 GHz |
| th_tran k (project row) | at most 35 ps/V | 6.2 ps/V | 5.7 ps/V | 17.8 ps/V | 4.0 ps/V |
| th_tran loss at 2.5 GHz (project row) | at most 3 dB | 1.35 dB | 1.75 dB | 1.38 dB | 1.48 dB |
| th_tran pedestal |  | 32.8 mV | 17.3 mV | 47.7 mV | 12.3 mV |
| th_tran held range |  | 0.086 to 0.370 V | 0.098 to 0.385 V | 0.077 to 0.354 V | 0.101 to 0.390 V |
| th_tran device voltage (project row) | at most 1.32 V | 1.486 V | 1.215 V | 1.235 V | 1.465 V |
| th_tran gate-to-bulk (printed) |  | 1.65 V | 1.39 V | 1.37 V | 1.64 V |
| preamp_dc hysteresis | at most 0.1 mV | 5.5e-09 mV | 1.6e-09 mV | 6.4e-09 mV | 1.6e-09 mV |
| preamp_dc least diode-load current (project row) | at least 10 uA | 14.2 uA | 14.5 uA | 11.0 uA | 16.3 uA |
| preamp_dc gain |  | 4.37 | 4.55 | 4.45 | 4.49 |
| decision | at most 2.5 ns | 1.38 ns | 1.45 ns | 2.27 ns | 1.07 ns |
| wakeup, ready after pd falls (worse phase) | at most 300 ns | 260.1 ns | 260.1 ns | 260.3 ns | 260.0 ns |

Every block works at every crossing, and every locked row is met. The device-voltage row is missed at both crossings with a 1.32 V supply, as it is at fast_hot, for the reason in the open list: logic nodes of the phase drivers are kicked about 0.1 V beyond the rails by fast edges, and the supply leaves no room above 1.32 V. No new case was found, so no row was added.

The slow transistors with fast passives are the hardest crossing for the decision (2.27 ns), k (17.8 ps/V) and the diode-load current (11.0 uA). These are close to slow_cold itself in CI of the same commit (2.29 ns, 17.7 ps/V and 11.0 uA), so the passives move none of them much.
