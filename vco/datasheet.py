import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import FancyArrowPatch, FancyBboxPatch, Polygon, Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import tune_post as tune  # noqa: E402

CELL = "ring_vco"
BAND_MHZ = (tune.BAND_HZ[0] / 1e6, tune.BAND_HZ[1] / 1e6)
TARGET_MHZ = tune.TARGET_HZ / 1e6
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")

# a figure printed by signoff carries six digits, so a recomputed one agrees within this
AGREEMENT = 1e-4

# the tune figures that the plotted runs must give again at each corner; the supply current is a
# time average, which a decimated copy of the waveforms does not keep, so it is left out
RECOMPUTED = ("f_low_mhz", "f_high_mhz", "swing_min_mv", "swing_max_mv", "t_settle_us", "inl_pct")

PIN_DESCRIPTIONS = {
    "VDD": "supply",
    "VSS": "ground, substrate and sources",
    "EN": "active-high enable, full-swing logic from VDD",
    "VC": "control voltage, gate load only, moved no faster than the loop filter's response "
    "(a 1 uA charge pump into 0.42 pF, with 420 kOhm and 5.9 pF)",
    "VREF": "swing reference, valid before EN rises and held while EN is low. It sinks the V-to-I divider's "
    "current while EN is high and the swing follows it, so it needs a low-impedance source",
    "IBIAS": "reference current, sunk while EN is high and tied to VSS while EN is low",
    "OUTP": "differential carrier, stage 3 output",
    "OUTN": "differential carrier, stage 3 output",
}

PAPER = "A 2.4 GHz Low Power ASK Transmitter for Wireless Capsule Endoscope Applications"
PAPER_SECTION = "section 4"
PAPER_AMPLITUDE = ((12.0, 84.5), (19.5, 119.0))
PAPER_LOCK_MHZ = (6.5, 36.0)


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    about: str
    samples: int


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str


@dataclass
class Line:
    row: Row
    typical: float | None
    typical_note: str
    worst: float | None
    where: str
    status: str
    values: list


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list = field(default_factory=list)


@dataclass
class Abstract:
    width: float
    height: float
    origin: tuple
    pins: dict


@dataclass
class Sheet:
    run: str
    commit: str
    date: str
    report: dict
    corners: list
    lines: dict
    tune: dict
    abstract: Abstract
    vc_range: tuple
    inputs: list


# configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def limit(table, key, path):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{path}: row {table.get('name')} has {key} = {value!r}, not a number")
    return float(value)


def read_config(path):
    """The corners and the specification's rows of a sign-off configuration and the files that it includes,
    rows in the order of the files, included first."""
    path = Path(path)
    table = read_toml(path)
    included = table.get("include", [])
    files = [(ROOT / name, read_toml(ROOT / name)) for name in ([included] if isinstance(included, str) else included)]
    files.append((path, table))

    corners = []
    rows = {}
    for source, table in files:
        for entry in table.get("corner", []):
            try:
                corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
            except (KeyError, TypeError, ValueError):
                raise DatasheetError(f"{source}: corner {entry.get('name')!r} lacks a process, vdd or temp") from None
        for entry in table.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{source}: a spec row without a name or figure")
            low, high = limit(entry, "min", source), limit(entry, "max", source)
            if low is None and high is None:
                raise DatasheetError(f"{source}: row {entry['name']} has neither min nor max")
            rows[entry["name"]] = Row(entry["name"], entry["figure"], low, high, entry.get("unit", ""),
                                      bool(entry.get("stretch", False)), entry.get("about", ""),
                                      int(entry.get("samples", 0)))
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    if not rows:
        raise DatasheetError(f"{path}: no spec rows")
    return corners, rows


# sign-off results

def read_report(path):
    """report.json with the sections that the datasheet reads checked."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")

    for key, kind in (("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no {key} section")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict):
        raise DatasheetError(f"{path}: no spec check under checks")
    for key in ("items", "notes"):
        if not isinstance(spec.get(key), list):
            raise DatasheetError(f"{path}: the spec check has no {key}")
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise DatasheetError(f"{path}: a spec item without a name, status or text")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise DatasheetError(f"{path}: check {name} has no status")
    return report


def read_values(path):
    """Every row's value at each corner or sample, from the values.csv of a sign-off run, on the layout."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not text") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")

    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, {len(VALUE_COLUMNS)} expected")
        row, where, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path} line {number}: {row!r} at {where!r} is {text_value}")
        if netlist == "layout":
            values.append(Value(row, where, value, unit))
        elif netlist != "schematic":
            raise DatasheetError(f"{path} line {number}: netlist {netlist!r} is neither layout nor schematic")
    if not values:
        raise DatasheetError(f"{path}: no value on the layout")
    return values


def report_where(text):
    """The corner or sample at which a spec item's text places its figure."""
    found = re.search(r"\) at (.+?)(?:;|$)", text)
    return found.group(1).strip() if found else None


def worst_value(row, values):
    """The value furthest on the failing side of the row's limits, the first of equal ones."""
    if row.low is not None and row.high is not None:
        return min(values, key=lambda value: min(value.value - row.low, row.high - value.value))
    if row.high is not None:
        return max(values, key=lambda value: value.value)
    return min(values, key=lambda value: value.value)


