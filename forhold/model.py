import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from forhold import spectrum

RECORD_LENGTH = 4096
DC_V = 0.25
AMPLITUDE_V = 0.125                   # 0.25 Vpp
BOTTOM_V = 0.1
FULL_SCALE_V = 0.3
LSB_V = FULL_SCALE_V / 256
THRESHOLDS_V = BOTTOM_V + np.arange(1, 256) * LSB_V

JITTER_SEED = 4101
NOISE_SEED = 4102

TABLES = ("ron_ohm", "gate_delay_s", "pedestal_v", "offset_v")
SCALARS = ("fs_hz", "source_ohm", "hold_f", "gate_share", "noise_v", "jitter_s")
TERMS = ("lag", "gate", "pedestal", "offset", "noise", "jitter")


class ModelError(Exception):
    """The parameter file cannot be used."""


@dataclass(frozen=True)
class Params:
    corner: str
    run: str
    fs_hz: float
    source_ohm: float
    hold_f: float
    levels_v: np.ndarray
    ron_ohm: np.ndarray
    gate_share: float
    gate_delay_s: np.ndarray
    pedestal_v: np.ndarray
    offset_v: np.ndarray
    noise_v: float
    jitter_s: float


@dataclass(frozen=True)
class Tone:
    cycles: int                       # J, odd
    length: int
    fs_hz: float

    @property
    def frequency_hz(self):
        return self.fs_hz * self.cycles / self.length

    @property
    def omega(self):
        return 2 * np.pi * self.frequency_hz


@dataclass
class Sfdr:
    tone: Tone
    code: spectrum.Measurement
    held: spectrum.Measurement


