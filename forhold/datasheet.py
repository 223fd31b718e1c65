import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

CONFIGURATIONS = {                  # sign-off configuration and its heading
    "forhold": "Whole macro",
    "sampler": "Sampler, drawn",
    "comparator": "Comparator, drawn",
}
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
OWN_SOURCES = {"model": "model", "logic": "Icarus", "flow": "OpenROAD"}
NOISE_FIGURE = "noise.vn_mv"
GATE_BULK = ("th_tran", "vgb_max_v")
POWER_UP_FIGURE = "power_up.errors"

# Every figure is read from clk falling at the pin, except the two that are given after an edge.
TIMING = [
    ("phs_n falls at the bottom-plate switches (sampling instant)", "th_tran", "t_phs_fall_ns", "ns"),
    ("boosted gate falls, after phs_n", "th_tran", "gap_ps", "ps"),
    ("phs_n rises, bottom plates grounded again", "th_tran", "t_phs_rise_ns", "ns"),
    ("eq opens", "th_tran", "t_eq_fall_ns", "ns"),
    ("lat rises, after eq opens (noise bench, 85 C)", "noise", "window_ps", "ps"),
    ("cmp valid (1 mV after a full-scale opposite input)", "decision", "t_decide_ns", "ns"),
]

PICTURES = [                        # file in doc/, heading, the target that makes it
    ("th_response.png", "Sampler response against frequency", "make curves"),
    ("offset_cm.png", "Offset against common mode", "make curves"),
    ("sampler_layout.png", "Sampler layout", "make doc/sampler_layout.png"),
    ("comparator_layout.png", "Comparator layout", "make doc/comparator_layout.png"),
]

INTRODUCTION = """\
Forhold is a hard analog macro on IHP SG13G2. It is the front end of an undersampling waveform
digitiser that gives a product chip's built-in self-test at least 2.5 GHz of tracking bandwidth behind
a 50 MHz clock. A track-and-hold with a bootstrapped NMOS switch samples the signal, and an identical
replica samples the test controller's DC threshold. A preamplifier and a regenerative latch decide
which held value is larger, and an SR latch keeps the decision for the controller. Both held values
carry the same pedestal and the same switch nonlinearity, so these cancel at the decision point. A bias
cell and a wake-up sequencer bring the macro out of power-down. The controller rebuilds a waveform
point by point from a coherent tone and an 8-bit threshold sweep. Every device is a 1.2 V sg13_lv MOS,
a cap_cmim or a kit standard cell."""


class DatasheetError(Exception):
    """The run's tables cannot make a datasheet."""


@dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return " and ".join(words) + f" {self.unit}" * bool(self.unit)

    def margin(self, value):
        return min(sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None)


@dataclass
class Line:
    row: Row
    worst: float = None
    where: str = ""
    source: str = ""
    status: str = ""
    pending: str = ""


# CONFIGURATIONS
def load_configuration(path, root):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load_configuration(root / name, root)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def rows_of(config, name):
    rows = []
    for entry in config.get("spec", []):
        if "figure" not in entry:
            raise DatasheetError(f"the row {entry.get('name')} of {name} has no figure")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", entry["name"]), entry.get("stretch", False)))
    if not rows:
        raise DatasheetError(f"the configuration {name} has no row")
    return rows


def corner_names(config):
    return [corner["name"] for corner in config.get("corner", [])]


