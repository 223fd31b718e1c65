"""Model bench: block simulations at one corner, the error model's parameters, and its figures."""

import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from forhold import model

ROOT = Path(__file__).resolve().parent.parent
SOURCE_OHM = 50.0
JITTER_S = 2e-12
SEEDS = range(1, 11)                # the offset row's mismatch samples
LEVELS_V = [0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4]
RAMP_LEVELS_V = [0.15, 0.35]          # read 50 mV either side, so the lag is known from 0.1 to 0.4 V
RAMP_V_PER_NS = 0.1
PROBE_LEVELS_V = [0.125, 0.25, 0.375]
PROBE_AMPLITUDE_V = 0.05                # the level dependence of the instant
FULL_PROBE_AMPLITUDE_V = 0.125          # the instant itself, at mid-scale
PROBE_CROSSING_S = 0.5e-9               # after clk falls, near the bottom-plate instant
TONE_HZ = 201.5625e6
TONE_AMPLITUDE_V = 0.125
TONE_POINTS = 32
CLOCK_T0_S = 3.2e-9                  # clk falls at the pin here in every model_th run
MISMATCH_LIBS = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")
WORKERS = 4                          # ngspice runs at once, one thread each; a fixed count, not the machine's
TH_CHUNKS = 4                        # the nominal T/H table is split into this many decks

ROW_FIELDS = ["run", "clk_fall", "phs_fall", "gate_fall", "phs_rise", "eq_fall", "held_sig",
              "held_thr", "source_bp", "source_lag", "pin_lag", "hold_lag"]


class BenchError(Exception):
    """A simulation failed or printed something that cannot be read."""


# DECKS
def seeded_header(header, seed):
    """The corner's header with mismatch on, as signoff writes it for a sampled run."""
    lines = []
    for line in header.splitlines():
        match = re.match(r"(\.lib\s+\S*(%s)\.lib\s+)(\S+)\s*$" % "|".join(MISMATCH_LIBS), line)
        if match:
            line = match.group(1) + match.group(3) + "_mismatch"
        elif line.startswith(".option seed="):
            line = ".option seed=%d" % seed
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if ".option seed=%d" % seed not in text:
        raise BenchError("the header has no seed option to replace")
    return text


def build_deck(bench, header_path, netlist_path, table=None):
    """A project deck made standalone: the run's header and cells in place of its own includes."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include blocks/")]
    if table is not None:
        start = body.index("* RUN TABLE")
        end = body.index("* END RUN TABLE")
        body[start + 1:end] = ["compose %s values %s" % (name, " ".join(map(compose_value, values)))
                               for name, values in table.items()]
    text = "\n".join([lines[0], ".include %s" % header_path, ".include %s" % netlist_path] + body) + "\n"
    return flat_probes(text, Path(netlist_path).read_text())


def flat_probes(deck, netlist):
    """Inner nets probed as xcell.xsub.net are xcell.xsub_net in an extracted, flattened cell."""
    def rename(match):
        flat = "%s_%s" % (match.group(2), match.group(3))
        if re.search(r"\b%s\b" % re.escape(flat), netlist):
            return "%s.%s" % (match.group(1), flat)
        return match.group(0)
    return re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)", rename, deck)


def compose_value(value):
    """compose reads '0.1 -0.1' as one difference, so a negative entry goes in parentheses."""
    return "%.6g" % value if value >= 0 else "(%.6g)" % value


def run_deck(name, text, workdir):
    """Runs one deck in its own folder and returns what it printed; an error line or exit voids the run."""
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("%s: ngspice exited with %d, see %s" % (name, result.returncode, log))
    for line in result.stdout.splitlines():
        if line.startswith("error:") or "simulation(s) aborted" in line:
            raise BenchError("%s: %s" % (name, line.strip()))
    return result.stdout


def run_decks(decks, workdir):
    """Runs independent decks, WORKERS at a time, and returns what each printed, by name.

    Every deck is run to its end, and the first failure in the order given voids the bench."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, name, text, workdir) for name, text in decks.items()}
    outputs, errors = {}, []
    for name, future in futures.items():
        try:
            outputs[name] = future.result()
        except BenchError as error:
            errors.append(error)
    if errors:
        raise errors[0]
    return outputs


