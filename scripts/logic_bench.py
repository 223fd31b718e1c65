import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake.sv"
BENCHES = ROOT / "benches" / "logic"

# The default count, and both ends of the LFSR's range
WAKE_CYCLES = (10, 1, 14)


class BenchError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = N' (a count)."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
    if not lines:
        raise BenchError(f"no {name} line")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} {name} lines")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable line: {lines[0]!r}")
    return int(match.group(1))


def check_clean(text):
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise BenchError(f"the bench stopped: {line.strip()}")


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


# The bench comes first, so that its timescale also covers the RTL and the model.
def simulate(work, top, sources, wake_cycles, name):
    binary = work / f"{top}_{wake_cycles}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, f"-P{top}.WAKE_CYCLES={wake_cycles}",
         "-o", str(binary), *map(str, sources)], work / f"{top}_{wake_cycles}.compile.log")
    output = run(["vvp", "-n", str(binary)], work / f"{top}_{wake_cycles}.log")
    check_clean(output)
    return figure(output, name)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    args = parser.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        failures = sum(
            simulate(work, "wake_tb", [BENCHES / "wake_tb.sv", BENCHES / "wake_model.sv", args.rtl],
                     wake_cycles, "failures")
            for wake_cycles in WAKE_CYCLES)
        unknown = sum(
            simulate(work, "wake_reset_tb", [BENCHES / "wake_reset_tb.sv", args.rtl],
                     wake_cycles, "unknown_outputs")
            for wake_cycles in WAKE_CYCLES)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
