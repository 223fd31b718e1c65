import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


# DETAILED ROUTE DRC
# TritonRoute writes one block per violation left after its last iteration, each
# opened by a "violation type:" line, and leaves the file empty when there is none.
# The route log's last DRT-0199 count must agree, so that an empty or truncated
# report cannot pass for a clean one.
def drc_violations(report, log):
    blocks = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if not blocks and report.strip():
        raise ReportError("the DRC report holds text but no violation")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the route log has no violation count")
    if int(counts[-1]) != blocks:
        raise ReportError(f"the DRC report lists {blocks} violations, the route log {counts[-1]}")
    return blocks


# ANTENNA CHECK
# check_antennas after detailed routing logs one net count (ANT-0002) and one pin
# count (ANT-0001). The last net count is the one of the routed design.
def antenna_violations(log):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("the route log has no antenna count")
    return int(nets[-1])


# SLACK AT EACH CORNER
def slacks(text, corners=("slow", "fast")):
    found = {}
    for corner, check, value in re.findall(r"^slack (\S+) (setup|hold) (\S+)\s*$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"slack {corner} {check} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) >= 1e20:
            raise ReportError(f"slack {corner} {check} is unconstrained ({value})")
        if (corner, check) in found:
            raise ReportError(f"slack {corner} {check} is given twice")
        found[corner, check] = number
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    return (min(found[corner, "setup"] for corner in corners),
            min(found[corner, "hold"] for corner in corners))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    parser.add_argument("--timing", required=True, help="log of flow/wake/timing.tcl")
    args = parser.parse_args(argv)
    try:
        route_log = read(args.route_log)
        violations = drc_violations(read(args.drc), route_log) + antenna_violations(route_log)
        setup, hold = slacks(read(args.timing))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
