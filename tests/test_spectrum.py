from pathlib import Path

import numpy as np
import pytest

from forhold import spectrum

LENGTH = 4096
INDEX = np.arange(LENGTH)


def tone(cycles, amplitude=0.125, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * INDEX / LENGTH + phase)


def floor(seed=7, rms=1e-6):
    return np.random.default_rng(seed).normal(0.0, rms, LENGTH)


def test_known_second_harmonic():
    record = 0.25 + tone(1639) + tone(2 * 1639, amplitude=0.125e-3, phase=1.1) + floor()
    result = spectrum.measure(record, 1639)
    assert result.tone_bin == 1639
    assert result.spur_bin == 818                 # 3278 folds to 4096 - 3278
    assert result.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert result.harmonics_dbc[2] == pytest.approx(-60.0, abs=0.1)
    assert result.harmonics_dbc[3] < -90


def test_undersampled_tone_folds_onto_bin_one():
    record = tone(16383) + tone(3 * 16383, amplitude=0.125 * 10 ** (-55 / 20)) + floor()
    result = spectrum.measure(record, 16383)
    assert result.tone_bin == 1
    assert result.spur_bin == 3
    assert result.sfdr_db == pytest.approx(55.0, abs=0.1)


def test_snr_of_white_noise():
    rms = 0.125 / np.sqrt(2) * 10 ** (-50 / 20)
    result = spectrum.measure(tone(1001) + floor(rms=rms), 1001)
    assert result.snr_db == pytest.approx(50.0, abs=0.3)
    assert result.sinad_db == pytest.approx(50.0, abs=0.3)
    assert result.sinad_db <= result.snr_db


@pytest.mark.parametrize("below_dbc, above_dbc, spur_bin, sfdr_db", [
    (-55.0, -62.0, 300, 55.0),
    (-62.0, -55.0, 1700, 55.0),
])
def test_spur_is_found_on_either_side(below_dbc, above_dbc, spur_bin, sfdr_db):
    record = (tone(1001) + tone(300, amplitude=0.125 * 10 ** (below_dbc / 20))
              + tone(1700, amplitude=0.125 * 10 ** (above_dbc / 20)) + floor())
    result = spectrum.measure(record, 1001)
    assert result.spur_bin == spur_bin
    assert result.sfdr_db == pytest.approx(sfdr_db, abs=0.1)


@pytest.mark.parametrize("actual, told", [
    (1639.3, 1639),
    (1639.02, 1639),
    (1639.001, 1639),
    (1637, 1639),
    (16383.05, 16383),
])
def test_tone_off_its_bin_fails(actual, told):
    record = tone(actual) + tone(2 * actual, amplitude=0.125e-3) + floor()
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(record, told)


@pytest.mark.parametrize("record, length", [
    (tone(1639)[:-1], LENGTH),
    (np.concatenate([tone(1639), [0.0]]), LENGTH),
    (np.zeros(4000), 4000),
    (tone(1639).reshape(64, 64), LENGTH),
])
def test_wrong_record_length_fails(record, length):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(record, 1639, length)


def test_even_cycle_count_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(tone(1638), 1638)


def test_record_with_nan_fails():
    record = tone(1639)
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(record, 1639)


def test_record_file_round_trip(tmp_path):
    path = tmp_path / "record.csv"
    record = 0.25 + tone(1639) + tone(2 * 1639, amplitude=0.125e-3) + floor()
    path.write_text("# held record\n" + "\n".join(f"{value:.12e}" for value in record) + "\n")
    assert spectrum.read_record(path).size == LENGTH
    assert spectrum.measure(spectrum.read_record(path), 1639).sfdr_db == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    "0.25\n0.26\nabc\n0.24\n",
    "0.25\n0.26,0.2x\n",
    "0.25\nnan\n0.24\n",
    "0.25\ninf\n",
])
def test_bad_record_file_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(path)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_record(tmp_path / "absent.txt")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "record.txt"
    np.savetxt(path, tone(1639) + tone(2 * 1639, amplitude=0.125e-3) + floor())
    assert spectrum.main([str(path), "1639"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_db"]) == pytest.approx(60.0, abs=0.1)
    assert spectrum.main([str(tmp_path / "absent.txt"), "1639"]) == 1


def test_harmonics_next_to_bin_one_are_not_taken_for_leakage():
    # The model's code record at fast_hot near 300 MHz folds to bin 1, and its own harmonics pull the
    # sine fit by 1.8e-4 bins, which an exact leak check refused.
    from forhold import model
    params = model.load(Path(__file__).parent / "cases" / "model_params_fast_hot.json")
    result = model.sfdr(params, 300e6)
    assert result.code.tone_bin == 1
    assert 60 < result.code.sfdr_db < 75