# PARAMETERS
def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file at {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path} does not hold an object")
    try:
        return from_dict(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def from_dict(data):
    missing = [key for key in ("corner", "run", "levels_v") + TABLES + SCALARS if key not in data]
    if missing:
        raise ModelError(f"missing {', '.join(missing)}")
    for key in ("corner", "run"):
        if not isinstance(data[key], str) or not data[key].strip():
            raise ModelError(f"{key} is not a name")

    values = {}
    for key in SCALARS:
        values[key] = number(key, data[key])
    for key in ("levels_v",) + TABLES:
        values[key] = table(key, data[key])

    levels = values["levels_v"]
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("levels_v must hold two or more ascending levels")
    for key in TABLES:
        if values[key].size != levels.size:
            raise ModelError(f"{key} has {values[key].size} entries for {levels.size} levels")
    for key in ("fs_hz", "source_ohm", "hold_f", "noise_v", "jitter_s"):
        if values[key] < 0:
            raise ModelError(f"{key} is negative")
    if values["fs_hz"] == 0:
        raise ModelError("fs_hz is zero")
    if np.any(values["ron_ohm"] < 0):
        raise ModelError("ron_ohm holds a negative resistance")
    if not 0 <= values["gate_share"] <= 1:
        raise ModelError("gate_share lies outside 0..1")
    return Params(corner=data["corner"], run=data["run"], **values)


def number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{key} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{key} is not finite")
    return float(value)


def table(key, value):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{key} is not a list of numbers")
    return np.array([number(f"{key}[{index}]", entry) for index, entry in enumerate(value)])


def without(params, *terms):
    """The same parameters with the named error terms switched off."""
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ModelError(f"no error term {', '.join(sorted(unknown))}")
    zero = np.zeros_like(params.levels_v)
    changes = {}
    if "lag" in terms:
        changes.update(ron_ohm=zero, source_ohm=0.0, hold_f=0.0)
    if "gate" in terms:
        changes.update(gate_share=0.0, gate_delay_s=zero)
    if "pedestal" in terms:
        changes.update(pedestal_v=zero)
    if "offset" in terms:
        changes.update(offset_v=zero)
    if "noise" in terms:
        changes.update(noise_v=0.0)
    if "jitter" in terms:
        changes.update(jitter_s=0.0)
    return replace(params, **changes)


def alone(params, term):
    return without(params, *(other for other in TERMS if other != term))


# COHERENT TONE
def coherent(frequency_hz, fs_hz, length=RECORD_LENGTH):
    """Odd cycle count J nearest to the wanted frequency. An even midpoint goes to the lower J."""
    target = frequency_hz * length / fs_hz
    cycles = 2 * math.floor((target - 1) / 2) + 1
    if target - cycles > 1:
        cycles += 2
    return Tone(cycles=max(cycles, 1), length=length, fs_hz=fs_hz)


def nominal_phase(tone):
    # Exact integer phase, because w*t at 2.5 GHz and 80 us loses digits in floating point.
    index = np.arange(tone.length)
    return 2 * np.pi * ((tone.cycles * index) % tone.length) / tone.length


def source(phase):
    return DC_V + AMPLITUDE_V * np.sin(phase)


# TRACK AND HOLD
def tau(params, level):
    return (params.source_ohm + np.interp(level, params.levels_v, params.ron_ohm)) * params.hold_f


def track(params, tone, phase):
    """First-order RC response to the tone, with the time constant of the level at that instant."""
    response = 1 / (1 + 1j * tone.omega * tau(params, source(phase)))
    return DC_V + AMPLITUDE_V * np.abs(response) * np.sin(phase + np.angle(response))


def held_signal(params, tone, phase):
    level = source(phase)
    gate_phase = phase + tone.omega * np.interp(level, params.levels_v, params.gate_delay_s)
    share = params.gate_share
    return ((1 - share) * track(params, tone, phase) + share * track(params, tone, gate_phase)
            + np.interp(level, params.levels_v, params.pedestal_v))


def held_threshold(params, threshold):
    return threshold + np.interp(threshold, params.levels_v, params.pedestal_v)


def difference(params, held_sig, held_thr):
    """What the comparator decides on: held difference less its offset at the common mode."""
    return held_sig - held_thr - np.interp((held_sig + held_thr) / 2, params.levels_v, params.offset_v)


def sampled_phase(params, tone, shape):
    phase = nominal_phase(tone).reshape((tone.length,) + (1,) * (len(shape) - 1))
    if params.jitter_s == 0:
        return np.broadcast_to(phase, shape)
    error = np.random.default_rng(JITTER_SEED).normal(0.0, params.jitter_s, shape)
    return phase + tone.omega * error


# RECORDS
def held(params, tone):
    """Held signal of each point, one sampling event a point, no quantisation."""
    return held_signal(params, tone, sampled_phase(params, tone, (tone.length,)))


def held_difference(params, tone, threshold):
    """Held difference at one threshold, one sampling event a point, without decision noise."""
    return difference(params, held(params, tone), held_threshold(params, threshold))


def codes(params, tone):
    """Number of thresholds each point is found above. Every decision samples afresh."""
    shape = (tone.length, THRESHOLDS_V.size)
    held_sig = held_signal(params, tone, sampled_phase(params, tone, shape))
    margin = difference(params, held_sig, held_threshold(params, THRESHOLDS_V))
    if params.noise_v > 0:
        margin = margin + np.random.default_rng(NOISE_SEED).normal(0.0, params.noise_v, shape)
    return np.count_nonzero(margin > 0, axis=1)


def reconstruct(code):
    """Middle of the code's step: code k lies between thresholds k and k+1."""
    return BOTTOM_V + (np.asarray(code) + 0.5) * LSB_V


def ideal_codes(level):
    return np.count_nonzero(np.asarray(level)[:, None] > THRESHOLDS_V, axis=1)


# SFDR
def sfdr(params, frequency_hz):
    tone = coherent(frequency_hz, params.fs_hz)
    return Sfdr(
        tone=tone,
        code=spectrum.measure(reconstruct(codes(params, tone)), tone.cycles, tone.length),
        held=spectrum.measure(held(params, tone), tone.cycles, tone.length),
    )
