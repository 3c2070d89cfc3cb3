import json
from pathlib import Path

import klayout.db as db
import pytest

from tests.conftest import ARRAYS
from wurlay.cell import write_cell
from wurlay.checks import centroid, neighbours
from wurlay.checks.extract import Finger
from wurlay.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "arrays"


def built(name, folder):
    paths = write_cell(CASES / f"{name}.toml", folder)
    return paths["gds"], json.loads(paths["cells"].read_text())


def finger(record, position, row=0):
    return next(entry for entry in record["fingers"] if (entry["row"], entry["position"]) == (row, position))


def edit_poly(gds, out, record, position, dx=None):
    """Moves the poly of one finger (its column and a head of its own) by dx, or deletes it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    x0, _, x1, _ = finger(record, position)["gate_nm"]
    shapes = top.shapes(layout.layer(*LAYERS["poly"]))
    for shape in list(shapes.each()):
        box = shape.bbox()
        if (box.left, box.right) == (x0, x1):
            if dx is None:
                shapes.erase(shape)
            else:
                shape.transform(db.Trans(dx, 0))
    layout.write(str(out))
    return out


def merged(out, *parts):
    """One top cell holding each GDS beside the last, as an instance."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("two_groups")
    x = 0
    for gds in parts:
        source = db.Layout()
        source.read(str(gds))
        child = layout.create_cell(source.top_cell().name + str(x))
        child.copy_tree(source.top_cell())
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, 0)))
        x += child.bbox().width() + 5000
    layout.write(str(out))
    return out


def run(module, *paths, capsys=None):
    code = module.main([str(path) for path in paths])
    return code, capsys.readouterr().out if capsys else ""


# centroid

def test_centroid_of_a_built_pair_by_hand(tmp_path, capsys):
    # pitch = L + 2 licon.11 + licon.1 = 500 + 110 + 170 = 780 nm; the first gate starts at
    # licon.5c + licon.1 + licon.11 = 285 nm, so finger n is centred at 535 + 780 n. A has fingers
    # 1, 2, 7 and 8 and B 3 to 6, both centred at 535 + 4.5 * 780 = 4045 nm, and the row's
    # 0.42 um diffusion lies from -420 to 0 nm, centred at -210 nm.
    gds, _ = built("interdigitated", tmp_path)
    code, out = run(centroid, gds, capsys=capsys)
    assert code == 0
    assert out.count("centroid (4045.0, -210.0) nm") == 2
    assert "worst offset 0.00 nm" in out


def test_centroid_one_grid_step_off_fails(tmp_path, capsys):
    gds, record = built("single_pairs", tmp_path)
    assert run(centroid, gds, capsys=capsys)[0] == 0
    # one of A's two fingers 10 nm to the right moves A's centroid by 5 nm
    shifted = edit_poly(gds, tmp_path / "shifted.gds", record, 1, dx=10)
    code, out = run(centroid, shifted, capsys=capsys)
    assert code == 1 and "FAIL centroid" in out and "offset 5.00 nm" in out


@pytest.mark.parametrize("dx, code, offset", [(5, 0, "1.25"), (10, 1, "2.50")])
def test_centroid_limit_is_half_a_grid_step(tmp_path, capsys, dx, code, offset):
    gds, record = built("interdigitated", tmp_path)
    shifted = edit_poly(gds, tmp_path / "shifted.gds", record, 1, dx=dx)
    result, out = run(centroid, shifted, capsys=capsys)
    assert result == code and f"worst offset {offset} nm" in out


@pytest.mark.parametrize("shift_first", [True, False])
def test_centroid_reports_the_worse_of_two_groups(tmp_path, capsys, shift_first):
    first, record = built("single_pairs", tmp_path / "first")
    second, _ = built("single_pairs_other", tmp_path / "second")
    # one group 2.5 nm off (one of B's two fingers moved by 5 nm), the other 5 nm (one of A's by 10 nm)
    small = edit_poly(first if shift_first else second, tmp_path / "small.gds", record, 2, dx=5)
    large = edit_poly(second if shift_first else first, tmp_path / "large.gds", record, 1, dx=10)
    parts = (small, large) if shift_first else (large, small)
    code, out = run(centroid, merged(tmp_path / "both.gds", *parts), capsys=capsys)
    large_net = "T" if shift_first else "S"
    large_group = 2 if shift_first else 1
    assert code == 1
    assert f"worst offset 5.00 nm in group {large_group}" in out
    assert f".{large_net}, offset 5.00 nm, FAIL" in out
    assert "offset 2.50 nm, FAIL" in out


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_group_offset_is_the_largest_distance(order):
    def device(x):
        return centroid.Device([Finger(x, 0, x + 500, 420, 420, 500, "NMOS", "G", ("S", "D"), "B", 1, (2, 3))])

    places = [0, 6, 20]
    group = centroid.Group([device(places[n]) for n in order], ["S"])
    assert group.offset == 20


