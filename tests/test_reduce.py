import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.loading import script
from wurlay.reduce import TRANSISTOR, main, reduce

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reduce"
PAIRS = sorted((CASES / "pairs").glob("*.spice"))
MERGED = {"equal", "swapped", "written", "continued", "shared_parameter"}
GARBLED = {
    "no_subckt": "no .subckt",
    "open_subckt": "line 2: .subckt cell is not closed by .ends",
    "ends_alone": "line 5: .ends with no open .subckt",
    "ends_other": ".ends other closes .subckt cell of line 2",
    "three_nodes": "has 3 nodes, a transistor has 4",
    "five_nodes": "has 5 nodes, a transistor has 4",
    "bare_word": "parameter 'fast' is not key=value",
    "empty_value": "parameter 'l=' is not key=value",
    "two_values": "parameter 'w=l=0.5' is not key=value",
    "width_word": "w=ten is not a number",
    "length_expression": "l={lmin} is not a number",
    "area_word": "ad=big is not a number",
    "perimeter_two_points": "pd=10.2.8 is not a number",
    "no_width": "the transistor has no w",
    "no_length": "the transistor has no l",
    "continuation_first": "line 2: a continuation with no line to continue",
    "given_twice": "parameter w is given twice",
}
COUNTS = {"input_pair": (28, 5), "tail_mirror": (116, 8)}
MULTIPLES = {"input_pair": [2, 12, 12], "tail_mirror": [2, 3, 12, 24, 24, 24, 26]}
DECKS = [("input_pair", "input_pair_step.sp"), ("input_pair", "input_pair_gain.sp"),
         ("tail_mirror", "tail_mirror_step.sp")]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def transistors(text):
    return [line for line in text.splitlines()
            if line[:1] in "xX" and any(TRANSISTOR.match(word) for word in line.split())]


def multiple(line):
    values = dict(word.split("=", 1) for word in line.split() if "=" in word)
    return int(values.get("m", 1)), int(values.get("mult", 1))


def heading(path):
    return f"* reduced by wurlay.reduce from {path.name}: "


# cells as Magic extracts them

@pytest.fixture(scope="module")
def extracted(magic):
    for cell in COUNTS:
        magic(cell)
    return magic("input_pair").parent


@pytest.mark.parametrize("cell", COUNTS)
def test_extracted_cell_counts(extracted, cell):
    path = extracted / f"{cell}.spice"
    text = path.read_text()
    before, after = COUNTS[cell]
    fingers = transistors(text)
    assert len(fingers) == before

    reduced, devices, kept = reduce(text, path.name)
    assert (devices, kept) == (before, after)
    assert reduced.splitlines()[0] == f"{heading(path)}{before} devices before, {after} after"
    lines = transistors(reduced)
    assert len(lines) == after
    merged = [line for line in lines if multiple(line) != (1, 1)]
    assert all(m == mult for m, mult in map(multiple, merged))
    assert sorted(multiple(line)[0] for line in merged) == MULTIPLES[cell]
    assert sum(multiple(line)[0] for line in lines) == before


@pytest.mark.parametrize("cell", COUNTS)
def test_extracted_cell_keeps_every_other_line(extracted, cell):
    text = (extracted / f"{cell}.spice").read_text()
    others = [line for line in text.splitlines() if line not in transistors(text)]
    reduced = reduce(text, cell)[0].splitlines()[1:]
    assert [line for line in reduced if line not in transistors("\n".join(reduced))] == others


def measures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+_\w+)\s+=\s+(\S+)$", log, re.M)}


@pytest.mark.parametrize("cell, deck", DECKS)
def test_reduced_netlist_simulates_as_extracted(extracted, tmp_path, cell, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sizing = script("vco/sizing.py")
    kit = sizing.header(sizing.Corner("tt", "tt", 3.3, 27, "nom", "nom"))
    text = (CASES / deck).read_text()
    names = re.findall(r"^\.?meas \w+ (\w+)", text, re.M)
    netlist = (extracted / f"{cell}.spice").read_text()
    results = {}
    for version, body in (("before", netlist), ("after", reduce(netlist, f"{cell}.spice")[0])):
        folder = tmp_path / version
        folder.mkdir()
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "kit.spice").write_text(kit)
        (folder / f"{cell}.spice").write_text(body)
        (folder / deck).write_text(text)
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
        results[version] = measures(run.stdout)
        assert set(results[version]) == set(names), run.stdout[-2000:] + run.stderr[-2000:]
    for name in names:
        assert results["after"][name] == pytest.approx(results["before"][name], rel=1e-3), name


# merging rule

@pytest.mark.parametrize("path", PAIRS, ids=[path.stem for path in PAIRS])
def test_pair(path):
    text = path.read_text()
    reduced = reduce(text, path.name)[0]
    if path.stem in MERGED:
        first = next(line for line in text.splitlines() if line.startswith("XA"))
        assert transistors(reduced) == [f"{first} m=2 mult=2"]
        assert reduced.splitlines()[0] == f"{heading(path)}2 devices before, 1 after"
    else:
        assert reduced == f"{heading(path)}2 devices before, 2 after\n{text}"


def test_mixed_netlist_keeps_order_and_other_lines():
    assert reduce((CASES / "mixed.spice").read_text(), "mixed.spice")[0] == \
        (CASES / "mixed.reduced.spice").read_text()


# refusals

@pytest.mark.parametrize("name", GARBLED)
def test_garbled_netlist_is_refused(tmp_path, capsys, name):
    source = CASES / "garbled" / f"{name}.spice"
    out = tmp_path / "out.spice"
    assert main([str(source), str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"reduce: {source}: ") and GARBLED[name] in error
    assert not out.exists()


def test_every_garbled_case_is_listed():
    assert {path.stem for path in (CASES / "garbled").glob("*.spice")} == set(GARBLED)


@pytest.mark.parametrize("path", sorted((CASES / "near").glob("*.spice")), ids=lambda path: path.stem)
def test_case_just_inside_a_rule_is_reduced(tmp_path, path):
    out = tmp_path / "out.spice"
    assert main([str(path), str(out)]) == 0
    assert out.read_text().startswith(heading(path))


def test_missing_netlist_is_refused(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert main([str(tmp_path / "absent.spice"), str(out)]) == 2
    assert capsys.readouterr().err == f"reduce: {tmp_path / 'absent.spice'}: No such file or directory\n"
    assert not out.exists()


def test_unreadable_netlist_is_refused(tmp_path, capsys):
    source = tmp_path / "binary.spice"
    source.write_bytes(b".subckt cell\n\xff\xfe\n.ends\n")
    out = tmp_path / "out.spice"
    out.write_text("earlier\n")
    assert main([str(source), str(out)]) == 2
    assert capsys.readouterr().err.startswith(f"reduce: {source}: 'utf-8' codec can't decode")
    assert out.read_text() == "earlier\n"


def test_command_line(tmp_path):
    out = tmp_path / "reduced" / "mixed.spice"
    command = [sys.executable, "-m", "wurlay.reduce"]
    run = subprocess.run(command + [str(CASES / "mixed.spice"), str(out)], capture_output=True, text=True)
    assert (run.returncode, run.stderr) == (0, "")
    assert out.read_text() == (CASES / "mixed.reduced.spice").read_text()
    garbled = CASES / "garbled" / "five_nodes.spice"
    run = subprocess.run(command + [str(garbled), str(tmp_path / "five.spice")], capture_output=True, text=True)
    assert run.returncode == 2 and run.stderr.startswith(f"reduce: {garbled}: line 3: X1: ")
    assert not (tmp_path / "five.spice").exists()
