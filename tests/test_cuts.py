import json
import shutil

import klayout.db as db
import pytest

from tests.conftest import ARRAYS
from wurlay.checks import cuts
from wurlay.tech import LAYERS

# input_pair's row 1 reads DAABBAABBAABBD: M1 (gate INP) at fingers 2, 3, 6, 7, 10 and 11, M2 (gate INN)
# at 4, 5, 8, 9, 12 and 13, each pair of one device around its drain strip and the devices meeting on TAIL
STRIP = 280


def copy(built, cell, folder):
    """The built cell's GDS and record in a build tree of their own, so that the GDS can be edited."""
    (folder / "gds").mkdir(parents=True)
    (folder / "cells").mkdir()
    shutil.copy(built[cell]["cells"], folder / "cells" / f"{cell}.json")
    return shutil.copy(built[cell]["gds"], folder / "gds" / f"{cell}.gds")


def gate(gds, position, row=0):
    record = json.loads((gds.parent.parent / "cells" / f"{gds.stem}.json").read_text())
    entry = next(entry for entry in record["fingers"] if (entry["row"], entry["position"]) == (row, position))
    return db.Box(*entry["gate_nm"])


def right_strip(gds, position, row=0):
    """The diffusion strip right of a finger, from gate to gate."""
    box = gate(gds, position, row)
    return db.Box(box.right, box.bottom, box.right + STRIP, box.top)


def head(gds, first, last):
    """Above row 1's gates from the first finger to the last, where their poly head lies."""
    return db.Box(gate(gds, first).left, 0, gate(gds, last).right, 1000)


def drop(gds, name, *areas, which=0):
    """Deletes, in each area, one shape of the layer that lies wholly inside it, counted from the bottom."""
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS[name]))
    for area in areas:
        inside = sorted((shape for shape in shapes.each() if shape.bbox().inside(area)),
                        key=lambda shape: (shape.bbox().bottom, shape.bbox().left))
        assert inside, f"no {name} inside {area}"
        shapes.erase(inside[which])
    layout.write(str(gds))
    return gds


