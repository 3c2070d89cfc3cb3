import csv
import io
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.loading import script

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "datasheet"
CONFIG = ROOT / "signoff" / "vco.toml"
RUN = "abc1234, 2026-01-01"
SECTIONS = ["Pins", "Operating range", "Specification", "Tuning", "Output swing", "Start-up", "Supply current",
            "Layout", "Behavioural model", "Jitter", "Comparison with the reference design", "Sign-off run"]
PLOTS = ["block_diagram.png", "tuning.png", "swing.png", "swing_samples.png", "startup.png", "supply_current.png",
         "layout.png"]

datasheet = script("vco/datasheet.py")


@pytest.fixture
def run(tmp_path):
    """A copy of the fixture's sign-off run and abstract that a test may change."""
    shutil.copytree(FIXTURE / "run", tmp_path / "run")
    shutil.copy(FIXTURE / "ring_vco.lef", tmp_path / "ring_vco.lef")
    return tmp_path


def write(run, out="out", *extra):
    return datasheet.main(["--run", str(run / "run"), "--lef", str(run / "ring_vco.lef"), "--config", str(CONFIG),
                           "--out", str(run / out), "--commit", "abc1234", "--date", "2026-01-01", *extra])


def load(run):
    return datasheet.load(run / "run", run / "ring_vco.lef", CONFIG, "abc1234", "2026-01-01")


def report(run):
    return json.loads((run / "run" / "report.json").read_text())


def save_report(run, table):
    (run / "run" / "report.json").write_text(json.dumps(table, indent=1))


def values(run):
    return list(csv.DictReader(io.StringIO((run / "run" / "spec" / "values.csv").read_text())))


