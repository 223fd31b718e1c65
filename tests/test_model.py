import json
from dataclasses import replace
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from forhold import model, sfdr

EXAMPLE = Path(__file__).parent / "cases" / "model_params_example.json"
GRID = np.linspace(0.1, 0.4, 61)                  # fine enough that a quadratic table reads as one
A = model.AMPLITUDE_V
NEAR_200 = 200e6
NEAR_20 = 20e6


@pytest.fixture(scope="module")
def example():
    return model.load(EXAMPLE)


@pytest.fixture(scope="module")
def ideal(example):
    zero = np.zeros_like(GRID)
    return replace(model.without(example, *model.TERMS), levels_v=GRID, ron_ohm=zero,
                   gate_delay_s=zero, pedestal_v=zero, offset_v=zero)


@pytest.fixture(scope="module")
def ideal_sfdr(ideal):
    return {frequency: model.sfdr(ideal, frequency) for frequency in (NEAR_200, NEAR_20)}


def omega(params, frequency):
    return model.coherent(frequency, params.fs_hz).omega


# PARAMETER FILE
def test_example_loads(example):
    assert example.corner == "slow_cold"
    assert example.levels_v.size == example.ron_ohm.size == 7
    assert example.hold_f == 1.5e-13


@pytest.mark.parametrize("change", [
    lambda data: data.pop("noise_v"),
    lambda data: data.pop("offset_v"),
    lambda data: data.update(jitter_s=float("nan")),
    lambda data: data.update(hold_f="150f"),
    lambda data: data["pedestal_v"].__setitem__(3, float("inf")),
    lambda data: data["ron_ohm"].pop(),
    lambda data: data.update(levels_v=data["levels_v"][::-1]),
    lambda data: data.update(gate_share=1.5),
])
def test_bad_parameters_fail(tmp_path, change):
    data = json.loads(EXAMPLE.read_text())
    change(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_extra_keys_are_tolerated(tmp_path):
    data = json.loads(EXAMPLE.read_text()) | {"bench": "th_tran", "seeds": [1, 2]}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    assert model.load(path).noise_v == 0.5e-3


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text(EXAMPLE.read_text()[:200])
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "cut.json")


# COHERENT TONES
def test_cycle_counts():
    assert model.coherent(200e6, 50e6).cycles == 16383          # midway between 16383 and 16385
    assert model.coherent(20e6, 50e6).cycles == 1639            # 1638.4
    assert model.coherent(2.5e9, 50e6).cycles == 204799
    assert model.coherent(20e6, 50e6).frequency_hz == pytest.approx(20.0073e6, rel=1e-5)


# EVERY TERM OFF
def test_ideal_record_is_the_tone(ideal):
    tone = model.coherent(NEAR_200, ideal.fs_hz)
    level = model.source(model.nominal_phase(tone))
    assert np.array_equal(model.held(ideal, tone), level)
    expected = np.clip(np.ceil((level - 0.1) / model.LSB_V) - 1, 0, 255).astype(int)
    assert np.array_equal(model.codes(ideal, tone), expected)
    assert expected.min() == 21 and expected.max() == 234


def test_example_with_every_term_off_is_ideal(example, ideal_sfdr):
    result = model.sfdr(model.without(example, *model.TERMS), NEAR_200)
    assert result.code.sfdr_db == pytest.approx(ideal_sfdr[NEAR_200].code.sfdr_db, abs=1e-9)
    assert ideal_sfdr[NEAR_200].code.sfdr_db > 60


# LAG THROUGH THE SWITCH
@pytest.mark.parametrize("slope", [35e-12, -35e-12])
def test_level_dependent_lag_makes_second_harmonic(ideal, slope):
    tau = 40e-12 + slope * (GRID - 0.25)
    params = replace(ideal, source_ohm=50.0, hold_f=150e-15, ron_ohm=tau / 150e-15 - 50.0)
    result = model.sfdr(params, NEAR_200)
    expected = 20 * np.log10(omega(params, NEAR_200) * abs(slope) * A / 2)
    assert expected == pytest.approx(-51.2, abs=0.05)
    assert result.held.harmonics_dbc[2] == pytest.approx(expected, abs=0.5)
    assert result.held.sfdr_db == pytest.approx(-expected, abs=0.5)


def test_fixed_lag_delays_and_shrinks_the_tone(ideal):
    tau = 266.7 * 150e-15
    params = replace(ideal, source_ohm=50.0, hold_f=150e-15, ron_ohm=np.full_like(GRID, 216.7))

    tone = model.coherent(NEAR_20, params.fs_hz)
    assert tone.cycles < tone.length // 2
    reference = np.fft.rfft(model.source(model.nominal_phase(tone)))[tone.cycles]
    record = np.fft.rfft(model.held(params, tone))[tone.cycles]
    assert np.angle(reference / record) == pytest.approx(np.arctan(tone.omega * tau), rel=0.01)

    tone = model.coherent(2.5e9, params.fs_hz)
    tone_bin = model.spectrum.fold(tone.cycles, tone.length)
    amplitude = np.sqrt(2 * model.spectrum.power_spectrum(model.held(params, tone))[tone_bin])
    assert amplitude / A == pytest.approx(1 / np.hypot(1, tone.omega * tau), rel=1e-3)


# OFFSET AGAINST COMMON MODE
@pytest.mark.parametrize("bow", [0.2, 0.08, -0.2])
@pytest.mark.parametrize("frequency", [NEAR_200, NEAR_20])
def test_offset_bow_makes_second_harmonic_in_code(ideal, bow, frequency):
    params = replace(ideal, offset_v=bow * (GRID - 0.25) ** 2)
    result = model.sfdr(params, frequency)
    assert result.code.harmonics_dbc[2] == pytest.approx(20 * np.log10(abs(bow) * A / 2), abs=0.5)
    assert result.held.sfdr_db > 200                # the held signal itself is untouched


