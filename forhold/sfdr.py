import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from forhold import model, spectrum  # noqa: E402

FREQUENCIES_HZ = np.array([20, 50, 100, 200, 300, 500, 700, 1000, 1400, 1800, 2200, 2500]) * 1e6
NEAR_200_HZ = 200e6
NEAR_20_HZ = 20e6
LIMIT_DB = 48.0                       # sfdr_200 at the slow corners
SPECTRUM_CORNER = "slow_cold"
SIZE_IN = (8, 5)
DPI = 100


def figures(params, terms=False):
    """Lines for the model bench: the code record's SFDR near 200 and 20 MHz, with each term alone on request."""
    lines = [f"corner = {params.corner}"]
    for name, frequency in (("200", NEAR_200_HZ), ("20", NEAR_20_HZ)):
        result = model.sfdr(params, frequency)
        lines += [
            f"tone_{name}_hz = {result.tone.frequency_hz:.2f}",
            f"sfdr_{name}_db = {result.code.sfdr_db:.2f}",
            f"held_sfdr_{name}_db = {result.held.sfdr_db:.2f}",
        ]
    if terms:
        cases = [("ideal", model.without(params, *model.TERMS))]
        cases += [(f"{term}_alone", model.alone(params, term)) for term in model.TERMS]
        for label, case in cases:
            for name, frequency in (("200", NEAR_200_HZ), ("20", NEAR_20_HZ)):
                result = model.sfdr(case, frequency)
                lines.append(f"{label}.sfdr_{name}_db = {result.code.sfdr_db:.2f}")
                lines.append(f"{label}.held_sfdr_{name}_db = {result.held.sfdr_db:.2f}")
    return lines


def footnote(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, 150), fontsize=7, color="0.3", va="bottom")


def sources(label, corners):
    runs = "; ".join(f"{params.corner}: {params.run}" for params in corners)
    return f"Run {label}. Parameters from {runs}."


# SFDR AGAINST FREQUENCY
def plot_frequency(corners, label, path):
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for params in corners:
        results = [model.sfdr(params, frequency) for frequency in FREQUENCIES_HZ]
        axis.plot([result.tone.frequency_hz / 1e6 for result in results],
                  [result.code.sfdr_db for result in results], "o-", markersize=4, label=params.corner)
    axis.axhline(LIMIT_DB, color="black", linestyle="--", linewidth=1.0, label=f"{LIMIT_DB:.0f} dB")
    axis.set_xscale("log")
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("SFDR of the code record (dB)")
    axis.set_title("Model: 0.25 Vpp coherent tone, 4096 points at 50 MHz, 8-bit threshold sweep", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    footnote(figure, sources(label, corners))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# SPECTRUM NEAR 200 MHZ
def plot_spectrum(params, label, path):
    result = model.sfdr(params, NEAR_200_HZ)
    measured = result.code
    tone = result.tone
    bins = np.arange(1, tone.length // 2 + 1)
    frequency_khz = bins * tone.fs_hz / tone.length / 1e3

    bottom = max(-140.0, float(np.min(measured.power_dbc[1:])) - 5)

    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.vlines(frequency_khz, bottom, np.maximum(measured.power_dbc[1:], bottom), color="tab:blue", linewidth=0.7)
    marks = [(order, spectrum.fold(order * tone.cycles, tone.length)) for order in (2, 3)]
    for order, place in marks:
        axis.plot(frequency_khz[place - 1], measured.power_dbc[place], "v", color="tab:red", markersize=7)
        axis.annotate(f"H{order} {measured.power_dbc[place]:.1f} dBc", (frequency_khz[place - 1], measured.power_dbc[place]),
                      textcoords="offset points", xytext=(4, 8), fontsize=8, color="tab:red")
    if measured.spur_bin not in [place for _, place in marks]:
        spur = measured.spur_bin
        axis.plot(frequency_khz[spur - 1], measured.power_dbc[spur], "v", color="tab:orange", markersize=7)
        axis.annotate(f"largest spur {measured.power_dbc[spur]:.1f} dBc", (frequency_khz[spur - 1], measured.power_dbc[spur]),
                      textcoords="offset points", xytext=(4, 8), fontsize=8, color="tab:orange")
    axis.set_xscale("log")
    axis.set_ylim(bottom, 5)
    axis.set_xlabel("aliased frequency (kHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"Code record, {params.corner}, {tone.frequency_hz / 1e6:.4f} MHz tone (J = {tone.cycles}): "
                   f"SFDR {measured.sfdr_db:.1f} dB, SNR {measured.snr_db:.1f} dB", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    footnote(figure, sources(label, [params]))
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m forhold.sfdr",
                                     description="SFDR of the error-and-noise model from bench parameter files")
    parser.add_argument("params", nargs="+", help="parameter JSON files, one a corner")
    parser.add_argument("--out", help="folder for sfdr_frequency.png and sfdr_spectrum.png")
    parser.add_argument("--label", help="run named on the figures")
    parser.add_argument("--figures", action="store_true", help="print the SFDR near 200 and 20 MHz of one file")
    parser.add_argument("--terms", action="store_true", help="with --figures, also the SFDR with each term alone")
    arguments = parser.parse_args(argv)

    try:
        corners = [model.load(path) for path in arguments.params]
        if arguments.figures:
            if len(corners) != 1:
                parser.error("--figures takes one parameter file")
            print("\n".join(figures(corners[0], arguments.terms)))
            return 0
        if not arguments.out or not arguments.label:
            parser.error("plots need --out and --label")
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        plot_frequency(corners, arguments.label, out / "sfdr_frequency.png")
        chosen = next((params for params in corners if params.corner == SPECTRUM_CORNER), corners[0])
        plot_spectrum(chosen, arguments.label, out / "sfdr_spectrum.png")
    except (model.ModelError, spectrum.SpectrumError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