# RUN TABLES
def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values table {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number} has {len(line)} columns, not {len(VALUE_COLUMNS)}")
        name, where, text, unit, netlist = line
        if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)) or not name or not where:
            raise DatasheetError(f"{path}:{number} cannot be read: {','.join(line)}")
        values.setdefault(name, []).append((float(text), where, unit, netlist))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0].strip() or cells[-1].strip():
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not start with the columns {', '.join(TABLE_COLUMNS)}")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number} is not a row of {len(TABLE_COLUMNS)} columns")
        table[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return table


def read_report(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
        verdict, spec = report["verdict"], report["checks"]["spec"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no verdict or spec check ({error})") from None
    if report.get("name") != name:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not of {name}")
    if verdict == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{path} is of a partial run, and the datasheet needs a whole one")
    if "status" not in spec:
        raise DatasheetError(f"{path} has no status of the spec check")
    return report


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no open list {path}")
    entries = []
    for line in path.read_text().splitlines():
        if line.strip():
            key, *reason = line.split(None, 1)
            entries.append((key, " ".join(reason).strip()))
    return entries


def pending_reason(entries, configuration, row):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch(configuration, parts[0]) and fnmatch(row, parts[2]):
            return reason or "no reason given"
    return ""


# RUN LOGS
def read_log(path):
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            text = match[2]
            value = float(text) if re.fullmatch(NUMBER, text) else math.nan
            found.setdefault(match[1].lower(), []).append(value)
    return found


def bench_runs(folder, bench):
    """{run folder name: {figure: [values]}} of one bench in one sign-off folder."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise DatasheetError(f"no runs of the bench {bench} in {runs}")
    found = {}
    for run in sorted(path for path in runs.iterdir() if path.is_dir()):
        logs = [run / name for name in ("run.log", "post.log", "command.log") if (run / name).is_file()]
        if not logs:
            raise DatasheetError(f"{run} holds no log")
        found[run.name] = {}
        for log in logs:
            for name, values in read_log(log).items():
                found[run.name].setdefault(name, []).extend(values)
    if not found:
        raise DatasheetError(f"{runs} holds no run")
    return found


def corner_of(folder_name, corners):
    """The corner of a run folder such as slow_cold, slow_cold_sample_9 or typ_temp_85."""
    matches = [corner for corner in corners if folder_name == corner or folder_name.startswith(corner + "_")]
    if not matches:
        raise DatasheetError(f"the run folder {folder_name} is at no known corner ({', '.join(corners)})")
    return max(matches, key=len)


def sample_of(folder_name):
    match = re.search(r"_sample_(\d+)$", folder_name)
    return int(match[1]) if match else None


def figure_of(runs, folder_name, figure):
    values = runs[folder_name].get(figure)
    if not values:
        raise DatasheetError(f"the run {folder_name} printed no {figure}")
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError(f"the run {folder_name} printed {figure} with no number")
    return values


# WORST FIGURE
def worst_of(row, values):
    """The value with the least margin, and where it was reached; the first one wins a tie."""
    if not values:
        raise DatasheetError(f"the row {row.name} has no value")
    return min(values, key=lambda pair: row.margin(pair[0]))


def shown(value):
    return f"{value:.4g}"


# WHERE A ROW'S FIGURE COMES FROM
def deck_files(path, root, seen=None):
    seen = [] if seen is None else seen
    if path in seen or not path.is_file():
        return seen
    seen.append(path)
    for name in re.findall(r"(?im)^\.inc\w*\s+['\"]?([^'\"\s]+)", path.read_text(errors="replace")):
        if "$" in name:
            continue
        for candidate in (path.parent / name, root / name):
            if candidate.is_file():
                deck_files(candidate.resolve(), root, seen)
                break
    return seen


def instantiated(files):
    names = set()
    for path in files:
        text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", path.read_text(errors="replace"))
        for line in re.findall(r"(?im)^x\S*[ \t]+(.*)$", text):
            words = [word for word in line.split() if "=" not in word]
            if words:
                names.add(words[-1].lower())
    return names


def source_of(row, config, root):
    family = row.figure.partition(".")[0]
    if family in OWN_SOURCES:
        return OWN_SOURCES[family]
    benches = {entry["name"]: entry for entry in config.get("bench", [])}
    if row.bench not in benches or "deck" not in benches[row.bench]:
        raise DatasheetError(f"the row {row.name} names the bench {row.bench}, which has no deck in its configuration")
    cells = {entry["name"]: entry for entry in config.get("cell", [])}
    configured = list(dict.fromkeys(config.get("library", {}).get("cells", []) + list(cells)))
    drawn = [name for name in configured if cells.get(name, {}).get("layout")]
    files = deck_files((root / benches[row.bench]["deck"]).resolve(), root)
    used = instantiated(files)
    extracted = [name for name in drawn if name in used]
    inside = {path for name in extracted for path in deck_files((root / "blocks" / f"{name}.sp").resolve(), root)}
    blocks = [path for path in files[1:] if path not in inside]
    blocks += [root / name for name in config.get("spice", {}).get("include", []) if "$" not in name]
    others = any(name in used and name not in drawn for name in configured) or bool(blocks)
    if not extracted:
        return "schematics"
    return "extracted " + " and ".join(extracted) + ", other blocks from schematics" * others


# ONE CONFIGURATION'S ROWS
def judge_lines(name, config, folder, pending, root):
    spec = Path(folder) / "spec"
    if not Path(folder).is_dir():
        raise DatasheetError(f"no run folder {folder}: run `signoff run signoff/{name}.toml` first")
    report = read_report(Path(folder) / "report.json", name)
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    lines = []
    for row in rows_of(config, name):
        if row.about not in table:
            raise DatasheetError(f"the row {row.name} of {name} is not in {spec / 'table.md'}")
        printed = table[row.about]
        line = Line(row, pending=pending_reason(pending, name, row.name))
        found = values.get(row.name, [])
        if any(unit != row.unit for _, _, unit, _ in found):
            raise DatasheetError(f"the row {row.name} of {name} has another unit in values.csv than {row.unit!r}")
        if found:
            line.worst, line.where = worst_of(row, [(value, where) for value, where, _, _ in found])
            if printed["Worst"] != f"{line.worst:.5g}" or printed["Where"] != line.where:
                raise DatasheetError(f"table.md and values.csv of {name} disagree on the row {row.name}: "
                                     f"{printed['Worst']} at {printed['Where']} against {line.worst:.5g} at {line.where}")
            line.status = "met" if row.margin(line.worst) >= 0 else "missed"
        elif printed["Worst"] or not printed["Status"].startswith("not measured"):
            raise DatasheetError(f"the row {row.name} of {name} has a figure in table.md and none in values.csv")
        elif not line.pending and not row.stretch:
            raise DatasheetError(f"the row {row.name} of {name} was not measured and is not on the open list")
        else:
            line.status = "not measured"
        line.source = source_of(row, config, root)
        if line.pending:
            line.status = "open" if line.status == "not measured" else f"{line.status}, open"
        if row.stretch:
            line.status += " (stretch)"
        lines.append(line)
    return report["verdict"], lines


# TIMING OF ONE PERIOD
def timing_table(folder, corners):
    header = "| Event | " + " | ".join(corners) + " |"
    text = [header, "|---" * (len(corners) + 1) + "|"]
    cache = {}
    for event, bench, figure, unit in TIMING:
        if bench not in cache:
            try:
                cache[bench] = bench_runs(folder, bench)
            except DatasheetError:
                cache[bench] = {}
        cells = []
        for corner in corners:
            runs = [run for run in cache[bench] if corner_of(run, corners) == corner and sample_of(run) is None]
            if not runs:
                cells.append("not run")
                continue
            numbers = [value for run in runs for value in cache[bench][run].get(figure, [])]
            if not numbers:
                cells.append("not printed")
            elif not all(math.isfinite(value) for value in numbers):
                raise DatasheetError(f"the bench {bench} printed {figure} with no number at {corner}")
            else:
                cells.append(f"{shown(max(numbers))} {unit}")
        text.append(f"| {event} | " + " | ".join(cells) + " |")
    return "\n".join(text)


# RELIABILITY AND NOISE NOTES
def gate_bulk_note(folder, corners):
    bench, figure = GATE_BULK
    runs = bench_runs(folder, bench)
    worst = max(((max(figure_of(runs, run, figure)), corner_of(run, corners)) for run in runs), key=lambda pair: pair[0])
    return (f"The largest gate-to-bulk voltage of any sampler device, the bootstrapped switch's boosted gate against "
            f"its bulk among them, is {shown(worst[0])} V at {worst[1]} ({figure} of th_tran). No row holds it, and it "
            f"is given here as a reliability note.")


def noise_note(lines):
    chosen = [line for line in lines if line.row.figure == NOISE_FIGURE]
    if not chosen or chosen[0].worst is None:
        raise DatasheetError(f"the run has no figure {NOISE_FIGURE}")
    line = chosen[0]
    return (f"The input-referred noise of {shown(line.worst)} {line.row.unit} ({line.where}) is an estimate. ngspice "
            f"has no periodic noise analysis, so the bench weights the preamplifier's .noise density with the response "
            f"of the window from eq opening to lat, and adds kT/C of both hold nodes.")


def power_up_note(lines):
    chosen = [line for line in lines if line.row.figure == POWER_UP_FIGURE]
    if not chosen or chosen[0].worst is None:
        raise DatasheetError(f"the run has no figure {POWER_UP_FIGURE}")
    line = chosen[0]
    return (f"pd must be high while vdd ramps, because pd is the wake-up sequencer's only reset. With vdd ramped from 0 "
            f"in 0.5 us, pd high and clk running, then pd released, the macro made {shown(line.worst)} errors after "
            f"ready ({line.where}, power_up).")


# README PARTS
def readme_parts(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no README at {path}")
    text = path.read_text()
    diagram = re.search(r"(?ms)^```\n(.*?)^```", text)
    ports = re.search(r"(?ms)^## Ports\n(.*?)(?=^## |\Z)", text)
    if not diagram or not ports or "| Port |" not in ports[1]:
        raise DatasheetError(f"{path} has no block diagram or no Ports section with its table")
    return diagram[1].rstrip(), ports[1].strip()


# DATASHEET
def cell(text):
    return text.replace("|", r"\|")


def about_words(row):
    return re.sub(r"\s*\((transistors|schematic|model)\)$", "", row.about)


def rows_table(lines, label):
    text = ["| Row | Limit | Worst | Where | Netlist | Status | Run |", "|---" * 7 + "|"]
    for line in lines:
        row = line.row
        figure = f"{shown(line.worst)} {row.unit}".strip() if line.worst is not None else "not measured"
        where = line.where or "none"
        run = label if line.worst is not None else "none"
        text.append(f"| {cell(about_words(row))} | {cell(row.limit)} | {figure} | {where} | {line.source} | {line.status} | {cell(run)} |")
    opened = [line for line in lines if line.pending]
    if opened:
        text += ["", "Open rows:", ""]
        text += [f"- {line.row.name}: {line.pending}" for line in opened]
    return "\n".join(text)


def pictures(out_folder):
    text = []
    for name, heading, target in PICTURES:
        if not (out_folder / name).is_file():
            raise DatasheetError(f"no picture {out_folder / name}: run {target} first")
        text += [f"### {heading}", "", f"![{heading}]({name})", ""]
    return "\n".join(text).rstrip()


def render(label, sections, timing, notes, readme, out_folder):
    diagram, ports = readme
    parts = [
        f"Generated by `make datasheet` from the run {label}. Do not edit it by hand.",
        "",
        "# Forhold datasheet",
        "",
        INTRODUCTION,
        "",
        "```",
        diagram,
        "```",
        "",
        "## Ports",
        "",
        ports,
        "",
        "## Timing of one period",
        "",
        f"Times are taken from clk falling at the pin, except the two given after an edge, in the run {label}. "
        f"\"Not run\" marks a corner at which the bench was not run, and \"not printed\" a figure that the bench "
        f"does not print.",
        "",
        timing,
        "",
        "## Results",
        "",
        "Each row gives the specification's limit, the worst figure over corners and mismatch samples, and where it "
        "was reached. The netlist column says whether the figure comes from the extracted layout, the schematics or "
        "the model. Rows on the open list are marked open.",
    ]
    for title, config_name, verdict, table in sections:
        parts += ["", f"### {title}", "", f"signoff/{config_name}.toml gave SIGNOFF {verdict} in the run {label}.", "", table]
    parts += ["", "## Notes", ""] + [f"- {note}" for note in notes]
    parts += ["", "## Curves and layouts", "",
              "Each curve names the run that made it in its title.", "", pictures(out_folder), ""]
    return "\n".join(parts)


def build(label, out, build_folder, signoff_folder, pending_path, readme_path, root):
    pending = read_pending(pending_path)
    readme = readme_parts(readme_path)
    sections, everything, configs = [], [], {}
    for name, title in CONFIGURATIONS.items():
        config = load_configuration(Path(signoff_folder) / f"{name}.toml", root)
        configs[name] = config
        verdict, lines = judge_lines(name, config, Path(build_folder) / name, pending, root)
        sections.append((title, name, verdict, rows_table(lines, label)))
        everything += lines
    main_folder = Path(build_folder) / "forhold"
    corners = corner_names(configs["forhold"])
    notes = [power_up_note(everything), noise_note(everything), gate_bulk_note(main_folder, corners)]
    text = render(label, sections, timing_table(main_folder, corners), notes, readme, Path(out).parent)
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m forhold.datasheet")
    parser.add_argument("--run", required=True, help="the run that made the tables, as in \"CI of abc1234\"")
    parser.add_argument("--out", required=True)
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--root", default=".", help="the project's root, for decks and includes")
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("datasheet: --run is empty", file=sys.stderr)
        return 1
    try:
        build(args.run.strip(), args.out, args.build, args.signoff, args.pending, args.readme, Path(args.root).resolve())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
