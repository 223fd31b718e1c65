"""Synthetic sign-off run folders written for the tests, in signoff's layout. No figure here is a simulation result."""

import csv
import json
from pathlib import Path

from forhold.datasheet import CONFIGURATIONS, corner_names, load_configuration

ROOT = Path(__file__).resolve().parents[2]
TONES_MHZ = [250, 1000, 2000, 3000, 4000, 5000, 6000, 7000, 8000, 10000, 12000]
LEVELS_MV = [100, 250, 400]
OVERDRIVES_UV = [100, 300, 1000, 3000, 10000]
SAMPLES = 3


def passing(entry):
    if "max" in entry and "min" in entry:
        return (entry["min"] + entry["max"]) / 2
    if "max" in entry:
        return entry["max"] * 0.5
    return entry["min"] * 1.5 if entry["min"] > 0 else 1.0


def places(entry, corners):
    """The where of each value, as signoff writes it."""
    chosen = entry.get("corners", corners)
    suffixes = [""]
    if "at" in entry:
        suffixes = [" " + " ".join(f"{name}={value}" for name, value in sorted(entry["at"].items()))]
    if entry.get("samples"):
        return [f"{corner}{suffix} sample {sample}" for corner in chosen for suffix in suffixes
                for sample in range(1, entry["samples"] + 1)]
    return [f"{corner}{suffix}" for corner in chosen for suffix in suffixes]


def limits(entry):
    return ", ".join(f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in entry)


def write_spec(folder, config, unmeasured=(), override=None):
    """table.md and values.csv for every row; override maps a row to its [(value, where)]."""
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    corners = corner_names(config)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    with open(spec / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for entry in config["spec"]:
            unit, about = entry.get("unit", ""), entry.get("about", entry["name"]).replace("|", r"\|")
            stretch = " (stretch)" * entry.get("stretch", False)
            if entry["name"] in unmeasured:
                lines.append(f"| {about} | {limits(entry)} |  | {unit} |  |  |  | not measured{stretch} |")
                continue
            values = (override or {}).get(entry["name"]) or [(passing(entry), where) for where in places(entry, corners)]
            table.writerows([entry["name"], where, value, unit, "layout"] for value, where in values)

            def margin(value):
                bars = [value - entry["min"]] if "min" in entry else []
                return min(bars + ([entry["max"] - value] if "max" in entry else []))

            worst = min(values, key=lambda pair: margin(pair[0]))
            numbers = [value for value, _ in values]
            status = "met" if margin(worst[0]) >= 0 else "missed"
            lines.append(f"| {about} | {limits(entry)} | {worst[0]:.5g} | {unit} | {worst[1]} | {min(numbers):.5g} | "
                         f"{max(numbers):.5g} | {status}{stretch} |")
    (spec / "table.md").write_text("\n".join(lines) + "\n")


def write_log(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    text = ["Circuit: synthetic run written for the tests", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    text += [f"{name} = {value:g}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(text) + "\n")


def write_run(build, configurations=tuple(CONFIGURATIONS), unmeasured=(), override=None):
    """A whole sign-off run of each configuration under build, with the benches' logs the datasheet reads."""
    for name in configurations:
        config = load_configuration(ROOT / "signoff" / f"{name}.toml", ROOT)
        folder = build / name
        write_spec(folder, config, unmeasured, (override or {}).get(name))
        report = {"version": "synthetic", "name": name, "verdict": "PASS", "not_run": [],
                  "checks": {"spec": {"status": "pass", "items": [], "figures": {}, "notes": []}}, "figures": {}}
        (folder / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    corners = corner_names(load_configuration(ROOT / "signoff" / "forhold.toml", ROOT))
    main = build / "forhold" / "spec"
    for index, corner in enumerate(corners):
        write_log(main / "th_tran" / corner, {"gap_ps": 30 + index, "vgb_max_v": 1.3 + 0.1 * index,
                                              "t_phs_fall_ns": 0.3 + 0.1 * index})
        write_log(main / "decision" / corner, {"t_decide_ns": 1.5 + 0.25 * index})
        for sample in range(1, SAMPLES + 1):
            offset = 0.5 * sample - index
            write_log(main / "offset" / f"{corner}_sample_{sample}",
                      {"offset_low_mv": offset + 0.2, "offset_mv": offset, "offset_high_mv": offset - 0.3,
                       "shift_mv": 0.5})
        gains = {f"gain_db_{level}mv_{tone}mhz": -0.1 - 3 * (tone / 4000) ** 2 - index * 0.2
                 for level in LEVELS_MV for tone in TONES_MHZ}
        write_log(build / "sampler" / "spec" / "th_ac" / corner, gains | {"bw_ghz": 4.0})
        write_log(build / "forhold.sim.decision_overdrive" / "spec" / "decision_overdrive" / corner,
                  {f"t_decide_{overdrive}uv_ns": 1.2 + 0.3 * index + 2 / overdrive ** 0.5 for overdrive in OVERDRIVES_UV})
    for corner in ("typ", "slow_hot"):
        write_log(main / "noise" / f"{corner}_temp_85", {"window_ps": 350, "vn_mv": 0.3})