def chunks(entries, count):
    """entries in count consecutive slices of near-equal length, in their order."""
    size = -(-len(entries) // count)
    return [entries[start:start + size] for start in range(0, len(entries), size)]


def parse_rows(text, name):
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        try:
            values = [float(field) for field in line.split()[1:]]
        except ValueError:
            raise BenchError("%s: cannot read %r" % (name, line)) from None
        if not values or not np.all(np.isfinite(values)):
            raise BenchError("%s: %r holds no finite values" % (name, line))
        rows.append(values)
    if not rows:
        raise BenchError("%s: no result rows" % name)
    return rows


def th_table(entries):
    """compose vectors for model_th from (signal, threshold, slope, amplitude, phase) entries."""
    names = ["sig_levels", "thr_levels", "slopes", "amplitudes", "phases"]
    return {name: [entry[index] for entry in entries] for index, name in enumerate(names)}


def th_rows(rows, count):
    if len(rows) != count or any(len(row) != len(ROW_FIELDS) for row in rows):
        raise BenchError("model_th: expected %d rows of %d fields" % (count, len(ROW_FIELDS)))
    return [dict(zip(ROW_FIELDS, row)) for row in rows]


# TONE RUNS
def tone_phase_deg(point):
    """Source phase at t = 0 that puts sample `point` of the coherent record at clk's fall."""
    phase = 360.0 * (TONE_HZ * point / 50e6 - TONE_HZ * CLOCK_T0_S)
    return phase % 360.0


# PARAMETERS FROM THE NOMINAL RUNS
def fit_parameters(dc, ramps, probes, full_probe, hold_f):
    """dc: (row, level) with the threshold at 0.25 V; ramps: (row, slope in V/s); probes: (rising row,
    falling row, level) of a small tone crossing its level; full_probe: (rising row, falling row) of a
    full-scale tone crossing 0.25 V."""
    levels = np.array([level for _, level in dc])
    instant = np.mean([row["phs_fall"] - row["clk_fall"] for row, _ in dc])
    gate_delay = np.array([row["gate_fall"] - row["phs_fall"] for row, _ in dc])

    # Pedestal of the held difference against the signal level, with the threshold path's own
    # pedestal at 0.25 V added back. Both nodes carry a common kick that depends on both levels,
    # likely through the comparator's input pair, and it cancels in the difference.
    middle = int(np.argmin(np.abs(levels - 0.25)))
    threshold_pedestal = dc[middle][0]["held_thr"] - 0.25
    pedestal = np.array([row["held_sig"] - row["held_thr"] - (level - 0.25) for row, level in dc]) + threshold_pedestal

    # Tracking lag, each ramp read 0.1 ns before clk falls, less the DC runs' own difference then
    dc_lag = np.array([row["source_lag"] - row["hold_lag"] for row, _ in dc])
    lag_levels, taus = [], []
    for row, slope in ramps:
        level = row["source_lag"]
        lag_levels.append(level)
        taus.append((row["source_lag"] - row["hold_lag"] - np.interp(level, levels, dc_lag)) / slope)
    order = np.argsort(lag_levels)
    tau = np.interp(levels, np.array(lag_levels)[order], np.array(taus)[order])
    ron = tau / hold_f - SOURCE_OHM

    # Effective instant of the held difference after clk falls, from probe tones crossing their level
    # rising and falling at the same instant, which cancels the paths' pedestal difference. Small probes
    # give its change with level, and a full-scale probe through mid-scale gives the instant itself
    # under a full swing (within 0.25 ps of the small probe's on the runs made so far).
    omega = 2 * np.pi * TONE_HZ

    # The held difference swings less than the probe by the pedestal's slope, about 7 %, which the
    # arcsine must see, because the crossing lies up to 0.27 ns from the instant.
    difference = np.array([row["held_sig"] - row["held_thr"] for row, _ in dc])

    def effective_instant(rising, falling, level, amplitude):
        gain = np.interp(level, levels, np.gradient(difference, levels))
        swing = (rising["held_sig"] - rising["held_thr"]) - (falling["held_sig"] - falling["held_thr"])
        return (PROBE_CROSSING_S + np.arcsin(swing / (2 * amplitude * gain)) / omega
                + CLOCK_T0_S - rising["clk_fall"])

    probe_levels = [level for _, _, level in probes]
    small = np.array([effective_instant(rising, falling, level, PROBE_AMPLITUDE_V)
                      for rising, falling, level in probes])
    full = effective_instant(full_probe[0], full_probe[1], 0.25, FULL_PROBE_AMPLITUDE_V)
    effective = small - np.interp(0.25, probe_levels, small) + full

    # Bottom-plate instant and gate share: effective = instant - tau + share * gate delay, least
    # squares over the probe levels with the share held within 0..1
    tau_at = np.interp(probe_levels, levels, tau)
    delay_at = np.interp(probe_levels, levels, gate_delay)
    best = None
    for share in np.linspace(0.0, 1.0, 1001):
        start = np.mean(effective + tau_at - share * delay_at)
        error = np.sum((start - tau_at + share * delay_at - effective) ** 2)
        if best is None or error < best[0]:
            best = (error, share, start)
    _, share, start = best

    return {
        "source_ohm": SOURCE_OHM,
        "hold_f": hold_f,
        "levels_v": [float(level) for level in levels],
        "ron_ohm": [float(value) for value in ron],
        "gate_share": float(share),
        "gate_delay_s": [float(value) for value in gate_delay],
        "pedestal_v": [float(value) for value in pedestal],
        "instant_s": float(start),
        "phs_instant_s": float(instant),
        "effective_levels_v": [float(level) for level in probe_levels],
        "effective_instant_s": [float(value) for value in effective],
        "effective_fit_ps": float(np.sqrt(best[0] / len(probe_levels)) * 1e12),
        "full_probe_shift_ps": float((full - np.interp(0.25, probe_levels, small)) * 1e12),
    }


# OFFSET AGAINST COMMON MODE FOR EACH SEED
def seed_offset(levels, trips, held_rows, held_levels):
    """Input-referred trip point: the preamplifier's less the held difference at equal inputs."""
    held_difference = [row["held_sig"] - row["held_thr"] for row in held_rows]
    trip = np.interp(levels, [row[0] for row in trips], [row[1] for row in trips])
    return trip - np.interp(levels, held_levels, held_difference)


def main():
    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print("model: %s is not set" % missing, file=sys.stderr)
        return 1

    try:
        # DECKS: NOISE OF ONE DECISION AND THE HOLD NODE'S CAPACITANCE, THE NOMINAL T/H RUNS IN
        # TH_CHUNKS PARTS, AND FOR EACH MISMATCH SEED THE PREAMPLIFIER'S TRIP POINTS AND THREE DC
        # T/H RUNS. Each model_th run starts from its own operating point (reset), so a split table
        # gives the rows of the whole one.
        probe_phases = [(crossing - 360.0 * TONE_HZ * (CLOCK_T0_S + PROBE_CROSSING_S)) % 360.0
                        for crossing in (0.0, 180.0)]
        dc_entries = [(level, 0.25, 0, 0, 0) for level in LEVELS_V]
        ramp_entries = [(level, level, direction * RAMP_V_PER_NS, 0, 0)
                        for level in RAMP_LEVELS_V for direction in (1, -1)]
        probe_entries = [(level, level, 0, PROBE_AMPLITUDE_V, phase)
                         for level in PROBE_LEVELS_V for phase in probe_phases]
        probe_entries += [(0.25, 0.25, 0, FULL_PROBE_AMPLITUDE_V, phase) for phase in probe_phases]
        tone_entries = [(0.25, 0.25, 0, TONE_AMPLITUDE_V, tone_phase_deg(point)) for point in range(TONE_POINTS)]
        entries = dc_entries + ramp_entries + probe_entries + tone_entries
        parts = chunks(entries, TH_CHUNKS)

        decks = {"noise": build_deck("noise.sp", header_path, netlist_path)}
        for index, part in enumerate(parts):
            decks["model_th%d" % (index + 1)] = build_deck("model_th.sp", header_path, netlist_path, th_table(part))
        header = header_path.read_text()
        held_levels = [0.1, 0.25, 0.4]
        for seed in SEEDS:
            seed_header = workdir / ("header_seed%d.spice" % seed)
            seed_header.write_text(seeded_header(header, seed))
            decks["preamp_seed%d" % seed] = build_deck("model_preamp.sp", seed_header, netlist_path)
            table = th_table([(level, level, 0, 0, 0) for level in held_levels])
            decks["th_seed%d" % seed] = build_deck("model_th.sp", seed_header, netlist_path, table)
        outputs = run_decks(decks, workdir)

        noise_v = read_figure(outputs["noise"], "vn_mv") * 1e-3
        hold_f = read_figure(outputs["noise"], "chold_ff") * 1e-15

        rows = []
        for index, part in enumerate(parts):
            name = "model_th%d" % (index + 1)
            rows += th_rows(parse_rows(outputs[name], name), len(part))
        dc = list(zip(rows[:len(dc_entries)], LEVELS_V))
        rows = rows[len(dc_entries):]
        ramps = [(row, entry[2] * 1e9) for row, entry in zip(rows, ramp_entries)]
        rows = rows[len(ramp_entries):]
        probes = [(rows[2 * index], rows[2 * index + 1], level) for index, level in enumerate(PROBE_LEVELS_V)]
        full_probe = rows[2 * len(PROBE_LEVELS_V):2 * len(PROBE_LEVELS_V) + 2]
        tones = rows[len(probe_entries):]

        parameters = {"corner": corner, "run": "model bench at %s" % corner, "fs_hz": 50e6,
                      "jitter_s": JITTER_S, "noise_v": noise_v}
        parameters.update(fit_parameters(dc, ramps, probes, full_probe, hold_f))

        # OFFSET AGAINST COMMON MODE FOR EACH MISMATCH SEED
        seeds = {}
        for seed in SEEDS:
            name = "preamp_seed%d" % seed
            trips = parse_rows(outputs[name], name)
            name = "th_seed%d" % seed
            held = th_rows(parse_rows(outputs[name], name), 3)
            seeds[seed] = seed_offset(parameters["levels_v"], trips, held, held_levels)
    except BenchError as error:
        print("model: %s" % error, file=sys.stderr)
        return 1

    # WORST SEED: THE LOWEST SFDR NEAR 200 MHZ
    results = {}
    for seed, offsets in seeds.items():
        trial = dict(parameters, offset_v=[float(value) for value in offsets])
        results[seed] = model.sfdr(model.from_dict(trial), 200e6).code.sfdr_db
    worst = min(results, key=results.get)
    parameters["offset_v"] = [float(value) for value in seeds[worst]]
    parameters["offset_seed"] = worst
    (workdir / "model_params.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # FIGURES
    params = model.from_dict(parameters)
    held_error = agreement(params, parameters["instant_s"], tones)
    sfdr_200 = model.sfdr(params, 200e6).code.sfdr_db
    sfdr_20 = model.sfdr(params, 20e6).code.sfdr_db
    print("hold_ff = %.4g" % (parameters["hold_f"] * 1e15))
    print("instant_ps = %.4g" % (parameters["instant_s"] * 1e12))
    print("effective_fit_ps = %.3g" % parameters["effective_fit_ps"])
    print("gate_share = %.4g" % parameters["gate_share"])
    print("noise_mv = %.4g" % (parameters["noise_v"] * 1e3))
    print("offset_seed = %d" % worst)
    print("held_error_mv = %.4g" % held_error)
    print("sfdr_200_db = %.4g" % sfdr_200)
    print("sfdr_20_db = %.4g" % sfdr_20)
    return 0


def read_figure(text, name):
    values = re.findall(r"^%s = (\S+)\s*$" % name, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError("expected one line '%s = number', found %d" % (name, len(values)))
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError("cannot read %s = %s" % (name, values[0])) from None
    if not np.isfinite(value):
        raise BenchError("%s is not finite" % name)
    return value


def agreement(params, instant, tones):
    """Worst difference between the model's held difference and the transistors', in mV.

    The threshold is at 0.25 V. Each held node also carries a common kick that depends on both
    levels, likely through the comparator's input pair, and cancels at the decision, so the held
    difference is compared.
    """
    tone = model.Tone(cycles=round(TONE_HZ * model.RECORD_LENGTH / 50e6), length=model.RECORD_LENGTH, fs_hz=50e6)
    threshold = float(model.held_threshold(params, 0.25))
    worst = 0.0
    for point, row in enumerate(tones):
        phase = tone.omega * (row["clk_fall"] + instant) + np.radians(tone_phase_deg(point))
        held = float(model.held_signal(params, tone, np.array([phase]))[0]) - threshold
        worst = max(worst, abs(held - (row["held_sig"] - row["held_thr"])) * 1e3)
    return worst


if __name__ == "__main__":
    sys.exit(main())