def row_status(row, report, path):
    """The result of a row in words, and the corner or sample that the report gives for its figure."""
    spec = report["checks"]["spec"]
    if row.stretch:
        for note in spec["notes"]:
            found = re.match(rf"stretch row {re.escape(row.name)}, (met|missed)\b", note)
            if found:
                return f"stretch, {found.group(1)}", report_where(note)
        raise DatasheetError(f"{path}: no note for stretch row {row.name}")

    items = [item for item in spec["items"] if item["name"] == row.name]
    if not items:
        raise DatasheetError(f"{path}: no spec item for row {row.name}")
    item = items[0]
    if item["status"] == "pass":
        status = "pass"
    elif item["status"] == "fail":
        pending = item.get("pending")
        status = "miss"
        if isinstance(pending, str):
            status += ", out of reach" if pending.startswith("out of reach") else ", pending"
    else:
        raise DatasheetError(f"{path}: row {row.name} has status {item['status']!r}, neither pass nor fail")
    return status, report_where(item["text"])


def spec_line(row, values, report, typical_corner, paths):
    """The specification table's line for a row: typical value, worst figure where the report puts it, result."""
    report_path, values_path = paths
    status, where = row_status(row, report, report_path)
    mine = [value for value in values if value.row == row.name]
    figure = report["figures"].get(f"spec.{row.name}")
    if figure is None:
        if mine:
            raise DatasheetError(f"{report_path}: no figure for row {row.name}, which {values_path} gives")
        if status in ("pass", "stretch, met"):
            raise DatasheetError(f"{report_path}: row {row.name} has no figure and is reported as met")
        return Line(row, None, "", None, "", status, mine)
    if isinstance(figure, bool) or not isinstance(figure, (int, float)):
        raise DatasheetError(f"{report_path}: figure spec.{row.name} is {figure!r}")
    if not mine:
        raise DatasheetError(f"{values_path}: no value for row {row.name}, whose figure {report_path} gives")

    worst = worst_value(row, mine)
    if where is not None and where != worst.where:
        named = [value for value in mine if value.where == where]
        if not named or not math.isclose(named[0].value, worst.value, rel_tol=1e-12):
            raise DatasheetError(f"{values_path} puts the worst of {row.name} at {worst.where}, "
                                 f"{report_path} at {where}")
        worst = named[0]
    if not math.isclose(worst.value, figure, rel_tol=1e-6):
        raise DatasheetError(f"{values_path} gives {row.name} a worst of {worst.value:g} at {worst.where}, "
                             f"{report_path} {figure:g}")

    at_corner = [value for value in mine if value.where == typical_corner]
    samples = [value for value in mine if value.where.startswith(f"{typical_corner} sample ")]
    if at_corner:
        typical, note = at_corner[0].value, ""
    elif samples:
        typical, note = float(np.mean([value.value for value in samples])), f"mean of {len(samples)} samples"
    elif len(mine) == 1:
        typical, note = mine[0].value, ""
    else:
        typical, note = None, ""
    return Line(row, typical, note, worst.value, worst.where, status, mine)


# tune bench

def measure_tune(folder, corners):
    """Each corner's tune runs, measured by the bench's own code, with the figures that it prints."""
    measured = {}
    for corner in corners:
        path = Path(folder) / corner.name
        if not path.is_dir():
            raise DatasheetError(f"{path}: no tune bench folder for corner {corner.name}")
        try:
            runs = tune.read_runs(path / "run.log")
        except tune.BenchError as error:
            raise DatasheetError(str(error)) from None
        results = []
        for run in runs:
            try:
                results.append(tune.measure_run(run, tune.read_waveform(path / run.file)))
            except tune.BenchError as error:
                raise DatasheetError(f"{path / run.file}: {error}") from None
        figures, _, _ = tune.evaluate(results)
        measured[corner.name] = (results, figures)
    return measured


def check_recomputed(measured, lines, values_path):
    """The figures that the plotted runs give must be those of the run, corner by corner."""
    for line in lines.values():
        bench, _, name = line.row.figure.partition(".")
        if bench != "tune" or name not in RECOMPUTED:
            continue
        for value in line.values:
            if value.where not in measured:
                continue
            figures = measured[value.where][1]
            if name not in figures:
                raise DatasheetError(f"the tune runs at {value.where} give no {name}, {values_path} gives "
                                     f"{line.row.name} {value.value:g}")
            if not math.isclose(figures[name], value.value, rel_tol=AGREEMENT):
                raise DatasheetError(f"the tune runs at {value.where} give {name} {figures[name]:.6g}, "
                                     f"{values_path} gives {line.row.name} {value.value:g}; they are not that run's")


def startup_run(measured, corner):
    """The timed run of a corner that sets its settling time."""
    timed = [result for result in measured[corner][0] if result.settle is not None]
    if not timed:
        raise DatasheetError(f"no timed tune run at {corner} settles")
    return max(timed, key=lambda result: result.settle)


# abstract

