"""Plot of a whole-macro run: held values and decisions against the tone."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from forhold import judge  # noqa: E402


def plot(record_path, image_path):
    record = judge.read_record(record_path)
    verdict = judge.judge(record)
    if not verdict.samples:
        raise judge.RecordError("no decision was read")
    edges, vh_sig, vh_thr, decisions = (np.array(column) for column in zip(*verdict.samples))
    index = np.arange(edges.size)
    decisions = decisions.astype(bool)

    figure, axis = plt.subplots(figsize=(8, 4.4), dpi=100)
    axis.plot(index, vh_sig * 1e3, color="0.6", linewidth=0.8, label="held vin (vh_sig)")
    axis.step(index, vh_thr * 1e3, where="mid", color="black", linewidth=1.0, label="held vthr (vh_thr)")
    axis.plot(index[decisions], vh_sig[decisions] * 1e3, "^", color="tab:red", markersize=4, label="dout = 1")
    axis.plot(index[~decisions], vh_sig[~decisions] * 1e3, "v", color="tab:blue", markersize=4, label="dout = 0")
    for edge, difference, decision in verdict.misses:
        axis.axvline(int(np.argmin(np.abs(edges - edge))), color="magenta", linewidth=0.8)
    axis.set_xlabel("decision after ready")
    axis.set_ylabel("held value (mV)")
    axis.set_title(f"201.5625 MHz tone, 50 MHz clock: {verdict.errors} errors in {verdict.judged} judged decisions")
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=4, fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(image_path)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
