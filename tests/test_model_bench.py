import math

import numpy as np
import pytest

from forhold import model, model_bench

HEADER = """* slow_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1
.temp -20
.param vdd=1.08
"""


# DECK TEXT
def test_seeded_header_turns_mismatch_on_and_sets_the_seed():
    text = model_bench.seeded_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7" in text and ".option seed=1\n" not in text


def test_header_without_seed_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.seeded_header(HEADER.replace(".option seed=1\n", ""), 3)


def test_negative_compose_entries_are_bracketed():
    assert model_bench.compose_value(0.1) == "0.1"
    assert model_bench.compose_value(-0.1) == "(-0.1)"
    assert model_bench.compose_value(0) == "0"


def test_inner_probes_follow_a_flattened_cell():
    deck = "save v(xsampler.xsig.boost) v(xsampler.phs_n)"
    assert model_bench.flat_probes(deck, "c1 xsig_boost 0 1f") == "save v(xsampler.xsig_boost) v(xsampler.phs_n)"
    assert model_bench.flat_probes(deck, "x1 boost in th") == deck


# PARALLEL RUNS
def test_table_chunks_keep_every_entry_in_order():
    entries = list(range(52))
    parts = model_bench.chunks(entries, 4)
    assert [len(part) for part in parts] == [13, 13, 13, 13]
    assert sum(parts, []) == entries
    assert sum(model_bench.chunks(list(range(5)), 4), []) == list(range(5))


DECK_OK = "ok\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"row 1 2\"\n.endc\n.end\n"
DECK_ERROR = "bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"error: planted in this test\"\n.endc\n.end\n"


def test_parallel_decks_run_each_in_its_own_folder(tmp_path):
    outputs = model_bench.run_decks({"first": DECK_OK, "second": DECK_OK}, tmp_path)
    assert set(outputs) == {"first", "second"}
    assert model_bench.parse_rows(outputs["second"], "second") == [[1.0, 2.0]]
    assert (tmp_path / "first" / "first.log").is_file() and (tmp_path / "second" / "second.sp").is_file()


def test_one_failed_deck_voids_the_parallel_runs(tmp_path):
    with pytest.raises(model_bench.BenchError, match="bad"):
        model_bench.run_decks({"good": DECK_OK, "bad": DECK_ERROR, "later": DECK_OK}, tmp_path)
    assert (tmp_path / "later" / "later.log").is_file()


# PRINTED ROWS
def test_rows_are_read():
    rows = model_bench.parse_rows("noise\nrow 0 1.5 -2e-3\nrow 1 3 4\n", "deck")
    assert rows == [[0.0, 1.5, -2e-3], [1.0, 3.0, 4.0]]


@pytest.mark.parametrize("text", ["", "no rows here\n", "row 0 1.5 nan-ish\n", "row 0 nan\n", "row\n"])
def test_missing_or_garbled_rows_fail(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_rows(text, "deck")


def test_short_row_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.th_rows([[0.0] * (len(model_bench.ROW_FIELDS) - 1)], 1)


def test_figure_must_be_printed_once_and_finite():
    assert model_bench.read_figure("vn_mv = 0.41\n", "vn_mv") == pytest.approx(0.41)
    for text in ("", "vn_mv = 0.41\nvn_mv = 0.42\n", "vn_mv = nan\n", "vn_mv = x\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_figure(text, "vn_mv")


# TONE PHASES
def test_tone_phase_puts_each_point_at_clk_fall():
    # 201.5625 MHz against 50 MHz steps the phase by 11.25 degrees a clock
    omega = 2 * math.pi * model_bench.TONE_HZ
    for point in (0, 1, 17):
        phase = math.radians(model_bench.tone_phase_deg(point)) + omega * model_bench.CLOCK_T0_S
        expected = math.radians(11.25 * point)
        assert math.isclose(math.cos(phase), math.cos(expected), abs_tol=1e-9)
        assert math.isclose(math.sin(phase), math.sin(expected), abs_tol=1e-9)


# AGREEMENT
def ideal_parameters():
    levels = [0.1, 0.25, 0.4]
    return model.from_dict({
        "corner": "typ", "run": "test", "fs_hz": 50e6, "source_ohm": 0.0, "hold_f": 0.0,
        "levels_v": levels, "ron_ohm": [0.0] * 3, "gate_share": 0.0, "gate_delay_s": [0.0] * 3,
        "pedestal_v": [-0.02, -0.03, -0.04], "offset_v": [0.0] * 3, "noise_v": 0.0, "jitter_s": 0.0,
    })


def tone_rows(instant, delay=0.0, scale=1.0):
    omega = 2 * math.pi * model_bench.TONE_HZ
    rows = []
    for point in range(model_bench.TONE_POINTS):
        phase = omega * (model_bench.CLOCK_T0_S + instant + delay) + math.radians(model_bench.tone_phase_deg(point))
        level = 0.25 + scale * 0.125 * math.sin(phase)
        pedestal = np.interp(level, [0.1, 0.25, 0.4], [-0.02, -0.03, -0.04])
        rows.append({"clk_fall": model_bench.CLOCK_T0_S, "held_sig": level + pedestal, "held_thr": 0.25 - 0.03})
    return rows


def test_agreement_of_matching_records_is_zero():
    assert model_bench.agreement(ideal_parameters(), 0.5e-9, tone_rows(0.5e-9)) < 1e-9


def test_agreement_sees_a_late_instant_and_a_gain_error():
    # 10 ps at 1.27e9 rad/s and 0.125 V is up to 1.58 mV
    late = model_bench.agreement(ideal_parameters(), 0.5e-9, tone_rows(0.5e-9, delay=10e-12))
    assert 1.4 < late < 1.7
    small = model_bench.agreement(ideal_parameters(), 0.5e-9, tone_rows(0.5e-9, scale=0.99))
    assert 1.1 < small < 1.4