def read_lef(path, cell=CELL):
    """SIZE, ORIGIN and the pins with their port shapes of one macro."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    size = origin = None
    pins = {}
    pin = None
    layer = None
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        try:
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif not inside:
                continue
            elif words == ["END", cell]:
                break
            elif words[0] == "SIZE":
                size = (float(words[1]), float(words[3]))
            elif words[0] == "ORIGIN":
                origin = (float(words[1]), float(words[2]))
            elif words[0] == "PIN":
                pin = Pin(words[1], "", "")
                pins[pin.name] = pin
            elif words[0] == "OBS":
                pin = None
            elif pin and words[0] == "DIRECTION":
                pin.direction = words[1]
            elif pin and words[0] == "USE":
                pin.use = words[1]
            elif pin and words[0] == "LAYER":
                layer = words[1]
            elif pin and words[0] == "RECT":
                x1, y1, x2, y2 = map(float, words[1:5])
                pin.shapes.append((layer, [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]))
            elif pin and words[0] == "POLYGON":
                numbers = list(map(float, words[1:]))
                pin.shapes.append((layer, list(zip(numbers[::2], numbers[1::2]))))
            elif pin and words == ["END", pin.name]:
                pin = None
        except (IndexError, ValueError):
            raise DatasheetError(f"{path} line {number}: {line.strip()!r} does not read") from None

    if not inside:
        raise DatasheetError(f"{path}: no macro {cell}")
    if size is None or origin is None:
        raise DatasheetError(f"{path}: macro {cell} has no SIZE or ORIGIN")
    if not pins:
        raise DatasheetError(f"{path}: macro {cell} has no pins")
    for pin in pins.values():
        if not pin.direction or not pin.use or not pin.shapes:
            raise DatasheetError(f"{path}: pin {pin.name} lacks a direction, use or shape")
        if pin.name not in PIN_DESCRIPTIONS:
            raise DatasheetError(f"{path}: pin {pin.name} has no description in the datasheet")
    return Abstract(size[0], size[1], origin, pins)


# the run

def git_commit():
    """The checkout's short commit, marked -dirty when a tracked file differs from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{ROOT} gives no git commit; name the run's with --commit") from None
    return f"{head}-dirty" if changed else head