def test_ratioed_mirror_centroids_coincide(tmp_path, capsys):
    gds, record = built("mirror_8_9", tmp_path)
    code, out = run(centroid, gds, capsys=capsys)
    assert code == 0 and "16 fingers" in out and "18 fingers" in out
    assert "offset 0.00 nm, pass" in out


def test_centroid_fails_without_a_matched_group(tmp_path, capsys):
    paths = write_cell(ROOT / "cells" / "nfet_load.toml", tmp_path)
    code, out = run(centroid, paths["gds"], capsys=capsys)
    assert code == 1 and "no matched group of two or more devices" in out


@pytest.mark.parametrize("module", [centroid, neighbours])
def test_missing_gds_fails(tmp_path, capsys, module):
    code, out = run(module, tmp_path / "nothing.gds", capsys=capsys)
    assert code == 1 and "no such file" in out and "FAIL" in out


@pytest.mark.parametrize("module", [centroid, neighbours])
def test_garbled_gds_fails(tmp_path, capsys, module):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07" + bytes(range(256)) * 4)
    code, out = run(module, garbled, capsys=capsys)
    assert code == 1 and "FAIL" in out


@pytest.mark.parametrize("module", [centroid, neighbours])
def test_one_failing_cell_fails_the_run(tmp_path, capsys, module):
    gds, _ = built("interdigitated", tmp_path)
    code, out = run(module, gds, tmp_path / "nothing.gds", capsys=capsys)
    assert code == 1 and out.startswith("pass")


# neighbours

def test_neighbour_pitch_by_hand(tmp_path, capsys):
    # the row pitch is L + 2 licon.11 + licon.1 = 500 + 110 + 170 = 780 nm
    gds, _ = built("interdigitated", tmp_path)
    code, out = run(neighbours, gds, capsys=capsys)
    assert code == 0 and "10 fingers, pitch 780 nm" in out and "8 active fingers in 1 rows, 0 without" in out


@pytest.mark.parametrize("position, side", [(0, "left"), (9, "right")])
def test_missing_end_dummy_fails(tmp_path, capsys, position, side):
    gds, record = built("interdigitated", tmp_path)
    cut = edit_poly(gds, tmp_path / "cut.gds", record, position)
    code, out = run(neighbours, cut, capsys=capsys)
    assert code == 1 and f"has no finger on its {side}" in out and "1 without a neighbour" in out


def test_array_without_end_dummies_fails(tmp_path, capsys):
    paths = write_cell(ROOT / "cells" / "nfet_load.toml", tmp_path)
    code, out = run(neighbours, paths["gds"], capsys=capsys)
    assert code == 1
    assert "no finger on its left" in out and "no finger on its right" in out


@pytest.mark.parametrize("position, dx, side", [(9, 10, "right"), (0, -10, "left")])
def test_dummy_off_the_pitch_fails(tmp_path, capsys, position, dx, side):
    gds, record = built("interdigitated", tmp_path)
    moved = edit_poly(gds, tmp_path / "moved.gds", record, position, dx=dx)
    code, out = run(neighbours, moved, capsys=capsys)
    assert code == 1 and f"has no finger on its {side} at the row pitch of 780 nm" in out


@pytest.mark.parametrize("spec_path", ARRAYS, ids=lambda path: path.stem)
def test_array_cells_pass_both_checks(spec_path, tmp_path, capsys):
    gds = write_cell(spec_path, tmp_path)["gds"]
    assert run(centroid, gds, capsys=capsys)[0] == 0
    assert run(neighbours, gds, capsys=capsys)[0] == 0