def test_positive_offset_lowers_the_code(ideal):
    tone = model.coherent(NEAR_20, ideal.fs_hz)
    level = model.source(model.nominal_phase(tone))
    shifted = model.codes(replace(ideal, offset_v=np.full_like(GRID, 3e-3)), tone)
    assert np.array_equal(shifted, model.ideal_codes(level - 3e-3))
    bowed = model.codes(replace(ideal, offset_v=0.2 * (GRID - 0.25) ** 2), tone)
    shift = np.mean(model.reconstruct(bowed)) - np.mean(model.reconstruct(model.ideal_codes(level)))
    assert shift == pytest.approx(-0.2 * A**2 / 2, abs=0.2e-3)


def test_held_difference_carries_the_offset(ideal):
    tone = model.coherent(NEAR_20, ideal.fs_hz)
    params = replace(ideal, offset_v=np.full_like(GRID, 3e-3))
    level = model.source(model.nominal_phase(tone))
    assert np.allclose(model.held_difference(params, tone, 0.2), level - 0.2 - 3e-3, atol=1e-15)


# PEDESTAL ON BOTH PATHS
def test_common_pedestal_cancels_in_the_code(ideal, ideal_sfdr):
    curve = 0.5
    params = replace(ideal, pedestal_v=-12e-3 + curve * (GRID - 0.25) ** 2)
    for frequency in (NEAR_200, NEAR_20):
        result = model.sfdr(params, frequency)
        assert result.held.harmonics_dbc[2] == pytest.approx(20 * np.log10(curve * A / 2), abs=0.5)
        assert result.code.sfdr_db == pytest.approx(ideal_sfdr[frequency].code.sfdr_db, abs=1.0)
        assert result.held.sfdr_db < result.code.sfdr_db - 30


# CLOCK JITTER
def test_jitter_lowers_snr_without_spurs(ideal):
    params = replace(ideal, jitter_s=2e-12)
    result = model.sfdr(params, NEAR_200)
    expected = -20 * np.log10(omega(params, NEAR_200) * 2e-12)
    assert result.held.snr_db == pytest.approx(expected, abs=1.0)
    floor_per_bin = result.held.snr_db + 10 * np.log10(model.RECORD_LENGTH / 2)
    assert result.held.sfdr_db > floor_per_bin - 13   # largest of 2047 noise bins, not a spur


def test_jitter_scales_with_frequency(ideal):
    params = replace(ideal, jitter_s=2e-12)
    near_200 = model.sfdr(params, NEAR_200).held.snr_db
    near_20 = model.sfdr(params, NEAR_20).held.snr_db
    assert near_20 - near_200 == pytest.approx(20.0, abs=1.0)


# SHARE SAMPLED AT THE GATE'S INSTANT
@pytest.mark.parametrize("share, slope", [(0.2, 200e-12), (0.08, -400e-12), (0.4, 50e-12)])
def test_gate_share_makes_second_harmonic(ideal, share, slope):
    params = replace(ideal, gate_share=share, gate_delay_s=50e-12 + slope * (GRID - 0.25))
    result = model.sfdr(params, NEAR_200)
    expected = 20 * np.log10(omega(params, NEAR_200) * share * abs(slope) * A / 2)
    assert result.held.harmonics_dbc[2] == pytest.approx(expected, abs=0.5)


def test_gate_instant_follows_the_bottom_plate(ideal):
    share, delay = 0.2, 50e-12
    params = replace(ideal, gate_share=share, gate_delay_s=np.full_like(GRID, delay))
    tone = model.coherent(NEAR_20, params.fs_hz)
    reference = np.fft.rfft(model.source(model.nominal_phase(tone)))[tone.cycles]
    record = np.fft.rfft(model.held(params, tone))[tone.cycles]
    lead = np.angle(1 - share + share * np.exp(1j * tone.omega * delay))
    assert np.angle(record / reference) == pytest.approx(lead, rel=0.01)


# NOISE OF EACH DECISION
def test_decision_noise_lowers_code_snr_only(ideal, ideal_sfdr):
    result = model.sfdr(replace(ideal, noise_v=1e-3), NEAR_20)
    assert result.code.snr_db < ideal_sfdr[NEAR_20].code.snr_db - 3
    assert result.held.sfdr_db > 200


def test_record_is_repeatable(example):
    tone = model.coherent(NEAR_200, example.fs_hz)
    assert np.array_equal(model.codes(example, tone), model.codes(example, tone))
    assert np.array_equal(model.held(example, tone), model.held(example, tone))


# MAKE SFDR
def test_figures_for_the_model_bench(capsys, example):
    assert sfdr.main([str(EXAMPLE), "--figures"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_200_db"]) == pytest.approx(model.sfdr(example, NEAR_200).code.sfdr_db, abs=0.01)
    assert float(printed["sfdr_20_db"]) == pytest.approx(model.sfdr(example, NEAR_20).code.sfdr_db, abs=0.01)
    assert printed["corner"] == "slow_cold"


def test_plots_are_written(tmp_path):
    assert sfdr.main([str(EXAMPLE), "--out", str(tmp_path), "--label", "test"]) == 0
    for name in ("sfdr_frequency.png", "sfdr_spectrum.png"):
        assert matplotlib.image.imread(tmp_path / name).shape[:2] == (500, 800)


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert sfdr.main([str(tmp_path / "slow_cold.json"), "--figures"]) == 1
    assert "no parameter file" in capsys.readouterr().err
