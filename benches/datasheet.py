#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
RUN_FOLDER = Path("build") / "signoff" / "vibrad"
CONFIG = Path("signoff") / "vibrad.toml"
PENDING = Path("signoff") / "pending"

# figures that the benches print from this session on; older runs lack them
NEW_FIGURES = {"model.noise_mv", "model.noise_margin_mv", "lane.decision_overdrive_min_mv"}
NOT_IN_RUN = "not in this run"

BEGIN = re.compile(r"^<!-- datasheet\.py: (\w+) -->$")
END = "<!-- end datasheet.py -->"
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEXT = re.compile(r"^([A-Za-z_]\w*): (.+)$")
ASSUMPTION = re.compile(r"estimates at (\S+) with (\S+) ps rms jitter and (\S+) mV rms noise at the ADC input")
BIT_RATE_GBPS = 8


class MissingFigure(Exception):
    pass


# FORMATTING
def number(value, digits=None):
    if value is None:
        return NOT_IN_RUN
    if isinstance(value, str):
        return value
    if digits is not None:
        return f"{value:.{digits}f}"
    if float(value).is_integer() and abs(value) >= 1000:
        return f"{int(value):,}"
    if float(value).is_integer():
        return str(int(value))
    return f"{value:.6g}"


def signed(value, digits):
    if value is None:
        return NOT_IN_RUN
    text = f"{value:+.{digits}f}"
    return "0" if float(text) == 0 else text


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def within(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def folder_name(where):
    return where.replace(" ", "_").replace("=", "_")


def at_suffixes(row):
    at = row.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [" ".join(f"{name}={number(value)}" for name, value in zip(names, combo))
            for combo in itertools.product(*choices)]


# RUN
class Run:
    """One sign-off run: its report, values, configuration and bench logs."""

    def __init__(self, root, commit, allow_new=False, ci_log=None, folder=None):
        self.root = Path(root)
        self.commit = commit
        self.allow_new = allow_new
        self.folder = Path(folder) if folder else self.root / RUN_FOLDER
        self.report = self._json(self.folder / "report.json")
        self.values = self._values(self.folder / "spec" / "values.csv")
        self.corners, self.rows = self._config(self.root / CONFIG)
        self.pending = self._pending(self.root / PENDING)
        self.ci_log = Path(ci_log) if ci_log else None
        self._logs = {}

    @staticmethod
    def _json(path):
        if not path.exists():
            raise MissingFigure(f"no report: {path}")
        return json.loads(path.read_text())

    @staticmethod
    def _values(path):
        if not path.exists():
            raise MissingFigure(f"no values: {path}")
        values = {}
        with path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    values[(record["row"], record["where"])] = float(record["value"])
                except (KeyError, ValueError) as error:
                    raise MissingFigure(f"garbled line in {path}: {record}") from error
        return values

    def _config(self, path):
        config = tomllib.loads(path.read_text())
        rows = []
        if "include" in config:
            included = tomllib.loads((self.root / config["include"]).read_text())
            corners = [corner["name"] for corner in included.get("corner", [])]
            rows += included.get("spec", [])
        else:
            corners = []
        corners += [corner["name"] for corner in config.get("corner", [])]
        rows += config.get("spec", [])
        return corners, rows

    @staticmethod
    def _pending(path):
        pending = {}
        if path.exists():
            for line in path.read_text().splitlines():
                if line.strip():
                    name, _, reason = line.partition(" ")
                    pending[name] = reason.strip()
        return pending

    def log(self, bench, where):
        """Figures of one run folder, from its command.log or ngspice's run.log."""
        key = (bench, where)
        if key not in self._logs:
            folder = self.folder / "spec" / bench / folder_name(where)
            for name in ("command.log", "run.log"):
                if (folder / name).exists():
                    text = (folder / name).read_text(errors="replace")
                    break
            else:
                raise MissingFigure(f"{bench} at {where}: no log in {folder}")
            figures, texts = {}, {}
            for line in text.splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        figures[match[1]] = float(match[2])
                    except ValueError:
                        figures[match[1]] = match[2]
                    continue
                match = TEXT.match(line)
                if match:
                    texts[match[1]] = match[2]
            self._logs[key] = (figures, texts, text)
        return self._logs[key]

    def figure(self, bench, where, name):
        figures = self.log(bench, where)[0]
        if name not in figures:
            if self.allow_new and f"{bench}.{name}" in NEW_FIGURES:
                return None
            raise MissingFigure(f"{bench}.{name} at {where}: not in the run")
        value = figures[name]
        if isinstance(value, str):
            raise MissingFigure(f"{bench}.{name} at {where}: garbled value {value!r}")
        return value

    def text(self, bench, where, name):
        texts = self.log(bench, where)[1]
        if name not in texts:
            raise MissingFigure(f"{bench}.{name} at {where}: not in the run")
        return texts[name]

    def row_wheres(self, row):
        corners = row.get("corners", self.corners)
        suffixes = at_suffixes(row)
        if not suffixes or suffixes == [""]:
            return [[(corner, corner) for corner in corners]]
        return [[(corner, f"{corner} {suffix}") for corner in corners] for suffix in suffixes]

    def value(self, row, where):
        key = (row["name"], where)
        if key not in self.values:
            raise MissingFigure(f"row {row['name']} at {where}: not in the run")
        return self.values[key]

    def item(self, check, name):
        for item in self.report["checks"][check]["items"]:
            if item["name"] == name:
                return item
        return None

    def stretch_note(self, name):
        for note in self.report["checks"]["spec"]["notes"]:
            if note.startswith(f"stretch row {name},"):
                return note
        raise MissingFigure(f"stretch row {name}: no note in the report")

    def assumption(self, bench, where):
        match = ASSUMPTION.search(self.log(bench, where)[2])
        if not match:
            raise MissingFigure(f"{bench} at {where}: no statement of the noise and jitter assumed")
        return match[1], match[3], match[2]


# SECTIONS
def section_run(run):
    spec = run.report["checks"]["spec"]
    faults = run.report["checks"]["faults"]
    passed = sum(item["status"] == "pass" for item in spec["items"])
    caught = sum(item["status"] == "pass" for item in faults["items"])
    return [
        f"Generated from the clean-clone sign-off run of commit {run.commit}: verdict {run.report['verdict']}, "
        f"spec check {passed} of {len(spec['items'])} items passed in {spec['seconds'] / 60:.1f} minutes, "
        f"fault check {caught} of {len(faults['items'])} faults caught in {faults['seconds'] / 60:.1f} minutes "
        f"(signoff {run.report['version']})."
    ]


KINDS = {
    "transistors, schematic": "transistors, schematic",
    "model": "model",
    "RTL": "RTL",
    "RTL, Icarus": "RTL",
    "logic": "routed logic",
}


def row_run(row):
    """Bench and kind of figure, from the row's figure and the end of its description."""
    match = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    kind = KINDS.get(match[1], match[1]) if match else "model against transistors"
    return f"{row['figure'].split('.')[0]}, {kind}"


def row_status(run, row):
    if row.get("stretch"):
        note = run.stretch_note(row["name"])
        return ("met" if ", met" in note else "missed") + " (stretch)"
    item = run.item("spec", row["name"])
    if item is None:
        raise MissingFigure(f"row {row['name']}: no item in the spec check")
    if item["status"] == "pass":
        return "met"
    return "missed, pending" if "pending" in item else "missed"


def section_rows(run):
    lines = []
    header = ["Row", "Limit"] + run.corners + ["Status", "Bench and kind"]
    body = []
    for row in run.rows:
        status = row_status(run, row)
        for wheres in run.row_wheres(row):
            suffix = wheres[0][1][len(wheres[0][0]):].strip()
            cells = {}
            for corner, where in wheres:
                value = run.value(row, where)
                text = number(value)
                cells[corner] = text if within(row, value) else f"**{text}**"
            name = f"{row['name']} ({suffix})" if suffix else row["name"]
            body.append([name, limit_text(row)] + [cells.get(corner, "") for corner in run.corners]
                        + [status, row_run(row)])
    lines += table(header, body)
    lines += ["", "What each row measures, as its configuration states it:", ""]
    lines += table(["Row", "Measures"], [[row["name"], row["about"]] for row in run.rows])
    return lines


def section_unmet(run):
    body = []
    for row in run.rows:
        status = row_status(run, row)
        if status.startswith("met"):
            continue
        values = [(run.value(row, where), where) for wheres in run.row_wheres(row) for _, where in wheres]
        outside = [(value, where) for value, where in values if not within(row, value)]
        worst = min(outside) if "min" in row else max(outside)
        low, high = min(values)[0], max(values)[0]
        unit = f" {row['unit']}" if row.get("unit") else ""
        figures = (f"{number(worst[0])}{unit} at {worst[1]} ({number(low)} to {number(high)} over "
                   f"{len(values)} runs, {len(outside)} outside)")
        if row.get("stretch"):
            reason = "a stretch row, printed and gating nothing"
        else:
            reason = run.pending.get(f"vibrad:spec:{row['name']}", "no reason in signoff/pending")
        body.append([row["name"], limit_text(row), figures, reason])
    lines = table(["Row", "Limit", "Figure in this run", "Reason"], body) if body else [
        "Every row was met in this run."]
    others = [[name, reason] for name, reason in run.pending.items()
              if not name.startswith("vibrad:spec:")]
    if others:
        lines += [""]
        lines += table(["Item", "Reason"], others)
    return lines


def lane_wheres(run):
    row = next(row for row in run.rows if row["name"] == "prbs_wire2x")
    return list(run.corners) + [where for group in run.row_wheres(row) for _, where in group]


def section_energy(run):
    body = []
    for where in lane_wheres(run):
        energy = run.figure("lane", where, "energy_pj_per_bit")
        body.append([where.replace(" wire_cmp=2", ", doubled comparator wire"), number(energy, 2),
                     number(energy * BIT_RATE_GBPS, 1)])
    power = run.figure("flow", "tt", "power_mw")
    area = run.figure("flow", "tt", "area_um2")
    cells = run.figure("flow", "tt", "cells")
    lines = table(["Corner", "Energy (pJ/bit)", f"Power at {BIT_RATE_GBPS} Gb/s (mW)"], body)
    lines += [""] + table(["Logic, flow bench", "Value"], [
        ["Power at the fast corner", f"{number(power, 2)} mW"],
        ["Cells", number(cells)],
        ["Cell area", f"{number(area, 1)} µm²"],
    ])
    return lines


def section_error_rate(run):
    rate, noise, jitter = run.assumption("model", run.corners[0])
    body = []
    for corner in run.corners:
        body.append([corner,
                     number(run.figure("model", corner, "margin_mv"), 2),
                     number(run.figure("model", corner, "noise_term_mv"), 2),
                     number(run.figure("model", corner, "track_margin_mv"), 2),
                     number(run.figure("model", corner, "timing_margin_ui"), 3),
                     number(run.figure("noise", corner, "adc_noise_mv"), 3),
                     number(run.figure("model", corner, "noise_mv")),
                     number(run.figure("model", corner, "noise_margin_mv"))])
    header = ["Corner", f"Margin at {rate}, {noise} mV (mV)", "Q σ of it (mV)", "Track margin (mV)",
              "Timing margin (UI)", "Noise bench (mV rms)", "Slice's own noise in the model (mV rms)",
              "Margin at the slice's own noise (mV)"]
    lines = [f"The model bench states its margins as estimates at {rate} with {noise} mV rms of noise at the "
             f"ADC input and {jitter} ps rms of jitter.", ""]
    return lines + table(header, body)


def section_bits(run):
    lanes = lane_wheres(run)
    lane_bits = [run.figure("lane", where, "bits") for where in lanes]
    staircase = ([run.figure("model", corner, "threshold_decisions") for corner in run.corners]
                 + [run.figure("lane", where, "threshold_decisions") for where in lanes])
    ramp_corners = next(row for row in run.rows if row["name"] == "ramp_bits").get("corners", run.corners)
    ramp_bits = [run.figure("ramp", corner, "bits") for corner in ramp_corners]
    ramp_staircase = [run.figure("ramp", corner, "threshold_decisions") for corner in ramp_corners]
    sequence = [run.figure("subadc", corner, "sequence_cases") for corner in run.corners]
    comparator_folders = sorted(path.name for path in (run.folder / "spec" / "comparator").iterdir()
                                if path.is_dir())
    comparator = []
    for name in comparator_folders:
        text = run.log("comparator", name)[2]
        cases = len(re.findall(r"^resolve_ps_\w+\s*=", text, re.MULTILINE))
        if not cases:
            raise MissingFigure(f"comparator at {name}: no resolve case in the run")
        comparator.append(cases)
    logic_bits, logic_cases = logic_bench_bits(run)
    body = [
        ["PRBS7 bits compared by the lane", "transistors", len(lane_bits), number(min(lane_bits)),
         number(sum(lane_bits))],
        ["thermometer decisions checked by the lane (7 a bit)", "transistors", len(lane_bits),
         number(7 * min(lane_bits)), number(7 * sum(lane_bits))],
        ["captured decisions of the thresholds staircases (model and lane builds)", "transistors",
         len(staircase), f"{number(min(staircase))} to {number(max(staircase))}", number(sum(staircase))],
        ["captured decisions of the ramp's staircase", "transistors", len(ramp_staircase),
         f"{number(min(ramp_staircase))} to {number(max(ramp_staircase))}", number(sum(ramp_staircase))],
        ["sub-ADC sequence cases", "transistors", len(sequence), number(min(sequence)), number(sum(sequence))],
        ["comparator resolve cases", "transistors", len(comparator), number(min(comparator)),
         number(sum(comparator))],
        ["PRBS bits checked through the drift ramp", "model and RTL", len(ramp_bits), number(min(ramp_bits)),
         number(sum(ramp_bits))],
        [f"PRBS bits checked by the logic bench ({logic_cases} cases)", "model and RTL", 1,
         number(logic_bits), number(logic_bits)],
    ]
    return table(["Count", "Made by", "Runs", "A run", "In all"], body)


def logic_bench_bits(run):
    """Largest BIT_COUNT read in each case of the logic bench, summed."""
    path = run.folder / "spec" / "logic" / "tt" / "cases.jsonl"
    if not path.exists():
        raise MissingFigure(f"logic bench cases: no {path}")
    total, cases = 0, 0
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            case = json.loads(line)
        except json.JSONDecodeError as error:
            raise MissingFigure(f"garbled case in {path}: {line[:80]}") from error
        cases += 1
        counts = [value for key, value in case.items() if key.startswith("bits") and isinstance(value, int)]
        total += max(counts, default=0)
    return total, cases


def section_dnl(run):
    body = []
    for corner in run.corners:
        body.append([corner, number(run.figure("subadc", corner, "code")),
                     number(run.figure("subadc", corner, "fs_input_mvppd"), 1),
                     number(run.figure("subadc", corner, "lsb_mv"), 2),
                     number(run.figure("subadc", corner, "dnl_a_lsb"), 4),
                     number(run.figure("subadc", corner, "dnl_b_lsb"), 4),
                     number(run.figure("subadc", corner, "dnl_c_lsb"), 4),
                     run.text("subadc", corner, "dnl_where")])
    return table(["Corner", "FS code", "Full scale at the T/H input (mVppd)", "LSB (mV)", "DNL, draw A (LSB)",
                  "Draw B (LSB)", "Draw C (LSB)", "Worst step"], body)


WIRE_FIGURES = [
    ("comparator", "resolve_ps", "Comparator resolve, worst case (ps)", 1),
    ("comparator", "slave_ps", "Slave time, slowest case (ps)", 1),
    ("comparator", "slave_hold_mv", "Slave swing while it holds, least (mV)", 1),
    ("lane", "margin_mv", "Model margin at 1e-12 (mV)", 2),
    ("lane", "timing_margin_ui", "Model timing margin (UI)", 3),
    ("lane", "lane_margin_mv", "Lane held-voltage margin (mV)", 2),
    ("lane", "decision_overdrive_min_mv", "Lane's least decision overdrive (mV)", 2),
]


def wire_corners(run, bench):
    """Corners where the bench ran at wire_cmp 1 and 2."""
    if bench == "lane":
        row = next(row for row in run.rows if row["name"] == "prbs_wire2x")
    else:
        row = next(row for row in run.rows if row["name"] == "comparator_resolve_wire2x")
    return [(corner, where) for group in run.row_wheres(row) for corner, where in group]


def section_wire(run):
    body = []
    for bench, name, label, digits in WIRE_FIGURES:
        for corner, doubled in wire_corners(run, bench):
            single = run.figure(bench, corner, name)
            double = run.figure(bench, doubled, name)
            change = None if single is None or double is None else double - single
            body.append([label, corner, number(single, digits) if single is not None else NOT_IN_RUN,
                         number(double, digits) if double is not None else NOT_IN_RUN, signed(change, digits)])
    return table(["Margin", "Corner", "wire_cmp = 1", "wire_cmp = 2", "Change"], body)


def section_logic(run):
    def flow(name):
        return run.figure("flow", "tt", name)

    def logic(name):
        return run.figure("logic", "tt", name)

    lines = table(["Figure", "Slow corner", "Fast corner"], [
        ["Worst setup slack (ns)", number(flow("setup_slack_slow_ns"), 4), number(flow("setup_slack_fast_ns"), 4)],
        ["Worst hold slack (ns)", number(flow("hold_slack_slow_ns"), 4), number(flow("hold_slack_fast_ns"), 4)],
        ["Latest capture clock edge at a register (ps)", number(flow("capture_latency_slow_ps"), 1),
         number(flow("capture_latency_fast_ps"), 1)],
    ])
    lines += [""] + table(["Figure", "Value"], [
        ["Detailed-route violations", number(flow("route_violations"))],
        ["Cells, without fill, decap and tap cells", number(flow("cells"))],
        ["Cell area", f"{number(flow('area_um2'), 1)} µm²"],
        ["Power at the fast corner", f"{number(flow('power_mw'), 2)} mW"],
        ["Flow CPU and wall time", f"{flow('cpu_s') / 60:.1f} and {flow('wall_s') / 60:.1f} min"],
        ["Logic bench cases run, failed", f"{number(logic('cases'))}, {number(logic('failures'))}"],
        ["Output bits unknown after reset", number(logic("reset_unknowns"))],
    ])
    return lines


def fault_label(name):
    parts = name.split("/")
    if parts == ["faults"]:
        return "fault checks, each a whole rerun"
    if parts[0] == "faults":
        return f"fault {parts[1]} ({parts[-1]} bench)"
    return parts[-1]


def parse_run_table(text):
    """The run table that .ci/run prints after the sign-off."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("== CPU and wall time"))
    except StopIteration:
        raise MissingFigure("run table: not in the CI log") from None
    rows, totals = [], {}
    pattern = re.compile(r"^(\S+)\s+(\d+)\s+(\S+)\s+([0-9.]+) to ([0-9.]+)$")
    for line in lines[start + 2:]:
        match = pattern.match(line.strip())
        if match:
            cpu = None if match[3] == "-" else float(match[3])
            rows.append((match[1], int(match[2]), cpu, float(match[4]), float(match[5])))
            continue
        name, _, value = line.partition(": ")
        if name in ("CPU-minutes printed by the command benches", "wall-minutes of the deck runs, one thread each",
                    "sum of both"):
            totals[name] = float(value)
        else:
            break
    if not rows or len(totals) != 3:
        raise MissingFigure("run table: garbled in the CI log")
    return rows, totals


def ci_minutes(run):
    """From the environment that .ci/run builds first to the end of the sign-off's log."""
    start = run.root / "build" / "venv" / "pyvenv.cfg"
    end = run.root / "build" / "signoff-run.log"
    if not start.exists() or not end.exists():
        raise MissingFigure(f"whole CI time: needs {start} and {end}")
    return (end.stat().st_mtime - start.stat().st_mtime) / 60


def measure_run_table(run):
    """The same table from the run folders, as benches/run_table.py makes it."""
    sys.path.insert(0, str(ROOT / "benches"))
    import run_table

    rows, totals = run_table.table(run.folder)
    if not rows:
        raise MissingFigure(f"run table: no bench runs under {run.folder}")
    return [(name, runs, None if cpu is None else round(cpu, 1), round(low, 1), round(high, 1))
            for name, runs, cpu, low, high in rows], totals


def section_runtime(run):
    if run.ci_log is None:
        rows, totals = measure_run_table(run)
    else:
        rows, totals = parse_run_table(run.ci_log.read_text(errors="replace"))
    rows = sorted(rows, key=lambda row: (row[0].startswith("faults"), row[0] != "faults", -(row[2] or 0),
                                         row[0]))
    body = [[fault_label(name), runs, "" if cpu is None else number(cpu, 1),
             f"{low:.1f} to {high:.1f}" if low != high else f"{low:.1f}"] for name, runs, cpu, low, high in rows]
    lines = table(["Bench", "Runs", "CPU-minutes in all", "Wall minutes a run"], body)
    spec = run.report["checks"]["spec"]["seconds"] / 60
    faults = run.report["checks"]["faults"]["seconds"] / 60
    lines += ["", f"The command benches printed {totals['CPU-minutes printed by the command benches']:.1f} "
                  f"CPU-minutes, and the deck runs, which print none, took "
                  f"{totals['wall-minutes of the deck runs, one thread each']:.1f} minutes of wall time at one "
                  f"thread each, {totals['sum of both']:.1f} CPU-minutes in all. The whole `.ci/run` took "
                  f"{ci_minutes(run):.1f} minutes, the spec check {spec:.1f} and the fault check {faults:.1f} of them."]
    return lines


SECTIONS = {
    "run": section_run,
    "rows": section_rows,
    "unmet": section_unmet,
    "energy": section_energy,
    "error_rate": section_error_rate,
    "bits": section_bits,
    "dnl": section_dnl,
    "wire": section_wire,
    "logic": section_logic,
    "runtime": section_runtime,
}


# DOCUMENT
def fill(document, run):
    """Replace the text between each pair of markers with its section, and leave the rest alone."""
    lines = document.splitlines()
    out, found, index = [], [], 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        match = BEGIN.match(line.strip())
        index += 1
        if not match:
            if line.strip() == END:
                raise ValueError(f"line {index}: end marker without a start")
            continue
        name = match[1]
        if name not in SECTIONS:
            raise ValueError(f"line {index}: no section named {name}")
        try:
            end = next(i for i in range(index, len(lines)) if lines[i].strip() == END)
        except StopIteration:
            raise ValueError(f"section {name}: no end marker") from None
        if any(BEGIN.match(lines[i].strip()) for i in range(index, end)):
            raise ValueError(f"section {name}: a start marker before its end")
        out += SECTIONS[name](run)
        out.append(lines[end])
        found.append(name)
        index = end + 1
    missing = set(SECTIONS) - set(found)
    if missing:
        raise ValueError("sections without markers: " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_root", help="root of the clone whose .ci/run made the run")
    parser.add_argument("--ci-log", help="the run's .ci/run output, for the run table")
    parser.add_argument("--allow-missing-new", action="store_true",
                        help="print figures new to the benches as '" + NOT_IN_RUN + "' when the run lacks them")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    args = parser.parse_args()

    root = Path(args.run_root)
    commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True)
    if commit.returncode:
        print(f"datasheet: {root} is not a git clone: {commit.stderr.strip()}", file=sys.stderr)
        return 1
    try:
        run = Run(root, commit.stdout.strip(), allow_new=args.allow_missing_new, ci_log=args.ci_log)
        path = Path(args.datasheet)
        path.write_text(fill(path.read_text(), run))
    except (MissingFigure, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
