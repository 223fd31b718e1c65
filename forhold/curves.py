import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from forhold.datasheet import (DatasheetError, bench_runs, corner_names, corner_of,  # noqa: E402
                               load_configuration, sample_of)

GAIN = re.compile(r"gain_db_(\d+)mv_(\d+)mhz")
DECISION = re.compile(r"t_decide_(\d+)uv_ns")
OFFSETS = [(0.1, "offset_low_mv"), (0.25, "offset_mv"), (0.4, "offset_high_mv")]
COLOURS = {"typ": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
LEVEL_STYLES = ["-", "--", ":", "-."]
SIZE_INCHES = (8, 5)                # 800 x 500 px at 100 dpi


def colour(corner, corners):
    return COLOURS.get(corner, f"C{corners.index(corner) % 10}")


def finite(value, what):
    if not math.isfinite(value):
        raise DatasheetError(f"{what} has no number")
    return value


def plain_runs(folder, bench, corners):
    """{corner: figures} of the runs at a corner's own conditions, one a corner."""
    found = {}
    for run, figures in bench_runs(folder, bench).items():
        if sample_of(run) is not None:
            continue
        corner = corner_of(run, corners)
        if corner in found:
            raise DatasheetError(f"the bench {bench} has more than one run at {corner} in {folder}")
        found[corner] = (run, figures)
    if not found:
        raise DatasheetError(f"the bench {bench} has no run without mismatch in {folder}")
    return found


# READERS
def read_response(folder, corners):
    """{corner: {level in mV: [(frequency in MHz, gain in dB)]}} from th_ac's gain_db_<mV>mv_<MHz>mhz lines."""
    response = {}
    for corner, (run, figures) in plain_runs(folder, "th_ac", corners).items():
        levels = {}
        for name, values in figures.items():
            match = GAIN.fullmatch(name)
            if match:
                if len(values) != 1:
                    raise DatasheetError(f"th_ac printed {name} {len(values)} times in the run {run}")
                gain = finite(values[0], f"{name} of the run {run}")
                levels.setdefault(int(match[1]), []).append((int(match[2]), gain))
        if not levels:
            raise DatasheetError(f"th_ac printed no gain_db_<mV>mv_<MHz>mhz line in the run {run}")
        for level, points in levels.items():
            if len(points) < 2:
                raise DatasheetError(f"th_ac printed one tone alone at {level} mV in the run {run}")
        response[corner] = {level: sorted(points) for level, points in sorted(levels.items())}
    tones = {tuple(frequency for frequency, _ in points) for levels in response.values() for points in levels.values()}
    if len(tones) > 1:
        raise DatasheetError(f"th_ac printed other tones at some corners or levels than at others in {folder}")
    return response


def read_overdrive(folder, corners):
    """{corner: [(overdrive in uV, decision time in ns)]} from decision_overdrive's t_decide_<uV>uv_ns lines."""
    curves = {}
    for corner, (run, figures) in plain_runs(folder, "decision_overdrive", corners).items():
        points = []
        for name, values in figures.items():
            match = DECISION.fullmatch(name)
            if match:
                if len(values) != 1:
                    raise DatasheetError(f"decision_overdrive printed {name} {len(values)} times in the run {run}")
                points.append((int(match[1]), finite(values[0], f"{name} of the run {run}")))
        if len(points) < 2:
            raise DatasheetError(f"decision_overdrive printed fewer than two t_decide_<uV>uv_ns lines in the run {run}")
        curves[corner] = sorted(points)
    return curves


def read_offsets(folder, corners):
    """{corner: {sample: [offset at 0.1, 0.25 and 0.4 V in mV]}} from the offset bench's mismatch runs."""
    offsets = {}
    for run, figures in bench_runs(folder, "offset").items():
        sample = sample_of(run)
        if sample is None:
            continue
        row = []
        for _, name in OFFSETS:
            values = figures.get(name)
            if not values or len(values) != 1:
                raise DatasheetError(f"the offset run {run} printed {name} {len(values or [])} times, not once")
            row.append(finite(values[0], f"{name} of the run {run}"))
        offsets.setdefault(corner_of(run, corners), {})[sample] = row
    if not offsets:
        raise DatasheetError(f"the offset bench has no mismatch run in {folder}")
    return offsets


# PLOTS
def new_axes():
    figure, axis = plt.subplots(figsize=SIZE_INCHES, dpi=100)
    axis.grid(alpha=0.3)
    return figure, axis


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_response(response, corners, label, path):
    figure, axis = new_axes()
    levels = sorted({level for curves in response.values() for level in curves})
    for corner in [name for name in corners if name in response]:
        for level, points in response[corner].items():
            frequencies = [frequency / 1e3 for frequency, _ in points]
            gains = [gain for _, gain in points]
            axis.plot(frequencies, gains, LEVEL_STYLES[levels.index(level) % len(LEVEL_STYLES)], marker="o",
                      markersize=3, color=colour(corner, corners), label=f"{corner}, {level} mV")
    axis.axvline(2.5, color="0.5", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("held against source (dB)")
    axis.set_title(f"Sampler response through 50 ohm, run {label}")
    axis.legend(fontsize=7, ncol=2)
    save(figure, path)


def plot_overdrive(curves, corners, label, path):
    figure, axis = new_axes()
    for corner in [name for name in corners if name in curves]:
        overdrives = [overdrive for overdrive, _ in curves[corner]]
        times = [time for _, time in curves[corner]]
        axis.plot(overdrives, times, marker="o", markersize=3, color=colour(corner, corners), label=corner)
    axis.set_xscale("log")
    axis.set_xlabel("overdrive (uV)")
    axis.set_ylabel("clk falling to cmp (ns)")
    axis.set_title(f"Decision time against overdrive, run {label}")
    axis.legend(fontsize=8)
    save(figure, path)


def plot_offsets(offsets, corners, label, path):
    figure, axis = new_axes()
    levels = [level for level, _ in OFFSETS]
    for corner in [name for name in corners if name in offsets]:
        for index, (sample, row) in enumerate(sorted(offsets[corner].items())):
            axis.plot(levels, row, marker="o", markersize=3, linewidth=0.8, color=colour(corner, corners),
                      label=f"{corner}, {len(offsets[corner])} seeds" if index == 0 else None)
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("offset referred to vin and vthr (mV)")
    axis.set_title(f"Offset against common mode, one line a seed, run {label}")
    axis.legend(fontsize=8)
    save(figure, path)


CURVES = {                          # reader, plot, default run folder
    "response": (read_response, plot_response, "build/signoff/sampler"),
    "overdrive": (read_overdrive, plot_overdrive, "build/signoff/forhold.sim.decision_overdrive"),
    "offset": (read_offsets, plot_offsets, "build/signoff/forhold"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m forhold.curves")
    parser.add_argument("curve", choices=sorted(CURVES))
    parser.add_argument("--run", required=True, help="the run that the figures come from, named in the title")
    parser.add_argument("--out", required=True)
    parser.add_argument("--folder", help="the run's sign-off folder")
    parser.add_argument("--config", default="signoff/forhold.toml", help="configuration that names the corners")
    args = parser.parse_args(argv)
    reader, plotter, folder = CURVES[args.curve]
    try:
        if not args.run.strip():
            raise DatasheetError("--run is empty")
        corners = corner_names(load_configuration(args.config, Path(args.config).resolve().parent.parent))
        if not corners:
            raise DatasheetError(f"{args.config} names no corner")
        figures = reader(args.folder or folder, corners)
        plotter(figures, corners, args.run.strip(), args.out)
    except DatasheetError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    print(f"curves: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
