import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RECORD_LENGTH = 4096
HARMONICS = (2, 3, 4, 5)              # left out of the noise for SNR
FIT_ITERATIONS = 8                    # Gauss-Newton steps of the sine fit
# An off-bin tone spreads into every bin. The record is refused when that spread, judged from the
# fitted frequency, comes within this margin of the largest spur, because the spur would then be leakage.
LEAK_MARGIN_DB = 6.0
# The sine fit's frequency is pulled by the record's own harmonics, by up to about 2e-4 bins for a
# tone in bin 1 whose harmonics sit next to it, so leakage below -66 dBc (an offset under 5e-4 bins)
# is not taken for an off-bin tone. An SFDR above about 66 dB is then not proof of coherence.
LEAK_FLOOR_DBC = -66.0


class SpectrumError(Exception):
    """The record cannot be measured."""


@dataclass
class Measurement:
    tone_bin: int
    sfdr_db: float
    spur_bin: int
    harmonics_dbc: dict               # order: level, folded into 0..N/2
    snr_db: float
    sinad_db: float
    off_bin: float                    # fitted tone frequency minus its bin, in bins
    power_dbc: np.ndarray             # every bin 0..N/2 against the fundamental


def fold(cycles, length):
    """Bin of a tone that makes `cycles` periods in a record of `length` points."""
    index = int(cycles) % length
    return length - index if index > length // 2 else index


def read_record(path):
    """Values of a record file: numbers split by commas or blanks, '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no record at {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        for word in re.split(r"[,\s]+", text):
            try:
                value = float(word)
            except ValueError:
                raise SpectrumError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise SpectrumError(f"{path}:{number}: {word} is not finite")
            values.append(value)
    if not values:
        raise SpectrumError(f"{path} holds no values")
    return np.array(values)


def check_record(record, length):
    if isinstance(length, bool) or not isinstance(length, (int, np.integer)) or length < 16 or length & (length - 1):
        raise SpectrumError(f"record length {length} is not a power of two of at least 16")
    try:
        record = np.asarray(record, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("record is not numeric") from None
    if record.ndim != 1:
        raise SpectrumError(f"record has shape {record.shape}, not one dimension")
    if record.size != length:
        raise SpectrumError(f"record has {record.size} points, not {length}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError(f"record holds {np.count_nonzero(~np.isfinite(record))} values that are not finite")
    return record


def power_spectrum(record):
    """Power of each bin 0..N/2, scaled so that a sine of amplitude A reads A**2/2."""
    length = record.size
    power = 2 * np.abs(np.fft.rfft(record)) ** 2 / length**2
    power[0] /= 4                     # DC reads its square
    power[-1] /= 2                    # Nyquist has no mirror bin
    return power


def fitted_bin(record, tone_bin):
    """Tone frequency in bins from a four-parameter sine fit started on the expected bin."""
    index = np.arange(record.size)
    scale = 2 * np.pi / record.size
    frequency = float(tone_bin)
    for _ in range(FIT_ITERATIONS):
        phase = scale * frequency * index
        cosine, sine = np.cos(phase), np.sin(phase)
        basis = np.column_stack([cosine, sine, np.ones_like(phase)])
        (a, b, _), *_ = np.linalg.lstsq(basis, record, rcond=None)
        slope = scale * index * (b * cosine - a * sine)
        basis = np.column_stack([cosine, sine, np.ones_like(phase), slope])
        (_, _, _, step), *_ = np.linalg.lstsq(basis, record, rcond=None)
        frequency += float(np.clip(step, -0.25, 0.25))
    return frequency


def leak_dbc(off_bin):
    """Level of an off-bin tone's spread in its nearest other bin, against the tone."""
    offset = abs(off_bin)
    if offset == 0:
        return -math.inf
    if offset >= 0.5:
        return 0.0
    return 20 * math.log10(abs(math.sin(math.pi * offset)) / (math.pi * (1 - offset)))


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else math.inf


def measure(record, cycles, length=RECORD_LENGTH):
    """SFDR and harmonics of a coherent record whose tone makes `cycles` periods (J, or its bin)."""
    record = check_record(record, length)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"tone cycles {cycles!r} is not an integer")
    if math.gcd(int(cycles), length) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {length} points, so the record repeats within itself")
    tone_bin = fold(cycles, length)

    # SPECTRUM
    power = power_spectrum(record)
    fundamental = power[tone_bin]
    others = power.copy()
    others[0] = 0.0
    others[tone_bin] = 0.0
    largest = int(np.argmax(power[1:])) + 1
    if largest != tone_bin:
        raise SpectrumError(f"largest bin is {largest}, not the tone's bin {tone_bin}")
    spur_bin = int(np.argmax(others))
    sfdr_db = decibels(fundamental / others[spur_bin]) if others[spur_bin] > 0 else math.inf

    # TONE ON ITS BIN
    off_bin = fitted_bin(record, tone_bin) - tone_bin
    if leak_dbc(off_bin) > max(-sfdr_db - LEAK_MARGIN_DB, LEAK_FLOOR_DBC):
        raise SpectrumError(f"tone is {off_bin:+.2e} bins off bin {tone_bin}; its leakage at "
                            f"{leak_dbc(off_bin):.1f} dBc reaches the largest spur at {-sfdr_db:.1f} dBc")

    # HARMONICS AND NOISE
    harmonics = {}
    noise = others.copy()
    for order in HARMONICS:
        place = fold(order * tone_bin, length)
        if place in (0, tone_bin):
            continue
        harmonics[order] = 10 * math.log10(power[place] / fundamental) if power[place] > 0 else -math.inf
        noise[place] = 0.0
    with np.errstate(divide="ignore"):
        power_dbc = 10 * np.log10(power / fundamental)
    return Measurement(
        tone_bin=tone_bin,
        sfdr_db=sfdr_db,
        spur_bin=spur_bin,
        harmonics_dbc=harmonics,
        snr_db=decibels(fundamental / noise.sum()) if noise.sum() > 0 else math.inf,
        sinad_db=decibels(fundamental / others.sum()) if others.sum() > 0 else math.inf,
        off_bin=off_bin,
        power_dbc=power_dbc,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m forhold.spectrum", description="SFDR of a coherent record file")
    parser.add_argument("record", help="text or CSV file, one value per point")
    parser.add_argument("cycles", type=int, help="tone periods in the record (J), or the tone's bin")
    parser.add_argument("--length", type=int, default=RECORD_LENGTH, help="points in the record")
    arguments = parser.parse_args(argv)
    try:
        result = measure(read_record(arguments.record), arguments.cycles, arguments.length)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"tone_bin = {result.tone_bin}")
    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"spur_bin = {result.spur_bin}")
    for order, level in result.harmonics_dbc.items():
        print(f"h{order}_dbc = {level:.2f}")
    print(f"snr_db = {result.snr_db:.2f}")
    print(f"sinad_db = {result.sinad_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
