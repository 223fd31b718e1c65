import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_route_report_counts_violations():
    assert flow_report.drc_violations(text("flow_drc_two.rpt"), text("flow_route_two.log")) == 2
    assert flow_report.antenna_violations(text("flow_route_two.log")) == 1


def test_empty_report_is_clean_only_when_the_log_agrees():
    assert flow_report.drc_violations("", text("flow_route_clean.log")) == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations("", text("flow_route_two.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations("Error: Fail to open DRC report file\n", text("flow_route_clean.log"))


def test_route_log_without_counts_fails():
    log = "[INFO DRT-0180] Post processing.\n"
    with pytest.raises(flow_report.ReportError):
        flow_report.drc_violations("", log)
    with pytest.raises(flow_report.ReportError):
        flow_report.antenna_violations(log)


def test_worst_slack_of_both_corners():
    assert flow_report.slacks(text("flow_timing.log")) == (5.0990, -0.0420)


@pytest.mark.parametrize("timing", [
    text("flow_timing_garbled.log"),                            # unconstrained
    "slack slow setup 5.1\nslack slow hold 0.4\n",              # no fast corner
    "slack slow setup 5.1\nslack slow hold 0.4\nslack fast setup 5.6\nslack fast hold x\n",
    "slack slow setup 5.1\nslack slow setup 5.2\nslack slow hold 0.4\n"
    "slack fast setup 5.6\nslack fast hold 0.2\n",              # twice
    "",
])
def test_unusable_timing_fails(timing):
    with pytest.raises(flow_report.ReportError):
        flow_report.slacks(timing)


def test_main_prints_figures(tmp_path, capsys):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow_report.main(["--drc", str(drc), "--route-log", str(CASES / "flow_route_clean.log"),
                             "--timing", str(CASES / "flow_timing.log")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 5.0990", "hold_slack_ns = -0.0420"]


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    assert flow_report.main(["--drc", str(tmp_path / "absent.rpt"),
                             "--route-log", str(CASES / "flow_route_clean.log"),
                             "--timing", str(CASES / "flow_timing.log")]) == 1
    assert capsys.readouterr().out == ""