def every_strip(gds):
    """Every source and drain strip of the cell, as diffusion less poly."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    diff = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["poly"])))
    return [polygon.bbox() for polygon in (diff - poly).merged().each()]


def run(capsys, *paths):
    code = cuts.main([str(path) for path in paths])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("cell", [path.stem for path in ARRAYS])
def test_built_arrays_pass(built, capsys, cell):
    code, out = run(capsys, built[cell]["gds"])
    assert code == 0 and "pass cuts" in out and "0 differences" in out


def test_input_pair_counts(built, capsys):
    # 29 licons down 10 um of strip, 27 mcons on its li, one via to the strip's line, and three licons
    # on each head of two fingers
    code, out = run(capsys, built["input_pair"]["gds"])
    assert code == 0 and "24 active fingers in 1 group" in out
    assert "source 29/27/1 and drain 29/27/1 licons/mcons/vias, gate licons 3 on heads of 2 gates" in out


@pytest.mark.parametrize("position, device", [(1, "M1, gate INP"), (3, "M2, gate INN")])
def test_one_drain_licon_dropped_fails(built, tmp_path, capsys, position, device):
    gds = drop(copy(built, "input_pair", tmp_path), "licon", right_strip(built["input_pair"]["gds"], position))
    code, out = run(capsys, gds)
    assert code == 1 and "FAIL cuts" in out and "2 differences" in out
    for finger in (position + 1, position + 2):
        assert (f"row 1 finger {finger} ({device}): 28 drain licons, 29 on 22 of the 24 fingers\n") in out


def test_one_source_licon_dropped_names_both_devices(built, tmp_path, capsys):
    gds = drop(copy(built, "input_pair", tmp_path), "licon", right_strip(built["input_pair"]["gds"], 2))
    code, out = run(capsys, gds)
    assert code == 1
    assert "row 1 finger 3 (M1, gate INP): 28 source licons, 29 on 22 of the 24 fingers" in out
    assert "row 1 finger 4 (M2, gate INN): 28 source licons, 29 on 22 of the 24 fingers" in out


def test_one_mcon_dropped_fails(built, tmp_path, capsys):
    gds = drop(copy(built, "input_pair", tmp_path), "mcon", right_strip(built["input_pair"]["gds"], 3), which=5)
    code, out = run(capsys, gds)
    assert code == 1 and "2 differences" in out
    assert "row 1 finger 4 (M2, gate INN): 26 drain mcons, 27 on 22 of the 24 fingers" in out
    assert "row 1 finger 5 (M2, gate INN): 26 drain mcons, 27 on 22 of the 24 fingers" in out


def test_one_gate_contact_dropped_fails(built, tmp_path, capsys):
    # the poly head still joins both gates through its other two licons
    gds = drop(copy(built, "input_pair", tmp_path), "licon", head(built["input_pair"]["gds"], 5, 6), which=2)
    code, out = run(capsys, gds)
    assert code == 1 and "2 differences" in out
    for finger in (6, 7):
        assert (f"row 1 finger {finger} (M1, gate INP): 2 gate licons, 3 on 22 of the 24 fingers on heads of "
                "2 gates") in out


def test_one_licon_dropped_from_every_strip_passes(built, tmp_path, capsys):
    gds = copy(built, "input_pair", tmp_path)
    drop(gds, "licon", *every_strip(gds))
    code, out = run(capsys, gds)
    assert code == 0 and "source 28/27/1 and drain 28/27/1" in out


@pytest.mark.parametrize("row, position", [(0, 1), (1, 11)])
def test_one_strip_with_a_licon_more_fails(built, tmp_path, capsys, row, position):
    # every strip but M1's drain strip right of the given finger loses a licon; row 2 is mirrored, so
    # its finger 12 is M1's and comes late in the order
    gds = copy(built, "input_pair", tmp_path)
    kept = right_strip(gds, position, row)
    drop(gds, "licon", *(strip for strip in every_strip(gds) if not strip.inside(kept)))
    code, out = run(capsys, gds)
    assert code == 1 and "2 differences" in out
    for finger in (position + 1, position + 2):
        assert f"row {row + 1} finger {finger} (M1, gate INP): 29 drain licons, 28 on 22 of the 24 fingers" in out


@pytest.mark.parametrize("values, odd", [
    ([9, 10, 10], [0]), ([10, 10, 9], [2]),
    ([11, 10, 10], [0]), ([10, 10, 11], [2]),
    ([9, 10], [0]), ([10, 9], [1]),
])
def test_the_odd_finger_is_named_in_either_order(values, odd):
    members = [(cuts.Place(0, position, f"M{position}", "G"), {"drain licons": value})
               for position, value in enumerate(values)]
    lines = cuts.differences(members, "drain licons", "")
    assert [line.split(" (")[0] for line in lines] == [f"row 1 finger {position + 1}" for position in odd]
    usual = 10
    assert all(f", {usual} on " in line for line in lines)


def test_missing_gds_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "gds" / "nothing.gds")
    assert code == 1 and "FAIL cuts" in out and "no such file" in out


def test_garbled_gds_fails(built, tmp_path, capsys):
    gds = copy(built, "input_pair", tmp_path)
    gds.write_bytes(gds.read_bytes()[:100])
    code, out = run(capsys, gds)
    assert code == 1 and "FAIL cuts" in out and "not a readable layout" in out


def test_missing_record_fails(built, tmp_path, capsys):
    gds = copy(built, "input_pair", tmp_path)
    (tmp_path / "cells" / "input_pair.json").unlink()
    code, out = run(capsys, gds)
    assert code == 1 and "no record of the cell's spec" in out


def test_garbled_record_fails(built, tmp_path, capsys):
    gds = copy(built, "input_pair", tmp_path)
    (tmp_path / "cells" / "input_pair.json").write_text('{"cell": "input_pair", "fingers": [')
    code, out = run(capsys, gds)
    assert code == 1 and "not an array cell record" in out


def test_cell_without_an_active_finger_fails(built, capsys):
    code, out = run(capsys, built["mim_demo"]["gds"])
    assert code == 1 and "no active transistor found" in out