def save_values(run, rows):
    with open(run / "run" / "spec" / "values.csv", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=datasheet.VALUE_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def set_value(rows, row, where, value):
    hits = [entry for entry in rows if entry["row"] == row and entry["where"] == where]
    assert len(hits) == 1
    hits[0]["value"] = str(value)


def set_worst(table, row, value, where):
    """A report whose figure for row is value at where, in the item's or the stretch note's words."""
    table["figures"][f"spec.{row}"] = value
    spec = table["checks"]["spec"]
    for item in spec["items"]:
        if item["name"] == row:
            item["text"] = re.sub(r"^\S+ (.*?\)) at [^;]+", rf"{value} \1 at {where}", item["text"])
    spec["notes"] = [re.sub(r"(: )\S+ (.*?\)) at [^;]+", rf"\g<1>{value} \2 at {where}", note)
                     if note.startswith(f"stretch row {row},") else note for note in spec["notes"]]


def spec_rows(text):
    """The specification table's cells by row name."""
    section = text.split("## Specification", 1)[1].split("\n\n", 2)[1]
    lines = section.splitlines()[2:]
    return {cells[0]: cells for cells in ([cell.strip() for cell in line.strip("|").split("|")] for line in lines)}


def failure(capsys, code):
    assert code == 1
    return capsys.readouterr().err


# the fixture as a whole

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sheet")
    shutil.copytree(FIXTURE / "run", folder / "run")
    shutil.copy(FIXTURE / "ring_vco.lef", folder / "ring_vco.lef")
    assert write(folder) == 0
    return folder / "out"


def test_the_fixture_stays_small():
    size = sum(path.stat().st_size for path in FIXTURE.rglob("*") if path.is_file())
    assert size < 2_000_000


def test_every_section_and_plot(written):
    text = (written / "ring_vco.md").read_text()
    headings = re.findall(r"^## (.+)$", text, flags=re.MULTILINE)
    assert headings == SECTIONS
    for name in PLOTS:
        assert (written / name).stat().st_size > 10_000
        assert f"]({name})" in text


def test_every_table_and_figure_names_the_run(written):
    text = (written / "ring_vco.md").read_text()
    blocks = text.split("\n\n")
    for index, block in enumerate(blocks):
        if block.startswith("|") or block.startswith("!["):
            assert RUN in blocks[index + 1], block.splitlines()[0]


def test_the_specification_table_is_the_report(written):
    table = report(FIXTURE)
    items = {item["name"]: item["text"] for item in table["checks"]["spec"]["items"]}
    notes = {re.match(r"stretch row (\w+),", note).group(1): note for note in table["checks"]["spec"]["notes"]
             if note.startswith("stretch row")}
    at_tt = {entry["row"]: float(entry["value"]) for entry in values(FIXTURE) if entry["where"] == "tt"}
    rows = spec_rows((written / "ring_vco.md").read_text())

    figures = {name[len("spec."):]: value for name, value in table["figures"].items() if name.startswith("spec.")}
    assert set(rows) == set(figures)
    for name, figure in figures.items():
        cells = rows[name]
        assert float(cells[3]) == float(f"{figure:.6g}"), name
        where = re.search(r"\) at (.+?)(?:;|$)", items.get(name) or notes[name]).group(1)
        assert cells[4] == where, name
        if name in at_tt:
            assert float(cells[2]) == float(f"{at_tt[name]:.6g}"), name


def test_results_in_words(written):
    rows = spec_rows((written / "ring_vco.md").read_text())
    assert rows["tuning_low"][6] == "pass"
    assert rows["supply_pushing"][6] == "stretch, missed"
    assert rows["jitter"][6] == "stretch, met"
    assert rows["model_restart"][6] == "miss, out of reach"
    assert rows["swing_mc_low"][2].endswith("(mean of 40 samples)")


def test_the_paper_is_cited_by_title_and_section(written):
    text = (written / "ring_vco.md").read_text()
    assert ("A 2.4 GHz Low Power ASK Transmitter for Wireless Capsule Endoscope Applications, section 4") in text
    assert "84.5 mV at 12 MHz" in text and "119 mV at 19.5 MHz" in text and "6.5 to 36 MHz" in text
    assert ".txt" not in text


# plotted points against the report

def test_a_plotted_frequency_is_the_reports(run):
    sheet = load(run)
    table = report(run)
    where = next(line.where for line in sheet.lines.values() if line.row.name == "tuning_high")
    figure = datasheet.tuning_figure(sheet)
    curve = next(line for line in figure.axes[0].lines if line.get_label() == where)
    assert max(curve.get_ydata()) == pytest.approx(table["figures"]["spec.tuning_high"], rel=1e-5)


def test_the_marked_settling_time_is_the_reports(run):
    sheet = load(run)
    table = report(run)
    figure = datasheet.startup_figure(sheet, run / "run" / "spec" / "tune", "ss_hot_low")
    marks = [line for line in figure.axes[0].lines if line.get_label().startswith("settled")]
    assert len(marks) == 1
    assert marks[0].get_xdata()[0] == pytest.approx(table["figures"]["spec.startup"], rel=1e-5)


# the worst figure's corner

@pytest.mark.parametrize("row, first, second", [("powerdown_current", 40.0, 41.0), ("swing_mc_low", 350.5, 350.0),
                                                ("jitter", 60.0, 61.0)])
@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_is_reported_at_its_corner(run, row, first, second, order):
    # the second value is the worse of the two, so it is placed once at each corner
    rows = values(run)
    corners = [entry["where"] for entry in rows if entry["row"] == row][:2]
    for swap in (False, True):
        (run / "out").mkdir(exist_ok=True)
        at_worst = corners[1] if not swap else corners[0]
        at_other = corners[0] if not swap else corners[1]
        changed = [dict(entry) for entry in rows]
        set_value(changed, row, at_worst, second)
        set_value(changed, row, at_other, first)
        save_values(run, changed[::order])
        table = report(FIXTURE)
        set_worst(table, row, second, at_worst)
        save_report(run, table)
        assert write(run) == 0
        cells = spec_rows((run / "out" / "ring_vco.md").read_text())[row]
        assert (float(cells[3]), cells[4]) == (second, at_worst)


def test_a_report_at_another_corner_than_the_values_fails(run, capsys):
    table = report(run)
    set_worst(table, "powerdown_current", table["figures"]["spec.powerdown_current"], "tt")
    save_report(run, table)
    error = failure(capsys, write(run))
    assert "values.csv puts the worst of powerdown_current at sf_hot_low" in error and "report.json at tt" in error


def test_a_figure_that_is_not_the_worst_value_fails(run, capsys):
    table = report(run)
    table["figures"]["spec.powerdown_current"] = 11.0
    save_report(run, table)
    error = failure(capsys, write(run))
    assert "values.csv gives powerdown_current a worst of 12.0125" in error


# the plotted runs must be the run's

@pytest.mark.parametrize("scale, passes", [(1 + 0.5e-4, True), (1 + 2e-4, False), (1 - 2e-4, False)])
def test_recomputed_tune_figures_agree(run, capsys, scale, passes):
    rows = values(run)
    value = next(float(entry["value"]) for entry in rows if entry["row"] == "tuning_high" and entry["where"] == "tt")
    set_value(rows, "tuning_high", "tt", f"{value * scale:.9g}")
    save_values(run, rows)
    if passes:
        assert write(run) == 0
    else:
        assert "the tune runs at tt give f_high_mhz 40.2211" in failure(capsys, write(run))


@pytest.mark.parametrize("scale, passes", [(1 + 0.5e-3, True), (1 + 2e-3, False)])
def test_the_abstract_is_the_runs_layout(run, capsys, scale, passes):
    lef = run / "ring_vco.lef"
    lef.write_text(lef.read_text().replace("SIZE 257.460 BY", f"SIZE {257.46 * scale:.3f} BY"))
    if passes:
        assert write(run) == 0
    else:
        assert "ring_vco.lef: SIZE gives" in failure(capsys, write(run))


# a whole run and a run without a jitter figure

def test_a_whole_run_lists_every_check(run):
    table = report(run)
    for name, status in (("drc", "pass"), ("lvs", "pass"), ("pex", "pass"), ("lef", "pass"), ("faults", "fail")):
        table["checks"][name] = {"status": status, "seconds": 1.0, "items": [], "figures": {}, "notes": []}
    table["not_run"] = []
    save_report(run, table)
    assert write(run) == 0
    text = (run / "out" / "ring_vco.md").read_text()
    for line in ("| spec | open |", "| drc | pass |", "| faults | fail |"):
        assert line in text
    assert "The run left out" not in text


def test_a_check_without_a_status_fails(run, capsys):
    table = report(run)
    table["checks"]["lvs"] = {"items": []}
    save_report(run, table)
    assert "check lvs has no status" in failure(capsys, write(run))


def test_a_run_without_jitter_says_so(run):
    table = report(run)
    del table["figures"]["spec.jitter"]
    table["checks"]["spec"]["notes"] = [note if not note.startswith("stretch row jitter,")
                                        else "stretch row jitter, missed: no figure"
                                        for note in table["checks"]["spec"]["notes"]]
    save_report(run, table)
    save_values(run, [entry for entry in values(run) if entry["row"] != "jitter"])
    assert write(run) == 0
    text = (run / "out" / "ring_vco.md").read_text()
    assert "The run holds no jitter figure." in text
    assert spec_rows(text)["jitter"][3] == "no figure"


# missing and garbled inputs

@pytest.mark.parametrize("path", [("verdict",), ("figures",), ("checks",), ("checks", "spec"),
                                  ("checks", "spec", "items"), ("checks", "spec", "notes")])
def test_a_missing_report_section_fails(run, capsys, path):
    table = report(run)
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    save_report(run, table)
    error = failure(capsys, write(run))
    assert str(run / "run" / "report.json") in error
    assert not (run / "out" / "ring_vco.md").exists()


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"), "the header"),
    (lambda text: text.replace("tuning_low,tt,9.47963,", "tuning_low,tt,9.47q63,"), "line 2: value '9.47q63'"),
    (lambda text: text.replace("tuning_low,tt,9.47963,MHz,layout", "tuning_low,tt,9.47963"), "line 2: 3 fields"),
    (lambda text: text.replace("tuning_low,tt,9.47963,MHz,layout", "tuning_low,tt,nan,MHz,layout"), "line 2"),
    (lambda text: text.replace("tuning_low,tt,9.47963,MHz,layout", "tuning_low,tt,9.47963,MHz,extracted"),
     "netlist 'extracted'"),
    (lambda text: "", "the header"),
])
def test_a_garbled_values_file_fails(run, capsys, change, says):
    path = run / "run" / "spec" / "values.csv"
    path.write_text(change(path.read_text()))
    error = failure(capsys, write(run))
    assert str(path) in error and says in error


