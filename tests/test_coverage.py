import tomllib
from collections import Counter
from pathlib import Path

import pytest

from tests.loading import script

ROOT = Path(__file__).resolve().parent.parent
coverage = script("vco/coverage.py")
blocks = script("vco/blocks.py")
schematic = script("vco/schematic.py")


@pytest.fixture(scope="module")
def ring():
    sizing_path = ROOT / "vco" / "sizing.toml"
    return schematic.expand((ROOT / "vco" / "ring_vco.spice").read_text(), tomllib.loads(sizing_path.read_text()),
                            schematic.arrays(ROOT / "cells", sizing_path))


def per_cell(text):
    """Each cell's fingers and units by kind and size, as one copy of it holds them."""
    owners = blocks.partition(blocks.flatten(text))
    found = {}
    for path, (key, count) in coverage.schematic_counts(coverage.flat_schematic(text)).items():
        cell, copy = owners[path]
        if copy == 0:
            found.setdefault(cell, Counter())[key] += count
    return found


def netlist(cell, counts):
    """A netlist in Magic's form: one line a finger or unit, and one shorted dummy of each kind."""
    lines = [f"* {cell}, extracted by Magic", f".subckt {cell} A B VDD VSS"]
    number = 0
    for (model, w, l), count in sorted(counts.items()):
        for _ in range(count):
            nets = "A B VSS VSS" if "fet" in model else "A VSS"
            lines.append(f"X{number} {nets} {model} ad=0.1 pd=1 as=0.1 ps=1 w={w:g} l={l:g}")
            number += 1
        dummy = "B VSS B VSS" if "fet" in model else "VSS VSS"
        lines.append(f"X{number} {dummy} {model} w={w:g} l={l:g}")
        number += 1
    lines += ["C0 A VSS 1.5f", ".ends"]
    return "\n".join(lines) + "\n"


def extracted(ring, change=None):
    found = {cell: netlist(cell, counts) for cell, counts in per_cell(ring).items()}
    if change:
        cell, edit = change
        found[cell] = edit(found[cell])
    return found


def drop_first_device(text):
    lines = text.splitlines()
    first = next(n for n, line in enumerate(lines) if line.startswith("X"))
    return "\n".join(lines[:first] + lines[first + 1:]) + "\n"


def draw_first_twice(text):
    lines = text.splitlines()
    first = next(n for n, line in enumerate(lines) if line.startswith("X"))
    return "\n".join(lines[:first + 1] + [lines[first].replace("X0 ", "X900 ")] + lines[first + 1:]) + "\n"


def test_every_cell_drawn_once_passes(ring):
    good, lines = coverage.check(ring, extracted(ring))
    assert good, lines
    assert lines[-1].startswith("pass  ring_vco")
    for cell in ("crossed_pair", "input_pair", "output_pair"):
        assert any(line.startswith(f"pass  {cell}: 24 fingers") for line in lines), cell


@pytest.mark.parametrize("cell", ["bias", "sequence", "input_pair", "cd_array"])
@pytest.mark.parametrize("edit, sign", [(drop_first_device, -1), (draw_first_twice, 1)])
def test_a_device_dropped_or_drawn_twice_fails(ring, cell, edit, sign):
    good, lines = coverage.check(ring, extracted(ring, (cell, edit)))
    assert not good
    failed = [line for line in lines if line.startswith("FAIL")]
    assert [line.split()[1] for line in failed] == [f"{cell}:", "ring_vco:"]
    wanted, drawn = (int(word.rstrip(",")) for word in lines[lines.index(failed[0]) + 1].split()[-3::2])
    assert drawn - wanted == sign


def test_dummy_off_its_strip_counts_as_a_device(ring):
    def unshort(text):
        return text.replace("B VSS B VSS", "B VSS A VSS", 1)

    good, lines = coverage.check(ring, extracted(ring, ("park", unshort)))
    assert not good
    assert any(line.startswith("FAIL  park") for line in lines)


def test_wrong_size_fails_in_both_directions(ring):
    for old, new in (("w=1 l=0.5", "w=1.01 l=0.5"), ("w=1 l=0.5", "w=0.99 l=0.5")):
        good, lines = coverage.check(ring, extracted(ring, ("park", lambda text: text.replace(old, new, 1))))
        assert not good, (old, new)


def test_missing_or_unknown_cell_fails(ring):
    found = extracted(ring)
    del found["vtoi"]
    with pytest.raises(coverage.CoverageError, match="no extracted netlist of vtoi"):
        coverage.check(ring, found)
    found = {**extracted(ring), "spare": ".subckt spare A\n.ends\n"}
    with pytest.raises(coverage.CoverageError, match="spare is not a cell"):
        coverage.check(ring, found)


@pytest.mark.parametrize("text, message", [
    (".subckt park A VSS\nX0 A B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n", "with 3 nets"),
    (".subckt park A VSS\nX0 A B C VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5\n.ends\n", "no w and l"),
    (".subckt park A VSS\nX0 A B C VSS sky130_fd_pr__nfet_g5v0d10v5 w=wide l=0.5\n.ends\n", "no w and l"),
    (".subckt park A VSS\nX0 A B C VSS w=1 l=0.5\n.ends\n", "no kit model"),
    (".subckt park A VSS\nX0 A B C VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n", "ends inside"),
    ("X0 A B C VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n", "outside a .subckt"),
    (".subckt park A VSS\nM0 A B C VSS nfet w=1 l=0.5\n.ends\n", "M0 is not a device"),
])
def test_garbled_netlist_fails(ring, text, message):
    with pytest.raises(coverage.CoverageError, match=message):
        coverage.check(ring, extracted(ring, ("park", lambda _: text)))


def test_command_fails_on_a_missing_file(ring, tmp_path, capsys):
    schematic_path = tmp_path / "ring_vco.spice"
    schematic_path.write_text(ring)
    paths = []
    for cell, text in extracted(ring).items():
        paths.append(tmp_path / f"{cell}.spice")
        paths[-1].write_text(text)
    assert coverage.main(["--schematic", str(schematic_path)] + [str(path) for path in paths]) == 0
    assert coverage.main(["--schematic", str(schematic_path)] + [str(path) for path in paths[1:]]) == 2
    assert coverage.main(["--schematic", str(tmp_path / "none.spice")] + [str(path) for path in paths]) == 2
    assert "coverage:" in capsys.readouterr().err