def report_date(path):
    """report.json carries no time of its own, so the run's date is the file's modification time."""
    stamp = datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def changed_inputs(report):
    """The inputs that report.json hashes and that differ in this checkout, or are missing from it."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = ROOT / name
        if not path.is_file():
            changed.append(f"{name} (missing)")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def load(run_folder, lef, config, commit=None, date=None):
    run_folder = Path(run_folder)
    report_path = run_folder / "report.json"
    values_path = run_folder / "spec" / "values.csv"
    corners, rows = read_config(config)
    report = read_report(report_path)
    values = read_values(values_path)
    abstract = read_lef(lef)
    typical = next((corner.name for corner in corners if corner.process == "tt"), corners[0].name)

    lines = {name: spec_line(row, values, report, typical, (report_path, values_path)) for name, row in rows.items()}
    measured = measure_tune(run_folder / "spec" / "tune", corners)
    check_recomputed(measured, lines, values_path)

    ends = [result.run.vc for results, _ in measured.values() for result in results if result.run.start]
    if not ends:
        raise DatasheetError(f"{run_folder / 'spec' / 'tune'}: no coarse end run (start=1) gives the VC range")

    area = next((line for line in lines.values() if line.row.figure == f"{CELL}.area_um2"), None)
    if area and area.worst is not None:
        lef_area = abstract.width * abstract.height
        if not math.isclose(lef_area, area.worst, rel_tol=1e-3):
            raise DatasheetError(f"{lef}: SIZE gives {lef_area:.1f} um2, the run's area row {area.worst:.1f} um2; "
                                 f"the abstract is not of the run's layout")

    commit = commit or git_commit()
    date = date or report_date(report_path)
    return Sheet(f"{commit}, {date}", commit, date, report, corners, lines, measured, abstract,
                 (min(ends), max(ends)), changed_inputs(report))


# plots

def new_figure(sheet, size=(7.0, 4.2)):
    figure, axes = plt.subplots(figsize=size)
    figure.text(0.995, 0.005, f"sign-off run {sheet.run}", ha="right", va="bottom", fontsize=7, color="0.4")
    return figure, axes


def shade_band(axes):
    axes.axvspan(*BAND_MHZ, color="0.92", zorder=0, label=f"{BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz band")


def oscillating(sheet, corner, restart=True):
    results = [result for result in sheet.tune[corner][0] if not result.fault]
    if not restart:
        results = [result for result in results if result.run.name != "restart"]
    return sorted(results, key=lambda result: result.run.vc)


def plot_runs(axes, results, x, y, style="o-", **options):
    axes.plot([x(result) for result in results], [y(result) for result in results], style, **options)


def finish(axes, xlabel, ylabel, title, **legend):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(**legend)


def box(axes, x, y, width, height, text, colour="#e8eef7"):
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.02,rounding_size=0.08",
                                  facecolor=colour, edgecolor="0.25", linewidth=1))
    axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=7.5, linespacing=1.3)


def wire(axes, points, text="", at=0, offset=(0.08, 0.06), end=True):
    """A line through points, with an arrow head on its last segment and a label beside segment at."""
    xs, ys = zip(*points)
    axes.plot(xs[:-1] if end else xs, ys[:-1] if end else ys, color="0.2", linewidth=1)
    if end:
        axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=9, linewidth=1,
                                       color="0.2", shrinkA=0, shrinkB=0))
    if text:
        (x1, y1), (x2, y2) = points[at], points[at + 1]
        axes.text((x1 + x2) / 2 + offset[0], (y1 + y2) / 2 + offset[1], text, fontsize=7, color="0.15",
                  ha="left" if x1 == x2 else "center", va="center" if x1 == x2 else "bottom")


def pin_label(axes, x, y, name, side="left"):
    axes.text(x, y, name, ha="right" if side == "left" else "left", va="center", fontsize=8, fontweight="bold")


def block_diagram(sheet):
    figure, axes = new_figure(sheet, (9.5, 4.9))
    axes.set_xlim(-0.9, 14.6)
    axes.set_ylim(-0.7, 7.3)
    axes.axis("off")

    box(axes, 0.6, 4.9, 2.3, 1.3, "Bias\nIBIAS switch,\nNB, PB, PC, VG")
    box(axes, 0.6, 2.7, 2.3, 1.3, "V-to-I\ndivider, MVI,\nA2, offset sink")
    box(axes, 0.6, 0.2, 2.3, 1.4, "Start-up sequence\nand park control\n(detector, latches,\ndelay)")
    box(axes, 4.1, 3.6, 2.2, 1.7, "Tail mirror\nMP0, three M12,\nreplica source MI1,\ncascodes")
    box(axes, 7.0, 0.2, 3.4, 1.4, "Replica bias\nreplica load M5,\namplifier A1, follower MS1")
    stages = [7.0 + 2.3 * index for index in range(3)]
    for index, x in enumerate(stages):
        box(axes, x, 4.4, 1.8, 1.6, f"Stage {index + 1}\npair M1, M2\nloads M3, M4\npark switches", "#f3efe2")
        if index:
            wire(axes, [(x - 0.5, 5.2), (x, 5.2)])

        # cd on each output pair, drawn as one capacitor to ground
        axes.plot([x + 1.45, x + 1.45], [4.4, 4.12], color="0.2", linewidth=1)
        axes.plot([x + 1.3, x + 1.6], [4.12, 4.12], color="0.2", linewidth=1.4)
        axes.plot([x + 1.3, x + 1.6], [4.0, 4.0], color="0.2", linewidth=1.4)
        axes.text(x + 1.68, 4.06, "Cd", fontsize=7, va="center")

    # pins
    for name, y in (("IBIAS", 5.8), ("EN", 5.3), ("VC", 3.6), ("VREF", 3.1), ("EN", 1.2), ("VREF", 0.6)):
        pin_label(axes, -0.05, y, name)
        wire(axes, [(0.0, y), (0.6, y)])
    pin_label(axes, 7.7, -0.35, "VREF", side="right")
    wire(axes, [(7.5, -0.35), (7.5, 0.2)])
    last = stages[-1] + 1.8
    for name, y in (("OUTP", 5.6), ("OUTN", 4.8)):
        wire(axes, [(last, y), (last + 0.55, y)])
        pin_label(axes, last + 0.6, y, name, side="right")

    # bias lines and currents
    wire(axes, [(1.75, 4.9), (1.75, 4.0)], "NB, VG")
    wire(axes, [(2.9, 5.55), (3.6, 5.55), (3.6, 4.9), (4.1, 4.9)], "PB, PC", at=0, offset=(0.0, 0.05))
    wire(axes, [(2.9, 3.35), (3.6, 3.35), (3.6, 4.1), (4.1, 4.1)], "PM", at=0, offset=(0.0, 0.05))
    wire(axes, [(5.2, 5.3), (5.2, 6.55), (stages[-1] + 0.6, 6.55)], "I2, one tail a stage", at=1, end=False)
    for x in stages:
        wire(axes, [(x + 0.6, 6.55), (x + 0.6, 6.0)])
    wire(axes, [(5.8, 3.6), (5.8, 2.2), (7.7, 2.2), (7.7, 1.6)], "I1", at=1)

    # ring feedback from stage 3 to stage 1
    wire(axes, [(last, 5.2), (last + 0.25, 5.2), (last + 0.25, 6.85), (6.6, 6.85), (6.6, 5.2), (7.0, 5.2)],
         "ring feedback, crossed at stage 1", at=2, offset=(0, 0.04))

    # control from the sequence and the replica
    wire(axes, [(2.9, 1.25), (6.4, 1.25), (6.4, 3.3), (stages[-1] + 0.3, 3.3)], "PARK", at=2, end=False)
    for x in stages:
        wire(axes, [(x + 0.3, 3.3), (x + 0.3, 4.4)])
    wire(axes, [(2.9, 0.55), (7.0, 0.55)], "HOLD, BOOST", offset=(0, 0.05))
    wire(axes, [(9.9, 1.6), (9.9, 2.7), (stages[0] + 0.8, 2.7), (stages[-1] + 0.8, 2.7)], "VBN", at=0,
         end=False)
    for x in stages:
        wire(axes, [(x + 0.8, 2.7), (x + 0.8, 4.4)])
    axes.set_title(f"{CELL} block diagram", fontsize=10)
    return figure


def tuning_figure(sheet):
    figure, axes = new_figure(sheet)
    axes.axhspan(*BAND_MHZ, color="0.92", zorder=0, label=f"{BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz band")
    for colour, corner in zip(COLOURS, sheet.corners):
        plot_runs(axes, oscillating(sheet, corner.name, restart=False), lambda result: result.run.vc,
                  lambda result: result.frequency / 1e6, color=colour, markersize=3, label=corner.name)
    finish(axes, "VC (V)", "frequency (MHz)", "f(VC), tune bench on the extracted block", fontsize=8)
    return figure


def swing_window(sheet):
    low = [line.row.low for line in sheet.lines.values() if line.row.figure.endswith("swing_min_mv") and line.row.low]
    high = [line.row.high for line in sheet.lines.values()
            if line.row.figure.endswith("swing_max_mv") and line.row.high]
    return (max(low) if low else None, min(high) if high else None)


def swing_figure(sheet):
    figure, axes = new_figure(sheet)
    shade_band(axes)
    for colour, corner in zip(COLOURS, sheet.corners):
        results = sorted(oscillating(sheet, corner.name, restart=False), key=lambda result: result.frequency)
        plot_runs(axes, results, lambda result: result.frequency / 1e6, lambda result: result.swing * 1e3,
                  color=colour, markersize=3, label=corner.name)
    low, high = swing_window(sheet)
    for bound in (low, high):
        if bound is not None:
            axes.axhline(bound, color="0.3", linestyle="--", linewidth=1,
                         label="swing window" if bound == low else None)
    finish(axes, "frequency (MHz)", "swing of V(OUTP) - V(OUTN), peak to peak (mV)",
           "Differential swing against frequency, with the swing window", fontsize=8)
    return figure


def sample_lines(sheet):
    return [line for line in sheet.lines.values() if line.row.samples and line.values]


def samples_figure(sheet):
    figure, axes = new_figure(sheet)
    lines = sample_lines(sheet)
    every = [value.value for line in lines for value in line.values]
    low, high = swing_window(sheet)
    edges = np.linspace(min(every + [low or min(every)]) - 5, max(every + [high or max(every)]) + 5, 41)
    for colour, line in zip(COLOURS, lines):
        axes.hist([value.value for value in line.values], bins=edges, color=colour, alpha=0.6,
                  label=f"{line.row.name} ({len(line.values)} samples)")
    for bound in (low, high):
        if bound is not None:
            axes.axvline(bound, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlabel("least or greatest in-band swing of a sample (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Mismatch samples at tt against the swing window")
    axes.legend(fontsize=8)
    return figure


def startup_figure(sheet, folder, corner):
    result = startup_run(sheet.tune, corner)
    run = result.run
    path = Path(folder) / corner / run.file
    try:
        waveform = tune.read_waveform(path, tune.COLUMNS + ("v(en)",))
    except tune.BenchError as error:
        raise DatasheetError(str(error)) from None

    time = waveform["time"]
    shown = (time >= run.edge - 0.2e-6) & (time <= run.edge + result.settle + 1.0e-6)
    since = (time[shown] - run.edge) * 1e6
    figure, axes = new_figure(sheet)
    axes.plot(since, (waveform["v(outp)"] - waveform["v(outn)"])[shown] * 1e3, color=COLOURS[0], linewidth=0.7,
              label="V(OUTP) - V(OUTN)")
    axes.axvline(result.settle * 1e6, color=COLOURS[1], linestyle="--", linewidth=1.2,
                 label=f"settled, {result.settle * 1e6:.4g} us after EN")
    axes.set_xlabel("time from EN rising (us)")
    axes.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    axes.set_title(f"Start-up at {corner}, run {run.name} (VC {run.vc:.4g} V, {result.frequency / 1e6:.4g} MHz)")
    axes.grid(alpha=0.3)
    enable = axes.twinx()
    enable.plot(since, waveform["v(en)"][shown], color="0.45", linewidth=1, label="V(EN)")
    enable.set_ylabel("V(EN) (V)")
    enable.set_ylim(-0.2, 4.0)
    handles = axes.get_legend_handles_labels()
    more = enable.get_legend_handles_labels()
    axes.legend(handles[0] + more[0], handles[1] + more[1], fontsize=8, loc="upper right", framealpha=0.95)
    axes.set_ylim(-0.3e3, 0.65e3)
    return figure


def current_figure(sheet, limit_ua=None):
    figure, axes = new_figure(sheet)
    shade_band(axes)
    for colour, corner in zip(COLOURS, sheet.corners):
        results = sorted(oscillating(sheet, corner.name), key=lambda result: result.frequency)
        steady = [result for result in results if result.run.edge is None]
        timed = [result for result in results if result.run.edge is not None]
        frequency, current = (lambda result: result.frequency / 1e6), (lambda result: result.current * 1e6)
        plot_runs(axes, steady, frequency, current, color=colour, markersize=3, label=corner.name)
        plot_runs(axes, timed, frequency, current, "o", color=colour, markersize=6, markerfacecolor="none")
        at_target = sheet.tune[corner.name][1].get("idd_20mhz_ua")
        if at_target is not None:
            axes.plot([TARGET_MHZ], [at_target], "s", color=colour, markersize=7, markerfacecolor="none")
    axes.plot([], [], "o", color="0.3", markerfacecolor="none", label="timed runs")
    axes.plot([], [], "s", color="0.3", markersize=7, markerfacecolor="none", label="figure at 20 MHz")
    axes.axvline(TARGET_MHZ, color="0.5", linewidth=0.8)
    if limit_ua is not None:
        axes.axhline(limit_ua, color="0.3", linestyle="--", linewidth=1, label="limit")
    finish(axes, "frequency (MHz)", "current from VDD with the reference (uA)", "Supply current against frequency, tune bench",
           fontsize=7, ncol=2)
    return figure


def layout_figure(sheet):
    abstract = sheet.abstract
    left, bottom = -abstract.origin[0], -abstract.origin[1]
    figure, axes = new_figure(sheet, (6.4, 6.4))
    axes.add_patch(Rectangle((left, bottom), abstract.width, abstract.height, facecolor="#f4f4f4", edgecolor="0.2"))
    layers = {"met1": "#4c72b0", "met2": "#c44e52", "met3": "#55a868", "met4": "#8172b2", "li1": "#937860"}
    for pin in abstract.pins.values():
        for layer, points in pin.shapes:
            axes.add_patch(Polygon(points, closed=True, facecolor=layers.get(layer, "0.3"), edgecolor="none"))

        # each pin is named at its met2 pad, which lies on the block's edge
        pads = [points for layer, points in pin.shapes if layer == "met2"] or [pin.shapes[0][1]]
        points = np.array(min(pads, key=lambda shape: np.ptp(np.array(shape)[:, 1])))
        x, y = points[:, 0].mean(), points[:, 1].max()
        axes.plot([x], [y], "o", color="black", markersize=3)
        away = (x - (left + abstract.width / 2), y - (bottom + abstract.height / 2))
        offset = (12 if away[0] > 0 else -12, 10 if away[1] > 0 else -10)
        if pin.name in ("OUTP", "OUTN"):
            offset = (-18, 8) if pin.name == "OUTP" else (14, 8)
        axes.annotate(pin.name, (x, y), xytext=offset, textcoords="offset points", fontsize=8,
                      ha="right" if offset[0] < 0 else "left", arrowprops={"arrowstyle": "-", "color": "0.4"})
    for layer, colour in layers.items():
        if any(shape[0] == layer for pin in abstract.pins.values() for shape in pin.shapes):
            axes.plot([], [], "s", color=colour, label=f"pin shapes on {layer}")
    margin = 0.08 * max(abstract.width, abstract.height)
    axes.set_xlim(left - margin, left + abstract.width + margin)
    axes.set_ylim(bottom - margin, bottom + abstract.height + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{CELL} outline {abstract.width:g} x {abstract.height:g} um and pins")
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=3)
    return figure


# document

def number(value, digits=6):
    if value is None:
        return "no figure"
    return f"{value:.{digits}g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.high is not None:
        return f"at most {row.high:g}"
    return f"at least {row.low:g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def run_caption(sheet, text):
    return f"*{text} Sign-off run {sheet.run}.*"


def image(sheet, name, text):
    return f"![{text}]({name})\n\n{run_caption(sheet, text)}"


def values_at(line, corners):
    found = {value.where: value.value for value in line.values}
    return [number(found.get(corner.name), 5) if corner.name in found else "not run" for corner in corners]


def spec_table(sheet):
    rows = []
    for line in sheet.lines.values():
        typical = number(line.typical) + (f" ({line.typical_note})" if line.typical_note else "")
        rows.append((line.row.name, limit_text(line.row), typical if line.typical is not None else "",
                     number(line.worst), line.where, line.row.unit, line.status))
    return table(("Row", "Limit", "Typical", "Worst", "At", "Unit", "Result"), rows)


def paper_comparison(sheet):
    lines = sheet.lines
    swing_low = next((line for line in lines.values() if line.row.figure == "tune.swing_min_mv"), None)
    swing_high = next((line for line in lines.values() if line.row.figure == "tune.swing_max_mv"), None)
    tuning_low = next((line for line in lines.values() if line.row.figure == "tune.f_low_mhz"), None)
    tuning_high = next((line for line in lines.values() if line.row.figure == "tune.f_high_mhz"), None)
    if None in (swing_low, swing_high, tuning_low, tuning_high) or None in (
            swing_low.worst, swing_high.worst, tuning_low.worst, tuning_high.worst):
        return "The run gives no tuning or swing figure, so no comparison is made."

    paper_low, paper_high = PAPER_AMPLITUDE[0][1], PAPER_AMPLITUDE[1][1]
    least, greatest = swing_low.worst, swing_high.worst
    typical_low = tuning_low.typical
    typical_high = tuning_high.typical
    rows = [
        ("Amplitude, least", f"{paper_low:g} mV at {PAPER_AMPLITUDE[0][0]:g} MHz",
         f"{least:.4g} mV ({swing_low.where})"),
        ("Amplitude, greatest", f"{paper_high:g} mV at {PAPER_AMPLITUDE[1][0]:g} MHz",
         f"{greatest:.4g} mV ({swing_high.where})"),
        ("Amplitude spread", f"{paper_high - paper_low:.3g} mV, {(paper_high / paper_low - 1) * 100:.0f}% of the least",
         f"{greatest - least:.3g} mV, {(greatest / least - 1) * 100:.0f}% of the least"),
        ("Amplitude taken", "at the two frequencies where the paper gives its least and greatest",
         f"at every tune run in {BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz, at {len(sheet.corners)} corners"),
        ("Frequency range", f"PLL lock from {PAPER_LOCK_MHZ[0]:g} to {PAPER_LOCK_MHZ[1]:g} MHz",
         f"{tuning_low.worst:.4g} to {tuning_high.worst:.4g} MHz at every corner"
         + (f", {typical_low:.4g} to {typical_high:.4g} MHz at tt" if typical_low and typical_high else "")),
        ("Source", "measured on silicon", "simulated on the extracted layout"),
    ]
    text = table(("Quantity", f"{PAPER}, {PAPER_SECTION}", CELL), rows)
    return (text + "\n\n" + run_caption(sheet, "Comparison with the reference design.") + "\n\n"
            "The paper gives the measured peak-to-peak amplitude of its PLL's signal but not the node at which it "
            "was probed, nor whether it is differential. This block's swing is the peak-to-peak of V(OUTP) - V(OUTN) "
            "with 100 fF on each output. The paper's range is the one over which its whole PLL locks, which its "
            "VCO's tuning range must cover. This block's range is its VCO's own over VC, and the range at every "
            "corner is the highest lowest frequency (tuning_low) to the lowest highest one (tuning_high).")


def rows_by_bench(sheet, bench):
    return [line for line in sheet.lines.values() if line.row.figure.split(".")[0] == bench]


def per_corner_table(sheet, lines):
    header = ("Row", "Limit", "Unit") + tuple(corner.name for corner in sheet.corners) + ("Result",)
    rows = [(line.row.name, limit_text(line.row), line.row.unit, *values_at(line, sheet.corners), line.status)
            for line in lines]
    return table(header, rows)


def render(sheet, folder, out):
    """The datasheet's markdown, with its plots written into out."""
    out.mkdir(parents=True, exist_ok=True)
    corners = sheet.corners
    typical = next((corner for corner in corners if corner.process == "tt"), corners[0])
    current_row = next((line.row for line in sheet.lines.values() if line.row.figure == "tune.idd_20mhz_ua"), None)
    startup_line = next((line for line in sheet.lines.values() if line.row.figure == "tune.t_settle_us"
                         and not line.row.stretch), None)
    startup_corner = startup_line.where if startup_line and startup_line.where in sheet.tune else typical.name

    plots = {
        "block_diagram.png": block_diagram(sheet),
        "tuning.png": tuning_figure(sheet),
        "swing.png": swing_figure(sheet),
        "startup.png": startup_figure(sheet, folder, startup_corner),
        "supply_current.png": current_figure(sheet, current_row.high if current_row else None),
        "layout.png": layout_figure(sheet),
    }
    if sample_lines(sheet):
        plots["swing_samples.png"] = samples_figure(sheet)
    for name, figure in plots.items():
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(out / name, dpi=120)
        plt.close(figure)
    started = startup_run(sheet.tune, startup_corner)

    vdd = [corner.vdd for corner in corners]
    temp = [corner.temp for corner in corners]
    abstract = sheet.abstract
    checks = sheet.report["checks"]
    text = [f"# {CELL}: replica-bias ring VCO for SKY130", ""]
    text += [
        f"{CELL} is the 20 MHz carrier source of a capsule telemetry transmitter. Three source-coupled delay stages "
        "with pMOS pairs and nMOS triode loads form a ring with one crossover at stage 1. A replica load, held by "
        "an amplifier at a drain voltage of VREF, sets the loads' gate line VBN, so the differential swing follows "
        "VREF over the supply, the temperature and the process. Each stage node carries a MiM capacitor Cd, and "
        "the tail current comes from VC through a linear V-to-I converter, so the frequency is linear in VC. "
        "With EN low every path from VDD is cut and the stage outputs are parked. When EN rises, a start-up "
        "sequence holds VBN low until the replica drain has charged to VREF and then releases VBN and the park, "
        "so the ring starts from a full-swing state.",
        "",
        f"The results below come from the sign-off run {sheet.commit} of {sheet.date}, which judged the extracted "
        f"layout (verdict {sheet.report['verdict']}).",
        "",
        image(sheet, "block_diagram.png", "Block diagram."),
        "",
        "## Pins",
        "",
        table(("Pin", "Direction", "Use", "Description"),
              [(pin.name, pin.direction, pin.use, PIN_DESCRIPTIONS[pin.name]) for pin in abstract.pins.values()]),
        "",
        run_caption(sheet, "Pins as the LEF abstract gives them."),
        "",
        "## Operating range",
        "",
        table(("Parameter", "Min", "Typical", "Max", "Unit"), [
            ("Supply VDD", f"{min(vdd):g}", f"{typical.vdd:g}", f"{max(vdd):g}", "V"),
            ("Temperature", f"{min(temp):g}", f"{typical.temp:g}", f"{max(temp):g}", "C"),
            ("Control voltage VC", f"{sheet.vc_range[0]:g}", "", f"{sheet.vc_range[1]:g}", "V"),
        ]),
        "",
        run_caption(sheet, "Operating range, from the specification's corners and the tune bench's VC range."),
        "",
        "The benches hold VREF at 400 mV, draw the 2 uA reference from VDD while EN is high and load each output "
        "with 100 fF.",
        "",
        table(("Corner", "Process", "VDD (V)", "Temperature (C)"),
              [(corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}") for corner in corners]),
        "",
        run_caption(sheet, "Corners of the specification."),
        "",
        "## Specification",
        "",
        spec_table(sheet),
        "",
        run_caption(sheet, f"Rows against their limits. Typical is the value at {typical.name}, worst the figure "
                           "of the sign-off report with its corner or sample."),
        "",
        "A stretch row is reported and gates nothing. A row out of reach is measured and unmet, with its attempts "
        "recorded in the configuration.",
        "",
        table(("Row", "Definition"), [(line.row.name, line.row.about) for line in sheet.lines.values()]),
        "",
        run_caption(sheet, "Rows of the run's configuration."),
        "",
        "## Tuning",
        "",
        image(sheet, "tuning.png", f"Frequency against VC at the {len(corners)} corners, tune bench."),
        "",
        "## Output swing",
        "",
        image(sheet, "swing.png", "Differential swing against frequency at every corner, tune bench."),
        "",
    ]
    if "swing_samples.png" in plots:
        text += [image(sheet, "swing_samples.png", "Swing of the mismatch samples at tt, swing bench."), ""]
    text += [
        "## Start-up",
        "",
        image(sheet, "startup.png", f"Start-up of run {started.run.name} at {startup_corner}, the timed run that "
                                    f"sets the corner's settling time of {started.settle * 1e6:.4g} us."),
        "",
        "## Supply current",
        "",
        image(sheet, "supply_current.png", "Current from VDD against frequency at every corner, tune bench. Each "
                                           "run's current is its mean over its window, which starts at least "
                                           f"{tune.TIMED_LEAD * 1e6:g} us after EN in a timed run (hollow) and "
                                           "earlier in the others."),
        "",
        "## Layout",
        "",
        f"The block measures {abstract.width:g} by {abstract.height:g} um, {abstract.width * abstract.height:.0f} um2 "
        "by the abstract's SIZE.",
        "",
        image(sheet, "layout.png", "Outline and pins from the LEF abstract."),
        "",
        "## Behavioural model",
        "",
    ]
    model = rows_by_bench(sheet, "model")
    if model:
        text += [per_corner_table(sheet, model), "",
                 run_caption(sheet, "Difference of the Verilog-A model from the extracted block, model bench."), ""]
    else:
        text += ["The run holds no model figure.", ""]
    text += ["## Jitter", ""]
    jitter = [line for line in sheet.lines.values() if line.row.figure == "jitter.period_jitter_ps" and line.values]
    if jitter:
        text += [per_corner_table(sheet, jitter), "",
                 run_caption(sheet, "Period jitter at 20 MHz from injected device noise, jitter bench."), ""]
    else:
        text += ["The run holds no jitter figure.", ""]
    text += ["## Comparison with the reference design", "", paper_comparison(sheet), ""]

    text += ["## Sign-off run", ""]
    text += [table(("Check", "Status"), [(name, check["status"]) for name, check in checks.items()]), "",
             run_caption(sheet, "Checks of the run.")]
    not_run = sheet.report.get("not_run") or []
    if not_run:
        text += ["", f"The run left out {', '.join(not_run)}."]
    if sheet.inputs:
        text += ["", f"These inputs of the run differ in this checkout: {', '.join(sheet.inputs)}."]
    elif sheet.report.get("inputs"):
        text += ["", f"The {len(sheet.report['inputs'])} inputs that the run hashed are unchanged in this checkout."]
    (out / f"{CELL}.md").write_text("\n".join(text) + "\n")
    return out / f"{CELL}.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring_vco's datasheet from a sign-off run")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "vco",
                        help="the sign-off run's folder, with report.json and spec/")
    parser.add_argument("--lef", type=Path, default=ROOT / "build" / "lef" / f"{CELL}.lef")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "vco.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--commit", help="the run's commit, in place of the checkout's")
    parser.add_argument("--date", help="the run's date, in place of report.json's modification time")
    args = parser.parse_args(argv)
    try:
        sheet = load(args.run, args.lef, args.config, args.commit, args.date)
        path = render(sheet, args.run / "spec" / "tune", args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
