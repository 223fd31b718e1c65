import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import logic_bench  # noqa: E402

RUN = """checks = 1257418
failures = 0
wake_tb.sv:201: $finish called at 5974600000 (1ps)
"""


def test_figure_is_read():
    assert logic_bench.figure(RUN, "failures") == 0
    assert logic_bench.figure("mismatch at 330.000 ns: ready 1, model 0\nfailures = 17\n", "failures") == 17


@pytest.mark.parametrize("output", [
    "checks = 12\n",                      # missing
    "failures = \n",                      # garbled
    "failures = -3\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",       # twice
    "",
])
def test_unusable_figure_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(output, "failures")


def test_stopped_bench_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.check_clean("error: no end after 2000000 cycles\n")
    logic_bench.check_clean(RUN)


def test_missing_rtl_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["--rtl", str(tmp_path / "absent.sv")]) == 1
    assert capsys.readouterr().out == ""
