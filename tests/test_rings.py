import json
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from wurlay import array, rings as drawer
from wurlay.cell import write_cell
from wurlay.checks import rings
from wurlay.geometry import Box, Drawing
from wurlay.mos import draw_cell
from wurlay.spec import MosSpec, SpecError, mos_spec
from wurlay.tech import LAYERS, RULES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
PLANTED = sorted(CASES.glob("*.toml"))
RING_SWEEP = sorted((ROOT / "tests" / "cases" / "ring_sweep").glob("*.toml"))
RINGED = [ROOT / "cells" / f"{name}.toml" for name in ("nfet_load", "pfet_pair", "input_pair", "stage_loads",
                                                       "tail_mirror")]
OTHER = {"nsdm": "psdm", "psdm": "nsdm"}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def shapes(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


def put(layout, cell, name, region):
    """Replaces a layer of the cell with region."""
    cell.shapes(layer(layout, name)).clear()
    cell.shapes(layer(layout, name)).insert(region.merged())


def area(box):
    return db.Region(db.Box(box.x0, box.y0, box.x1, box.y1))


def side_band(outer, hole, side, length):
    """A band across one side of the ring, length long, at the side's middle."""
    x, y = (hole.x0 + hole.x1) // 10 * 5, (hole.y0 + hole.y1) // 10 * 5
    return {"left": Box(outer.x0, y, hole.x0, y + length), "right": Box(hole.x1, y, outer.x1, y + length),
            "bottom": Box(x, outer.y0, x + length, hole.y0), "top": Box(x, hole.y1, x + length, outer.y1)}[side]


def plant(gds, record, edits, out):
    """The built GDS with the case's edits made to its first ring, written to out."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    ring = record["rings"][0]
    kind = ring["kind"]
    outer, hole = Box(*ring["outer_nm"]), Box(*ring["hole_nm"])
    implant = drawer.IMPLANT[kind]

    for edit in edits:
        if "cut" in edit:
            band = side_band(outer, hole, edit["cut"], round(edit["length"] * 1000))
            put(layout, top, "tap", shapes(layout, top, "tap") - area(band))
        elif "bar" in edit:
            rows = sorted(shapes(layout, top, "diff").merged().each(), key=lambda polygon: -polygon.bbox().top)
            middle = (rows[0].bbox().bottom + rows[1].bbox().top) // 10 * 5
            bar = Box(hole.x0, middle - drawer.TAP // 2, hole.x1, middle + drawer.TAP // 2)
            put(layout, top, "tap", shapes(layout, top, "tap") + area(bar))
            put(layout, top, implant, shapes(layout, top, implant) + area(bar.grown(RULES["nsd.5a"])))
        elif "stray" in edit:
            spec = MosSpec("stray", record["device"], 420, 500, 1, body_tap=False)
            stray, _, _ = draw_cell(layout, spec)
            top.insert(db.CellInstArray(stray.cell_index(), db.Trans(outer.x1 + 1000, 0)))
        elif "squeeze" in edit:
            diffusion = shapes(layout, top, "diff").bbox()
            step = round(edit["overlap"] * 1000)
            if edit["squeeze"] == "left":
                old = Box(outer.x0, hole.y0, hole.x0, hole.y1)
                new = Box(diffusion.left + step - drawer.TAP, hole.y0, diffusion.left + step, hole.y1)
            else:
                old = Box(hole.x1, hole.y0, outer.x1, hole.y1)
                new = Box(diffusion.right - step, hole.y0, diffusion.right - step + drawer.TAP, hole.y1)
            put(layout, top, "tap", shapes(layout, top, "tap") - area(old) + area(new))
            put(layout, top, implant, shapes(layout, top, implant) + area(new.grown(RULES["nsd.5a"])))
            # the group's own implant gives way to the tap, but not over its diffusion
            beside = area(new) - shapes(layout, top, "diff")
            put(layout, top, OTHER[implant], shapes(layout, top, OTHER[implant]) - beside)
        elif "swap" in edit:
            band = area(outer.grown(RULES["nsd.5a"])) - area(hole.grown(-RULES["nsd.5a"]))
            put(layout, top, implant, shapes(layout, top, implant) - band)
            put(layout, top, OTHER[implant], shapes(layout, top, OTHER[implant]) + band)
            if kind == "ptap":
                well = area(outer.grown(RULES["difftap.19"])) - area(hole)
                put(layout, top, "nwell", shapes(layout, top, "nwell") + well)
            else:
                put(layout, top, "nwell", shapes(layout, top, "nwell") & area(hole))
        elif "outer" in edit:
            box = top.bbox()
            around = Box(box.left, box.bottom, box.right, box.top).grown(1000)
            added = drawer.draw_ring(Drawing(layout, top), edit["outer"], edit["net"], around)
            if edit["outer"] == "ntap":
                well = area(added.outer.grown(RULES["difftap.19"])) - area(added.hole)
                put(layout, top, "nwell", shapes(layout, top, "nwell") + well)
        elif "unlabel" in edit:
            top.shapes(layer(layout, "met1.label")).clear()
        else:
            raise ValueError(f"unknown edit {edit}")
    layout.write(str(out))
    return out


def run(path, capsys):
    code = rings.main([str(path)])
    return code, capsys.readouterr().out


# planted cases

@pytest.mark.parametrize("case", PLANTED, ids=lambda path: path.stem)
def test_planted_ring(case, tmp_path, capsys):
    table = tomllib.loads(case.read_text())
    paths = write_cell(ROOT / table["group"], tmp_path)
    record = json.loads(paths["cells"].read_text())
    planted = plant(paths["gds"], record, table.get("edit", []), tmp_path / "planted.gds")
    code, out = run(planted, capsys)
    if table["expect"] == "pass":
        assert code == 0, out
    else:
        assert code == 1, out
        # as a phrase of its own, so that "n diffusion" does not match inside "unknown diffusion"
        assert re.search(r"(^|\s)" + re.escape(table["expect"]), out, re.MULTILINE), out


def test_a_failing_report_names_the_cell_and_the_ring(tmp_path, capsys):
    # the first line of a failing report names the cell and says FAIL
    paths = write_cell(ROOT / "cells" / "nfet_load.toml", tmp_path)
    record = json.loads(paths["cells"].read_text())
    planted = plant(paths["gds"], record, [{"cut": "left", "length": 0.005}], tmp_path / "cut.gds")
    _, out = run(planted, capsys)
    assert out.splitlines()[0].startswith(f"FAIL rings {planted}: 1 of 1 ring failed")
    assert "ring 1: ptap on VSS, 0 holes, guards 0 diffusions" in out


def test_missing_gds_fails(tmp_path, capsys):
    code, out = run(tmp_path / "absent.gds", capsys)
    assert code == 1
    assert "no such file" in out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream")
    code, out = run(path, capsys)
    assert code == 1
    assert "not a readable layout" in out


def test_a_cell_with_no_tap_fails(built, capsys):
    code, out = run(built["mim_demo"]["gds"], capsys)
    assert code == 1
    assert "no tap, so no ring" in out


def test_a_body_tap_strip_is_not_a_ring(built, capsys):
    code, out = run(built["nfet_min"]["gds"], capsys)
    assert code == 1
    assert "ring 1 (ptap on B) is open" in out


# drawn rings

@pytest.mark.parametrize("path", RINGED + RING_SWEEP, ids=lambda path: path.stem)
def test_every_ringed_group_passes(tmp_path, path, capsys):
    code, out = run(write_cell(path, tmp_path)["gds"], capsys)
    assert code == 0, out


def test_hole_of_the_load_by_hand(built, capsys):
    # the diffusion spans 0 to 11.41 um across and 0 to 2 um up; the tap keeps difftap.15b (0.37 um)
    # from it on the left and right. Below, the source bus ends at -0.46 um and the ring's met1, 15 nm
    # inside its tap, keeps met1.2 from it: -0.46 - 0.14 + 0.015 = -0.585 um. Above, the gate pad ends
    # at 2.54 um, so the hole ends at 2.54 + 0.125 = 2.665 um.
    record = json.loads(built["nfet_load"]["cells"].read_text())
    assert record["rings"] == [{"kind": "ptap", "net": "VSS", "outer_nm": [-660, -875, 12070, 2955],
                                "hole_nm": [-370, -585, 11780, 2665]}]
    _, out = run(built["nfet_load"]["gds"], capsys)
    assert "ring 1: ptap on VSS, 1 hole, guards 1 diffusion, hole (-0.37, -0.585) um to (11.78, 2.665) um" in out


@pytest.mark.parametrize("name", ["ring_pfet_w1p235_l0p55_f3", "ring_nfet_rows"])
def test_the_hole_follows_the_group(tmp_path, name):
    paths = write_cell(ROOT / "tests" / "cases" / "ring_sweep" / f"{name}.toml", tmp_path)
    record = json.loads(paths["cells"].read_text())
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    diffusion = shapes(layout, layout.top_cell(), "diff").bbox()
    x0, y0, x1, y1 = record["rings"][0]["hole_nm"]
    assert x0 == diffusion.left - RULES["difftap.15b"]
    assert y0 < diffusion.bottom - RULES["difftap.15b"] and y1 > diffusion.top + RULES["difftap.15b"]
    assert x1 >= diffusion.right + RULES["difftap.15b"]


def test_odd_fingers_and_two_rows_give_different_rings(tmp_path):
    holes = []
    for name in ("ring_pfet_w1p235_l0p55_f3", "ring_nfet_rows"):
        paths = write_cell(ROOT / "tests" / "cases" / "ring_sweep" / f"{name}.toml", tmp_path / name)
        holes.append(json.loads(paths["cells"].read_text())["rings"][0]["hole_nm"])
    widths = [x1 - x0 for x0, _, x1, _ in holes]
    heights = [y1 - y0 for _, y0, _, y1 in holes]
    assert widths[0] != widths[1] and heights[0] != heights[1]


def test_a_ring_on_a_named_net_carries_its_well(tmp_path):
    paths = write_cell(ROOT / "tests" / "cases" / "ring_sweep" / "ring_pfet_w20_l0p5_f1_vbn.toml", tmp_path)
    netlist = paths["spice"].read_text()
    assert ".subckt ring_pfet_w20_l0p5_f1_vbn D G S VBN" in netlist
    assert " D G S VBN sky130_fd_pr__pfet_g5v0d10v5 " in netlist
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    tap, nwell = shapes(layout, top, "tap"), shapes(layout, top, "nwell")
    # the n-well holds the ring with difftap.19 to spare on every side
    assert (tap.sized(RULES["difftap.19"]) - nwell).is_empty()


def test_ring_sweep_configuration_lists_every_spec():
    config = tomllib.loads((ROOT / "tests" / "cases" / "ring_sweep.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(path.stem for path in RING_SWEEP)


# latch-up reach

def test_reach_by_hand():
    ring = drawer.Ring("ptap", "VSS", Box(0, 0, 40000, 40000))
    # licons sit licon.5c (60 nm) outside the hole, so the centre lies 20.06 um from every side
    assert ring.reach(Box(19000, 19000, 21000, 21000)) == 20060
    # a box against the left side is no farther than its right edge from that side
    assert ring.reach(Box(1000, 0, 2000, 40000)) == 2060


@pytest.mark.parametrize("reach, refused", [(RULES["LU.2"], False), (RULES["LU.2"] + 5, True)])
def test_latchup_reach_at_the_limit(reach, refused):
    # a square hole whose centre lies at the given reach from the licons
    half = reach - drawer.CUT_INSET
    ring = drawer.Ring("ptap", "VSS", Box(-half, -half, half, half))
    diffusion = Box(-10, -10, 10, 10)
    if refused:
        with pytest.raises(SpecError, match=r"\(-0.01, -0.01\) um reaches 15.005 um from its ring.*\(LU.2\)"):
            drawer.check_latchup(ring, [diffusion])
    else:
        drawer.check_latchup(ring, [diffusion])


def test_an_array_beyond_the_latchup_reach_is_refused(tmp_path):
    # three rows of 25 um fingers, 33 um long: the middle row's centre lies more than 15 um from every side
    row = "D" + "AABB" * 10 + "D"
    path = tmp_path / "wide.toml"
    path.write_text(f'device = "nfet_g5v0d10v5"\nw = 25\nl = 0.5\npattern = "{row}/{row}/{row}"\n'
                    '[device_map]\nA = { name = "MA", drain = "XA", gate = "G", source = "VSS" }\n'
                    'B = { name = "MB", drain = "XB", gate = "G", source = "VSS" }\n')
    with pytest.raises(SpecError, match=r"reaches .* um from its ring, more than 15 um \(LU.2\)"):
        write_cell(path, tmp_path / "build")
    assert not (tmp_path / "build").exists()


# specs

def mos_table(**extra):
    return {"device": "nfet_g5v0d10v5", "w": 1, "l": 0.5, "fingers": 2, **extra}


@pytest.mark.parametrize("ring, message", [
    ({"kind": "ntap", "net": "VSS"}, "a ntap ring cannot tie the body of nFETs, which takes a ptap ring"),
    ({"kind": "guard", "net": "VSS"}, "'guard' is not ptap or ntap"),
    ({"kind": "ptap"}, "ring.net: missing"),
    ({"kind": "ptap", "net": "VSS", "width": 1}, "ring.width: unknown key"),
    ({"kind": "ptap", "net": "1V"}, "ring.net: '1V' is not a net name"),
    ({"kind": "ptap", "net": "S"}, "ring.net: S is a port of the device"),
    ("ptap", "neither a table of kind and net nor \"none\""),
    (3, "neither a table of kind and net nor \"none\""),
])
def test_a_bad_ring_is_refused(ring, message):
    with pytest.raises(SpecError) as error:
        mos_spec(mos_table(ring=ring))
    assert message in str(error.value)


def test_a_ring_and_a_body_tap_are_refused_together():
    with pytest.raises(SpecError, match="give ring or body_tap"):
        mos_spec(mos_table(ring={"kind": "ptap", "net": "VSS"}, body_tap=False))


def test_a_ringed_device_names_its_bulk_after_the_ring():
    spec = mos_spec(mos_table(ring={"kind": "ptap", "net": "VSS"}))
    assert (spec.bulk, spec.body_tap) == ("VSS", False)
    assert mos_spec(mos_table(ring="none")).bulk == "B"


def array_table(**extra):
    return {"device": "pfet_g5v0d10v5", "w": 1, "l": 1, "pattern": "DAABBD",
            "device_map": {"A": {"name": "MA", "drain": "XA", "gate": "G", "source": "S"},
                           "B": {"name": "MB", "drain": "XB", "gate": "G", "source": "S"}}, **extra}


def test_an_array_is_always_ringed():
    spec = array.array_spec(array_table())
    assert (spec.ring.kind, spec.ring.net, spec.bulk) == ("ntap", "VDD", "VDD")
    with pytest.raises(SpecError, match="cannot be none"):
        array.array_spec(array_table(ring="none"))


def test_an_array_ring_sets_or_follows_the_bulk():
    assert array.array_spec(array_table(ring={"kind": "ntap", "net": "VBN"})).bulk == "VBN"
    assert array.array_spec(array_table(bulk="VBN", ring={"kind": "ntap"})).ring.net == "VBN"
    with pytest.raises(SpecError, match="on the bulk VBN, not VDD"):
        array.array_spec(array_table(bulk="VBN", ring={"kind": "ntap", "net": "VDD"}))
    with pytest.raises(SpecError, match="a ptap ring cannot tie the body of pFETs"):
        array.array_spec(array_table(ring={"kind": "ptap"}))