def test_a_missing_waveform_fails(run, capsys):
    path = run / "run" / "spec" / "tune" / "sf_hot_low" / "band_3.dat"
    path.unlink()
    error = failure(capsys, write(run))
    assert str(path) in error


def test_a_cut_waveform_fails(run, capsys):
    path = run / "run" / "spec" / "tune" / "tt" / "coarse_4.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:40]) + "\n")
    error = failure(capsys, write(run))
    assert "tune" in error and "coarse_4" in error


@pytest.mark.parametrize("path", ["run/report.json", "run/spec/values.csv", "ring_vco.lef",
                                  "run/spec/tune/fs_cold_high", "run/spec/tune/tt/run.log"])
def test_a_missing_input_fails(run, capsys, path):
    target = run / path
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    error = failure(capsys, write(run))
    assert str(target) in error


@pytest.mark.parametrize("status", ["n/a", "open", ""])
def test_a_status_neither_pass_nor_fail_fails(run, capsys, status):
    table = report(run)
    next(item for item in table["checks"]["spec"]["items"] if item["name"] == "linearity")["status"] = status
    save_report(run, table)
    assert "row linearity has status" in failure(capsys, write(run))


def test_a_row_without_an_item_fails(run, capsys):
    table = report(run)
    table["checks"]["spec"]["items"] = [item for item in table["checks"]["spec"]["items"]
                                        if item["name"] != "startup"]
    save_report(run, table)
    assert "no spec item for row startup" in failure(capsys, write(run))


def test_a_stretch_row_without_its_note_fails(run, capsys):
    table = report(run)
    table["checks"]["spec"]["notes"] = [note for note in table["checks"]["spec"]["notes"]
                                        if not note.startswith("stretch row area,")]
    save_report(run, table)
    assert "no note for stretch row area" in failure(capsys, write(run))


def test_a_pin_without_a_description_fails(run, capsys):
    lef = run / "ring_vco.lef"
    lef.write_text(lef.read_text().replace("PIN VREF", "PIN VREF2").replace("END VREF", "END VREF2"))
    assert "pin VREF2 has no description" in failure(capsys, write(run))


# the run's name

def test_the_commit_is_the_checkouts():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    assert datasheet.git_commit() == (f"{head}-dirty" if changed else head)


def test_the_date_is_the_reports_time_stamp(run):
    path = run / "run" / "report.json"
    os.utime(path, (1_800_000_000, 1_800_000_000))
    assert datasheet.report_date(path) == "2027-01-15 08:00 UTC"
