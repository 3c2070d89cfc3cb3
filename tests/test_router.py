import json
import re
from pathlib import Path
from runpy import run_path

import klayout.db as db
import pytest

from wurlay import router
from wurlay.cell import write_cell
from wurlay.checks import extract, routes
from wurlay.router import MET1, MET2, Keepout, Pad, Placement, RouteError, Strap, read_netlist
from wurlay.spec import SpecError
from wurlay.tech import LAYERS, ROUTE_PITCH as P

ROOT = Path(__file__).resolve().parent.parent
DEMO = ROOT / "cells" / "routed" / "stage_demo.py"


def make_cell(build, name, pins, blocks=()):
    """A made-up cell of met2 pins, each labelled, and of blocking boxes given as (layer, box)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for label, (i, j) in pins.items():
        cell.shapes(layout.layer(*LAYERS["met2"])).insert(router.landing((MET2, i, j)))
        cell.shapes(layout.layer(*LAYERS["met2.label"])).insert(db.Text(label, db.Trans(i * P, j * P)))
    for layer, box in blocks:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    for kind in ("gds", "spice"):
        (build / kind).mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{name}.gds"))
    (build / "spice" / f"{name}.spice").write_text(f".subckt {name} {' '.join(pins)}\n.ends\n")


def frame(i0, j0, i1, j1, layers=("li", "met1", "met2")):
    """A closed square of metal on every routing layer, between nodes (i0, j0) and (i1, j1)."""
    outer = db.Box(i0 * P - 100, j0 * P - 100, i1 * P + 100, j1 * P + 100)
    inner = outer.enlarged(-200, -200)
    found = []
    for layer in layers:
        for box in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                    db.Box(outer.left, inner.top, outer.right, outer.top),
                    db.Box(outer.left, outer.bottom, inner.left, outer.top),
                    db.Box(inner.right, outer.bottom, outer.right, outer.top)):
            found.append((layer, box))
    return found


def write_netlist(path, text):
    path.write_text(text)
    return path


PAIR_NETS = '''ports = ["A", "B"]
pairs = [["A", "B"]]

[nets]
A = ["top/A", "bottom/A"]
B = ["top/B", "bottom/B"]
'''


def route(tmp_path, top_pins, bottom_pins, blocks=(), nets=PAIR_NETS):
    build = tmp_path / "build"
    make_cell(build, "top_pins", top_pins)
    make_cell(build, "bottom_pins", bottom_pins)
    placements = [Placement("top", "top_pins", 0, 10 * P), Placement("bottom", "bottom_pins", 0, 0)]
    if blocks:
        make_cell(build, "blocks", {}, blocks)
        (build / "spice" / "blocks.spice").write_text(".subckt blocks\n.ends\n")
        placements.append(Placement("walls", "blocks", 0, 0))
    netlist = write_netlist(tmp_path / "routed.toml", nets)
    paths = router.build("routed", placements, netlist, build)
    return json.loads(paths["cells"].read_text())["routes"], paths


# routing

def test_mirrored_pins_route_equal(tmp_path):
    found, paths = route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (0, 0), "B": (10, 0)})
    assert found["A"]["steps"] == found["B"]["steps"] == 12
    assert found["A"]["cuts"] == found["B"]["cuts"] == 2
    passed, summary, _ = routes.check_pairs(paths["gds"], [("A", "B")])
    assert passed, summary


def test_obstruction_on_one_side_is_mirrored(tmp_path):
    # a wall across A's straight way down; the mirror takes B round its image
    wall = [(layer, db.Box(-1 * P, 4 * P, 4 * P, 6 * P)) for layer in ("li", "met1", "met2")]
    found, paths = route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (0, 0), "B": (10, 0)}, wall)
    assert found["A"] == found["B"]
    assert found["A"]["steps"] > 12
    assert routes.check_pairs(paths["gds"], [("A", "B")])[0]


def test_obstruction_that_lengthens_one_side_is_refused(tmp_path):
    # the pins do not mirror, so each net takes its own way, and the wall lengthens only A's
    wall = [(layer, db.Box(-3 * P, 4 * P, 4 * P, 6 * P)) for layer in ("li", "met1", "met2")]
    with pytest.raises(RouteError, match="pair A, B: the lengths cannot be made equal"):
        route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (1, 0), "B": (10, 0)}, wall)
    assert not (tmp_path / "build" / "gds" / "routed.gds").exists()


def test_pair_whose_mirror_is_blocked_tries_both_ways(tmp_path):
    # the lower pins sit in a frame whose gaps, at columns 1 and 8, are no mirror of each other
    sides = [(-2 * P - 100, -2 * P - 100, 12 * P + 100, -2 * P + 100),
             (-2 * P - 100, -2 * P - 100, -2 * P + 100, 3 * P + 100),
             (12 * P - 100, -2 * P - 100, 12 * P + 100, 3 * P + 100)]
    sides += [(x0, 3 * P - 100, x1, 3 * P + 100)
              for x0, x1 in ((-2 * P - 100, P - 400), (P + 400, 8 * P - 400), (8 * P + 400, 12 * P + 100))]
    walls = [(layer, db.Box(*side)) for side in sides for layer in ("li", "met1", "met2")]
    with pytest.raises(RouteError, match=r"as mirror images, A: no path to bottom/A.*A takes 12 steps and 4 cuts"):
        route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (0, 0), "B": (10, 0)}, walls)


def test_unequal_pins_without_a_wall_route_equal(tmp_path):
    found, _ = route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (1, 0), "B": (10, 0)})
    assert abs(found["A"]["steps"] - found["B"]["steps"]) <= 1
    assert found["A"]["cuts"] == found["B"]["cuts"]


def test_walled_in_pin_is_a_clear_error(tmp_path):
    walls = frame(-2, -2, 2, 2)
    with pytest.raises(RouteError, match="A: no path to bottom/A"):
        route(tmp_path, {"A": (0, 0), "B": (8, 0)}, {"A": (0, 0), "B": (10, 0)}, walls,
              nets=PAIR_NETS.replace('pairs = [["A", "B"]]\n', ""))


ONE_NET = 'ports = ["A"]\n[nets]\nA = ["top/A", "bottom/A"]\n'


def keep_out(tmp_path, boxes):
    """Net A from a pin at node (0, 10) down to one at (0, 0), with keep-outs."""
    build = tmp_path / "build"
    make_cell(build, "top_pin", {"A": (0, 0)})
    make_cell(build, "bottom_pin", {"A": (0, 0)})
    placements = [Placement("top", "top_pin", 0, 10 * P), Placement("bottom", "bottom_pin", 0, 0)]
    placements += [Keepout(box) for box in boxes]
    paths = router.build("kept", placements, write_netlist(tmp_path / "kept.toml", ONE_NET), build)
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    return json.loads(paths["cells"].read_text())["routes"]["A"], layout


def test_route_goes_round_a_keep_out(tmp_path):
    straight, _ = keep_out(tmp_path, [])
    assert straight["steps"] == 10
    # the straight column and one beside it are kept out between rows 3 and 7
    found, layout = keep_out(tmp_path, [(-P - 100, 3 * P - 100, P + 100, 7 * P + 100)])
    assert found["steps"] > 10
    wires = db.Region()
    for name in ("li", "met1", "met2"):
        wires.insert(db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS[name]))))
    nodes = [(i, j) for i in (-1, 0, 1) for j in range(3, 8)]
    assert not any(wires.interacting(db.Region(db.Box(i * P - 1, j * P - 1, i * P + 1, j * P + 1))).count()
                   for i, j in nodes)


def test_keep_out_round_a_pin_leaves_it_unreachable(tmp_path):
    with pytest.raises(RouteError, match="A: no grid node on bottom/A is free to land on"):
        keep_out(tmp_path, [(-2 * P, -2 * P, 2 * P, 2 * P)])


def test_keep_out_that_is_no_box_is_refused(tmp_path):
    with pytest.raises(RouteError, match="a keep-out: .* is not a box"):
        keep_out(tmp_path, [(P, 0, 0, P)])


@pytest.mark.parametrize("order", [("top/A", "bottom/A"), ("bottom/A", "top/A")])
def test_pin_order_does_not_change_the_route(tmp_path, order):
    nets = PAIR_NETS.replace('A = ["top/A", "bottom/A"]', f'A = ["{order[0]}", "{order[1]}"]')
    found, _ = route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (0, 0), "B": (10, 0)}, nets=nets)
    assert found["A"] == {"steps": 12, "cuts": 2, "length_um": pytest.approx(12 * P / 1000)}


def test_pair_in_either_order_routes_alike(tmp_path):
    nets = PAIR_NETS.replace('pairs = [["A", "B"]]', 'pairs = [["B", "A"]]')
    found, _ = route(tmp_path, {"A": (2, 0), "B": (8, 0)}, {"A": (1, 0), "B": (10, 0)}, nets=nets)
    assert abs(found["A"]["steps"] - found["B"]["steps"]) <= 1


def test_node_beside_its_own_pin_is_blocked(tmp_path):
    # a met1 pin off the grid: the node inside it lands, the node just outside would leave a gap under met1.2
    build = tmp_path / "build"
    make_cell(build, "pad", {}, [("met1", db.Box(100, -130, 700, 130))])
    layout, top = router.assemble("routed", [Placement("p", "pad", 0, 0)], build)
    child = layout.cell("pad")
    child.shapes(layout.layer(*LAYERS["met1.label"])).insert(db.Text("A", db.Trans(400, 0)))
    points = router.find_pin(layout, [Placement("p", "pad", 0, 0)], router.Pin("p", "A"))
    grid = router.Grid(layout, top, [("A", metal, point) for metal, point in points])
    assert grid.usable("A", (MET1, 1, 0))
    assert not grid.usable("A", (MET1, 0, 0)) and not grid.usable("A", (MET1, 2, 0))
    assert not grid.usable("B", (MET1, 1, 0))
    assert grid.usable("B", (MET1, 3, 0)) and grid.usable("A", (MET2, 1, 0))


def test_landing_that_sticks_out_of_narrow_metal_is_refused():
    # a vertical met1 side as narrow as a ring's: a met1 landing is longer across it than the side is wide
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("side")
    child.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(P - 130, -5 * P, P + 130, 5 * P))
    child.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(4 * P - 200, -200, 4 * P + 200, 200))
    child.shapes(layout.layer(*LAYERS["met1.label"])).insert(db.Text("A", db.Trans(P, 0)))
    child.shapes(layout.layer(*LAYERS["met1.label"])).insert(db.Text("B", db.Trans(4 * P, 0)))
    top = layout.create_cell("routed")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    grid = router.Grid(layout, top, [("A", MET1, db.Point(P, 0)), ("B", MET1, db.Point(4 * P, 0))])
    assert not grid.landing[MET1, P, 0]
    assert not grid.usable("A", (MET1, 1, 0))
    assert grid.landing[MET1, 4 * P, 0] == [(MET1, 4, 0)] and grid.usable("B", (MET1, 4, 0))


def test_wires_keep_to_their_directions():
    grid_route = router.Route("A", {(MET2, 0, 0), (MET2, 0, 3), (MET1, 0, 3), (MET1, 4, 3)})
    grid_route.edges = {((MET2, 0, 0), (MET2, 0, 1)), ((MET2, 0, 1), (MET2, 0, 2)), ((MET2, 0, 2), (MET2, 0, 3)),
                        ((MET1, 0, 3), (MET2, 0, 3))} | {((MET1, i, 3), (MET1, i + 1, 3)) for i in range(4)}
    boxes = router.wire_boxes(grid_route)
    (met1,), (met2,) = boxes[MET1], boxes[MET2]
    assert met1.width() == 4 * P + 320 and met1.height() == 260
    assert met2.height() == 3 * P + 320 and met2.width() == 260


# the net list

GOOD = '''ports = ["OUT", "IN"]
pairs = []

[nets]
OUT = ["a/D", "b/D"]

[exported]
IN = "a/G"
'''


@pytest.mark.parametrize("text, message", [
    ("ports = [\n", "not TOML"),
    (GOOD.replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D"]'), "1 pin; a routed net joins two or more"),
    (GOOD.replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D", "a/D"]'), "1 pin"),
    (GOOD.replace("pairs = []", 'pairs = [["OUT", "OUT"]]'), "OUT is paired with itself"),
    (GOOD.replace("pairs = []", 'pairs = [["OUT", "IN"]]'), "IN is not a net of nets"),
    (GOOD.replace("pairs = []", 'pairs = ["OUT"]'), "is not a list of \\[P, N\\] pairs of nets"),
    (GOOD.replace('"a/D", "b/D"', '"a.D", "b/D"'), "'a.D' is not a pin"),
    (GOOD.replace('IN = "a/G"', 'IN = "a/D"'), "a/D is on OUT too"),
    (GOOD.replace('ports = ["OUT", "IN"]', 'ports = ["OUT", "IN", "X"]'), "X is neither a net nor exported"),
    (GOOD.replace('ports = ["OUT", "IN"]', 'ports = ["OUT"]'), "exported.IN: not in ports"),
    ("width = 2\n" + GOOD, "width: unknown key"),
    (GOOD.replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D", "b/D"]\nIN = ["a/G", "b/G"]'), "IN is a routed net"),
    (GOOD.replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D", "b/D"]\nX = ["a/S", "b/S"]\nY = ["a/B", "b/B"]')
         .replace("pairs = []", 'pairs = [["OUT", "X"], ["Y", "X"]]'), "X is in two pairs"),
    (GOOD.replace('ports = ["OUT", "IN"]', 'ports = ["OUT", "IN", "OUT"]'), "a port is listed twice"),
    (GOOD.replace('ports = ["OUT", "IN"]\n', ""), "ports: missing"),
    (GOOD.replace("pairs = []", 'pairs = []\nsupplies = { OUT = "met3" }'), "supplies.OUT: 'met3' is not one of"),
    (GOOD.replace("pairs = []", 'pairs = []\nsupplies = { VDD = "met1" }'), "supplies.VDD: not a net of nets"),
    (GOOD.replace("pairs = []", 'pairs = []\nsupplies = ["OUT"]'), "supplies: a table of supply nets"),
    (GOOD.replace("pairs = []", 'pairs = []\nsupplies = { VDD = "met1" }').replace('OUT = ["a/D", "b/D"]',
                                                                                 'OUT = ["a/D", "b/D"]\nVDD = []'),
     "nets.VDD: no pin"),
    (GOOD.replace("pairs = []", 'pairs = [["OUT", "VDD"]]\nsupplies = { VDD = "met1" }')
         .replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D", "b/D"]\nVDD = ["a/B"]'), "VDD is a supply"),
    (GOOD.replace("pairs = []", 'pairs = []\npads = ["X"]'), "pads: X is not a net of nets"),
    (GOOD.replace("pairs = []", 'pairs = []\npads = "OUT"'), "pads: a list of the nets"),
    (GOOD.replace("pairs = []", 'pairs = []\npads = ["OUT", "OUT"]'), "pads: a net is listed twice"),
    (GOOD.replace("pairs = []", 'pairs = []\npads = ["OUT"]').replace('ports = ["OUT", "IN"]', 'ports = ["IN"]')
         .replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D", "b/D"]\nX = ["a/S", "b/S"]')
         .replace('ports = ["IN"]', 'ports = ["IN", "X"]'), "pads: OUT is not in ports"),
    (GOOD.replace("pairs = []", 'pairs = []\ninternal = ["a/D"]'), "internal: a/D is on OUT too"),
    (GOOD.replace("pairs = []", 'pairs = []\ninternal = ["b/IN"]'), "b/IN's label IN is a net or a port"),
    (GOOD.replace("pairs = []", 'pairs = []\ninternal = ["a/M", "b/M"]'), "two pins are labelled M"),
    (GOOD.replace("pairs = []", 'pairs = []\ninternal = "a/M"'), "internal: a list of pins"),
])
def test_bad_netlist_is_refused(tmp_path, text, message):
    with pytest.raises(SpecError, match=message):
        read_netlist(write_netlist(tmp_path / "nets.toml", text))


def test_good_netlist_reads(tmp_path):
    netlist = read_netlist(write_netlist(tmp_path / "nets.toml", GOOD))
    assert netlist.nets == {"OUT": [router.Pin("a", "D"), router.Pin("b", "D")]}
    assert netlist.exported == {"IN": router.Pin("a", "G")} and netlist.ports == ["OUT", "IN"]


def test_supply_of_one_pin_reads(tmp_path):
    text = GOOD.replace("pairs = []", 'pairs = []\nsupplies = { VDD = "met1" }')
    text = text.replace('OUT = ["a/D", "b/D"]', 'OUT = ["a/D", "b/D"]\nVDD = ["a/B"]')
    netlist = read_netlist(write_netlist(tmp_path / "nets.toml", text))
    assert netlist.supplies == {"VDD": "met1"} and netlist.nets["VDD"] == [router.Pin("a", "B")]


def test_internal_pins_read_as_their_labels(tmp_path):
    netlist = read_netlist(write_netlist(tmp_path / "nets.toml", GOOD.replace("pairs = []",
                                                                              'pairs = []\ninternal = ["b/M"]')))
    assert netlist.internal == (router.Pin("b", "M"),)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpecError, match="no such file"):
        read_netlist(tmp_path / "none.toml")


def build_odd(tmp_path, strip_gate_pad=False):
    build = tmp_path / "build"
    write_cell(ROOT / "cells" / "nfet_odd.toml", build)
    if strip_gate_pad:
        # the nfet_odd perturbation: the met1 under the G label goes, so the label lies on li1 alone
        layout = db.Layout()
        layout.read(str(build / "gds" / "nfet_odd.gds"))
        top = layout.top_cell()
        label = next(shape.text for shape in top.each_shape(layout.layer(*LAYERS["met1.label"]))
                     if shape.text.string == "G")
        met1 = top.shapes(layout.layer(*LAYERS["met1"]))
        for shape in [shape for shape in met1.each() if shape.box.contains(label.trans.disp.to_p())]:
            met1.erase(shape)
        layout.write(str(build / "gds" / "nfet_odd.gds"))
    return build


ODD_NETS = '''ports = ["G", "D1", "S1", "B1", "D2", "S2", "B2"]

[nets]
G = ["m/G", "n/G"]

[exported]
D1 = "m/D"
S1 = "m/S"
B1 = "m/B"
D2 = "n/D"
S2 = "n/S"
B2 = "n/B"
'''


def odd_placements():
    return [Placement("m", "nfet_odd", 0, 0), Placement("n", "nfet_odd", 0, 20 * P)]


def test_label_without_metal_of_its_layer_is_refused(tmp_path):
    build = build_odd(tmp_path, strip_gate_pad=True)
    netlist = write_netlist(tmp_path / "odd.toml", ODD_NETS)
    with pytest.raises(RouteError, match=r"m/G: the label at .* has no met1 under it"):
        router.build("odd", odd_placements(), netlist, build)
    assert not (build / "gds" / "odd.gds").exists() and not (build / "spice" / "odd.spice").exists()


@pytest.mark.parametrize("change, message", [
    (("m/G", "x/G"), "x/G: no placed instance x"),
    (("n/G", "n/Q"), "n/Q: Q is not a port of nfet_odd's netlist"),
    (('S2 = "n/S"\n', ""), "n/S: on no net and not exported"),
])
def test_pin_that_no_placed_cell_has_is_refused(tmp_path, change, message):
    build = build_odd(tmp_path)
    text = ODD_NETS.replace(*change)
    if change[0] == 'S2 = "n/S"\n':
        text = text.replace('"S2", ', "")
    netlist = write_netlist(tmp_path / "odd.toml", text)
    with pytest.raises(RouteError, match=message):
        router.build("odd", odd_placements(), netlist, build)
    assert not (build / "gds" / "odd.gds").exists()


def test_label_that_the_cell_lacks_is_refused(tmp_path):
    build = tmp_path / "build"
    make_cell(build, "pins", {"A": (0, 0), "B": (4, 0)})
    (build / "spice" / "pins.spice").write_text(".subckt pins A B C\n.ends\n")
    netlist = write_netlist(tmp_path / "n.toml", 'ports = ["C"]\n[nets]\nC = ["p/C", "q/C"]\n'
                                                 '[exported]\n')
    placements = [Placement("p", "pins", 0, 0), Placement("q", "pins", 0, 10 * P)]
    with pytest.raises(RouteError, match="p/A: on no net and not exported"):
        router.build("n", placements, netlist, build)
    netlist.write_text('ports = ["A1", "A2", "B1", "B2", "C"]\n[nets]\nC = ["p/C", "q/C"]\n'
                       '[exported]\nA1 = "p/A"\nA2 = "q/A"\nB1 = "p/B"\nB2 = "q/B"\n')
    with pytest.raises(RouteError, match="p/C: pins has no label C"):
        router.build("n", placements, netlist, build)


def test_two_nets_on_one_polygon_are_refused(tmp_path):
    build = tmp_path / "build"
    make_cell(build, "pins", {"A": (0, 0), "B": (4, 0)}, [("met2", db.Box(0, -130, 4 * P, 130))])
    netlist = write_netlist(tmp_path / "n.toml", PAIR_NETS.replace("top/", "p/").replace("bottom/", "q/"))
    placements = [Placement("p", "pins", 0, 0), Placement("q", "pins", 0, 10 * P)]
    with pytest.raises(RouteError, match="A and B are joined by met2 of the placed cells"):
        router.build("n", placements, netlist, build)


def test_pin_on_met4_alone_is_refused(tmp_path):
    build = tmp_path / "build"
    make_cell(build, "top_pins", {"B": (0, 0)}, [("met4", db.Box(-500, -500, 500, 500))])
    layout = db.Layout()
    layout.read(str(build / "gds" / "top_pins.gds"))
    layout.top_cell().shapes(layout.layer(*LAYERS["met4.label"])).insert(db.Text("A", db.Trans(0, 0)))
    layout.write(str(build / "gds" / "top_pins.gds"))
    (build / "spice" / "top_pins.spice").write_text(".subckt top_pins A B\n.ends\n")
    make_cell(build, "bottom_pins", {"A": (0, 0), "B": (10, 0)})
    placements = [Placement("top", "top_pins", 0, 10 * P), Placement("bottom", "bottom_pins", 0, 0)]
    netlist = write_netlist(tmp_path / "n.toml", PAIR_NETS)
    with pytest.raises(RouteError, match="top/A: labelled only on met4, which the router does not use"):
        router.build("n", placements, netlist, build)


@pytest.mark.parametrize("placements, message", [
    ([Placement("m", "nfet_odd", 0, 0), Placement("m", "nfet_odd", 0, 20 * P)], "two placements have one name"),
    ([Placement("m", "nfet_odd", 5, 0), Placement("n", "nfet_odd", 0, 20 * P)], "off the 460 nm grid"),
])
def test_bad_placement_is_refused(tmp_path, placements, message):
    build = build_odd(tmp_path)
    netlist = write_netlist(tmp_path / "odd.toml", ODD_NETS)
    with pytest.raises(RouteError, match=message):
        router.build("odd", placements, netlist, build)


# the demonstration stage

def test_demo_stage_routes_its_outputs_alike(tmp_path):
    build = tmp_path / "build"
    for cell in ("input_pair", "load_pair"):
        write_cell(ROOT / "cells" / f"{cell}.toml", build)
    placements = run_path(str(DEMO))["placements"](build)
    paths = router.build("stage_demo", placements, DEMO.with_suffix(".toml"), build)
    record = json.loads(paths["cells"].read_text())
    passed, summary, lines = routes.check_pairs(paths["gds"], [("OUTP", "OUTN")])
    assert passed, summary
    wiring = routes.measure(paths["gds"], ["OUTP", "OUTN"])
    for net in ("OUTP", "OUTN"):
        # the check reads the same length from the GDS that the router counted in steps
        assert wiring[net].length == record["routes"][net]["steps"] * P
        assert wiring[net].cuts == record["routes"][net]["cuts"]
    spice = paths["spice"].read_text()
    assert "Xpair OUTN OUTP INP INN TAIL VDD input_pair" in spice
    assert "Xloads OUTN OUTP VBN VSS load_pair" in spice


@pytest.mark.parametrize("case, pins", [("field", "field_pins"), ("pairs_field", "pairs_pins")])
def test_field_routes_join_every_pin_and_short_none(tmp_path, case, pins):
    bench = run_path(str(ROOT / "bench" / "route_benchmark.py"))
    build = tmp_path / "field"
    placements, netlist = bench[case](build)
    paths = router.build("field", placements, netlist, build)
    nets = read_netlist(netlist).nets

    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    l2n, layers = extract.stack(layout, top, ("li", "mcon", "met1", "via", "met2"))
    l2n.extract_netlist()

    points = {}
    child = layout.cell(pins)
    for layer in ("met1", "met2"):
        for shape in child.each_shape(layout.layer(*LAYERS[f"{layer}.label"])):
            points[shape.text.string] = layer, shape.text.trans.disp.to_p()
    found = {}
    for net, members in nets.items():
        ids = set()
        for pin in members:
            layer, point = points[pin.label]
            probed = l2n.probe_net(layers[layer], db.DPoint(point.x / 1000, point.y / 1000))
            assert probed is not None, f"{pin}: no net"
            ids.add(probed.cluster_id)
        assert len(ids) == 1, f"{net}: its pins are on {len(ids)} nets"
        found[net] = ids.pop()
    assert len(set(found.values())) == len(found), "two nets are shorted"


@pytest.mark.parametrize("above, y", [(True, 7360), (False, -5980)])
def test_stacked_centres_a_cell_on_the_grid_clear_of_the_other(tmp_path, above, y):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "low.json").write_text('{"bbox_nm": [0, 0, 10000, 4000]}')
    (tmp_path / "cells" / "high.json").write_text('{"bbox_nm": [-100, -200, 3900, 2800]}')
    x, found = router.stacked("low", "high", 3000, tmp_path, above)
    # centres 5000 and 1900 nm apart by 3100 nm, the nearest grid column is 3220 nm
    assert (x, found) == (3220, y)
    assert x % router.ROUTE_PITCH == 0 and found % router.ROUTE_PITCH == 0


# stubs that even a pair routed side by side

DUO_NETS = '''ports = ["A", "B"]
pairs = [["A", "B"]]

[nets]
A = [{a}]
B = [{b}]
'''


def route_duos(tmp_path, spots, blocks=()):
    """A pair joined across cells of two neighbouring met2 pins, A left of B, each cell at a node of spots."""
    build = tmp_path / "build"
    make_cell(build, "duo", {"A": (0, 0), "B": (1, 0)})
    names = [f"c{number}" for number in range(len(spots))]
    placements = [Placement(name, "duo", i * P, j * P) for name, (i, j) in zip(names, spots)]
    if blocks:
        make_cell(build, "walls", {}, blocks)
        placements.append(Placement("walls", "walls", 0, 0))
    nets = DUO_NETS.format(a=", ".join(f'"{name}/A"' for name in names), b=", ".join(f'"{name}/B"' for name in names))
    paths = router.build("duos", placements, write_netlist(tmp_path / "duos.toml", nets), build)
    return json.loads(paths["cells"].read_text()), paths


# placements whose side-by-side routes come out unequal with equal cuts, and the stub that evens them
@pytest.mark.parametrize("spots, net, steps", [
    ([(15, 0), (12, 13), (19, 0)], "A", 3),
    ([(8, 19), (1, 18), (21, 5), (13, 20)], "B", 2),
])
def test_pair_off_any_axis_is_evened_by_a_stub(tmp_path, monkeypatch, spots, net, steps):
    record, paths = route_duos(tmp_path, spots)
    assert record["detours"][net]["steps"] == steps
    assert record["routes"]["A"]["steps"] == record["routes"]["B"]["steps"]
    assert record["routes"]["A"]["cuts"] == record["routes"]["B"]["cuts"]
    passed, summary, _ = routes.check_pairs(paths["gds"], [("A", "B")])
    assert passed, summary
    wiring = routes.measure(paths["gds"], ["A", "B"])
    assert wiring["A"].length == wiring["B"].length == record["routes"]["A"]["steps"] * P

    # without stubs the same pair is refused
    monkeypatch.setattr(router, "lengthen", lambda grid, route, missing: None)
    with pytest.raises(RouteError, match="pair A, B: the lengths cannot be made equal"):
        route_duos(tmp_path / "again", spots)


def node_wall(layer, i, j):
    return layer, db.Box(i * P - 50, j * P - 50, i * P + 50, j * P + 50)


def test_pair_that_no_stub_fits_is_refused(tmp_path):
    # A runs along met1 row 0 from column 12 to 19 and down met2 column 12 from row 13; a wall on every
    # node where a stub could leave it
    walls = [node_wall("met1", 11, 0), node_wall("met1", 20, 0)]
    walls += [node_wall("met2", i, j) for i, j in ((12, -1), (12, 14), (15, -1), (15, 1), (19, -1), (19, 1))]
    with pytest.raises(RouteError, match="no stubs of 2 steps or more fit on A's free tracks"):
        route_duos(tmp_path, [(15, 0), (12, 13), (19, 0)], walls)
    assert not (tmp_path / "build" / "gds" / "duos.gds").exists()


def test_stub_runs_on_free_nodes_of_its_own_layer(tmp_path):
    record, _ = route_duos(tmp_path, [(15, 0), (12, 13), (19, 0)])
    (stub,) = record["detours"]["A"]["stubs"]
    assert stub == {"layer": "met1", "x_nm": 12 * P, "y_nm": 0, "direction": [-1, 0], "steps": 3}


# overlaps

def test_overlapping_placements_are_refused(tmp_path):
    build = build_odd(tmp_path)
    netlist = write_netlist(tmp_path / "odd.toml", ODD_NETS)
    placements = [Placement("m", "nfet_odd", 0, 0), Placement("n", "nfet_odd", 2 * P, 0)]
    with pytest.raises(RouteError, match="m and n overlap on"):
        router.build("odd", placements, netlist, build)
    assert not (build / "gds" / "odd.gds").exists()


def test_cells_that_only_touch_are_refused(tmp_path):
    build = tmp_path / "build"
    make_cell(build, "pad", {"A": (0, 0)}, [("met1", db.Box(0, 0, P, P))])
    nets = write_netlist(tmp_path / "n.toml", 'ports = ["A"]\n[nets]\nA = ["p/A", "q/A"]\n')
    with pytest.raises(RouteError, match="p and q overlap on met1"):
        router.build("n", [Placement("p", "pad", 0, 0), Placement("q", "pad", P, 0)], nets, build)
    paths = router.build("n", [Placement("p", "pad", 0, 0), Placement("q", "pad", 3 * P, 0)], nets, build)
    assert paths["gds"].exists()


# supplies

SUPPLY_NETS = '''ports = ["A", "VDD"]
supplies = {{ VDD = "met1" }}

[nets]
A = ["p/A", "q/A"]
VDD = [{pins}]
'''


def strapped(tmp_path, straps, pins='"p/VDD", "q/VDD"', extra=()):
    """Two cells of a met2 pin A and a met1 bar VDD, ten rows apart, and the given straps."""
    build = tmp_path / "build"
    make_cell(build, "bar", {"A": (0, 0)}, [("met1", db.Box(-2 * P, 3 * P - 130, 2 * P, 3 * P + 130))] + list(extra))
    layout = db.Layout()
    layout.read(str(build / "gds" / "bar.gds"))
    layout.top_cell().shapes(layout.layer(*LAYERS["met1.label"])).insert(db.Text("VDD", db.Trans(0, 3 * P)))
    layout.write(str(build / "gds" / "bar.gds"))
    (build / "spice" / "bar.spice").write_text(".subckt bar A VDD\n.ends\n")
    placements = [Placement("p", "bar", 0, 0), Placement("q", "bar", 10 * P, 0)] + list(straps)
    netlist = write_netlist(tmp_path / "n.toml", SUPPLY_NETS.format(pins=pins))
    return router.build("n", placements, netlist, build)


def test_supply_pins_are_joined_by_their_strap_and_not_routed(tmp_path):
    paths = strapped(tmp_path, [Strap("VDD", "met1", (0, 3 * P - 130, 10 * P, 3 * P + 130))])
    record = json.loads(paths["cells"].read_text())
    assert set(record["routes"]) == {"A"}
    assert record["straps"] == [{"net": "VDD", "layer": "met1", "box_nm": [0, 3 * P - 130, 10 * P, 3 * P + 130]}]
    assert "Xp A VDD bar" in paths["spice"].read_text() and "Xq A VDD bar" in paths["spice"].read_text()

    # A cannot cross the strap on met1, so it runs on met2 over it
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    l2n, layers = extract.stack(layout, top, ("li", "mcon", "met1", "via", "met2"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("n")
    assert circuit.net_by_name("VDD") is not None and circuit.net_by_name("A") is not None
    assert circuit.net_by_name("VDD").cluster_id != circuit.net_by_name("A").cluster_id


def test_strap_with_a_via_joins_its_pieces(tmp_path):
    straps = [Strap("VDD", "met1", (0, 3 * P - 130, 2 * P, 3 * P + 130)),
              Strap("VDD", "met1", (8 * P, 3 * P - 130, 10 * P, 3 * P + 130)),
              Strap("VDD", "met2", (2 * P - 245, 3 * P - 245, 8 * P + 245, 3 * P + 245))]
    straps += router.strap_via("VDD", 2 * P, 3 * P) + router.strap_via("VDD", 8 * P, 3 * P)
    paths = strapped(tmp_path, straps)

    layout = db.Layout()
    layout.read(str(paths["gds"]))
    l2n, layers = extract.stack(layout, layout.top_cell(), ("li", "mcon", "met1", "via", "met2"))
    l2n.extract_netlist()
    bars = {l2n.probe_net(layers["met1"], db.DPoint(x / 1000, 3 * P / 1000)).cluster_id for x in (0, 10 * P)}
    pins = {l2n.probe_net(layers["met2"], db.DPoint(x / 1000, 0)).cluster_id for x in (0, 10 * P)}
    assert len(bars) == 1 and len(pins) == 1 and bars != pins


@pytest.mark.parametrize("straps, message", [
    ([Strap("VDD", "met1", (0, 3 * P - 130, 4 * P, 3 * P + 130))], "q/VDD does not touch VDD's strap"),
    ([Strap("VDD", "met2", (0, 3 * P - 130, 10 * P, 3 * P + 130))], "VDD: no strap on met1"),
    ([Strap("VDD", "met1", (0, 3 * P - 130, 10 * P, 3 * P + 130)), Strap("VSS", "met1", (0, 0, P, P))],
     "a strap on VSS, which is not a supply"),
    ([Strap("VDD", "met3", (0, 3 * P - 130, 10 * P, 3 * P + 130))], "'met3' is not one of"),
    ([Strap("VDD", "met1", (10 * P, 3 * P - 130, 0, 3 * P + 130))], "is not a box"),
    ([Strap("VDD", "met1", (0, 3 * P - 130, 10 * P, 3 * P + 130)),
      Strap("VDD", "met1", (0, 3 * P, 260, 5 * P + 100))],
     r"VDD's strap touches met1 of p at \(.*\), unlabelled metal, which is no VDD pin"),
    ([Strap("VDD", "met1", (0, 3 * P - 130, 3 * P, 3 * P + 130)),
      Strap("VDD", "met1", (7 * P, 3 * P - 130, 10 * P, 3 * P + 130))], "VDD's strap is 2 pieces"),
    ([Strap("VDD", "met1", (0, 3 * P - 130, 10 * P, 3 * P + 130)), Strap("VDD", "via", (0, 0, 150, 150))],
     "the via at .* is not covered by the strap's met1"),
    ("not a list", "something other than a Placement, a Strap, a Pad or a Keepout"),
])
def test_bad_strap_is_refused(tmp_path, straps, message):
    with pytest.raises(RouteError, match=message):
        strapped(tmp_path, straps if isinstance(straps, list) else [straps],
                 extra=[("met1", db.Box(0, 5 * P, P, 5 * P + 260))])
    assert not (tmp_path / "build" / "gds" / "n.gds").exists()


def test_supply_pin_on_another_layer_is_named(tmp_path):
    # a met2 pad labelled VDD on q; the strap is met1, so the pad does not touch it
    straps = [Strap("VDD", "met1", (0, 3 * P - 130, 10 * P, 3 * P + 130))]
    build = tmp_path / "build"
    strapped(tmp_path, straps)
    make_cell(build, "pad", {"A": (0, 0), "VDD": (0, 3)})
    netlist = write_netlist(tmp_path / "n.toml", SUPPLY_NETS.format(pins='"p/VDD", "q/VDD"'))
    placements = [Placement("p", "bar", 0, 0), Placement("q", "pad", 10 * P, 0)] + straps
    with pytest.raises(RouteError, match=r"q/VDD does not touch VDD's strap \(the pin is labelled on met2\)"):
        router.build("n", placements, netlist, build)


def test_straps_of_two_supplies_that_touch_are_refused(tmp_path):
    build = tmp_path / "build"
    make_cell(build, "pins", {"A": (0, 0), "VDD": (0, 4), "VSS": (0, -4)})
    netlist = write_netlist(tmp_path / "n.toml", 'ports = ["A"]\nsupplies = { VDD = "met2", VSS = "met2" }\n'
                                                 '[nets]\nA = ["p/A", "q/A"]\nVDD = ["p/VDD", "q/VDD"]\n'
                                                 'VSS = ["p/VSS", "q/VSS"]\n')
    placements = [Placement("p", "pins", 0, 0), Placement("q", "pins", 10 * P, 0),
                  Strap("VDD", "met2", (0, 4 * P - 100, 10 * P, 4 * P + 100)),
                  Strap("VSS", "met2", (0, -4 * P - 100, 10 * P, -4 * P + 100)),
                  Strap("VSS", "met2", (5 * P, -4 * P, 5 * P + 200, 4 * P))]
    with pytest.raises(RouteError, match="the straps of VDD and VSS touch on met2"):
        router.build("n", placements, netlist, build)


def test_strap_over_another_nets_pin_is_refused(tmp_path):
    with pytest.raises(RouteError, match=r"VDD's strap touches met2 of p at \(.*\), pin p/A, which is no VDD pin"):
        strapped(tmp_path, [Strap("VDD", "met1", (0, 3 * P - 130, 10 * P, 3 * P + 130)),
                            Strap("VDD", "met2", (-200, -200, 200, 3 * P + 130))] + router.strap_via("VDD", 0, 3 * P))


PAIR_SUPPLY_NETS = '''ports = ["OUTP", "OUTN", "VDD"]
supplies = { VDD = "met2" }

[nets]
OUTP = ["pair/OUTP", "load/OUTP"]
OUTN = ["pair/OUTN", "load/OUTN"]
VDD = ["pair/VDD", "load/VDD"]
'''


def strapped_pair(tmp_path, straps, blocks=()):
    """Two cells of met2 pins OUTP, OUTN and VDD, ten rows apart, VDD strapped on met2 along row 4 and by the
    given boxes."""
    build = tmp_path / "build"
    make_cell(build, "diff", {"OUTP": (0, 0), "OUTN": (4, 0), "VDD": (2, 4)}, blocks)
    netlist = write_netlist(tmp_path / "n.toml", PAIR_SUPPLY_NETS)
    placements = [Placement("pair", "diff", 0, 0), Placement("load", "diff", 10 * P, 0),
                  Strap("VDD", "met2", (2 * P - 100, 4 * P - 100, 12 * P + 100, 4 * P + 100))] + list(straps)
    return router.build("n", placements, netlist, build)


def test_strap_over_a_signal_pin_names_the_pin(tmp_path):
    strapped_pair(tmp_path, [])
    landing = re.escape(str(router.landing((MET2, 4, 0))))
    with pytest.raises(RouteError, match=f"VDD's strap touches met2 of pair at {landing}, pin pair/OUTN, which is no "
                                         "VDD pin"):
        strapped_pair(tmp_path, [Strap("VDD", "met2", (4 * P - 100, 0, 4 * P + 100, 4 * P))])
    with pytest.raises(RouteError, match="pin load/OUTP, which is no VDD pin"):
        strapped_pair(tmp_path, [Strap("VDD", "met2", (10 * P - 100, 0, 10 * P + 100, 4 * P))])


def test_strap_over_metal_of_two_labels_names_both(tmp_path):
    # OUTP's and OUTN's pins joined by a met2 bar, which the router would refuse later as a short
    with pytest.raises(RouteError, match="pin pair/OUTN, pair/OUTP, which is no VDD pin"):
        strapped_pair(tmp_path, [Strap("VDD", "met2", (4 * P - 100, 0, 4 * P + 100, 4 * P))],
                      [("met2", db.Box(0, -100, 4 * P, 100))])


def test_strap_over_unlabelled_metal_says_it_is_no_pin(tmp_path):
    with pytest.raises(RouteError, match=r"VDD's strap touches met2 of load at \(.*\), unlabelled metal, which is "
                                         r"no VDD pin"):
        strapped_pair(tmp_path, [Strap("VDD", "met2", (8 * P - 100, 0, 8 * P + 100, 4 * P))],
                      [("met2", db.Box(-2 * P - 100, P, -2 * P + 100, 3 * P))])


# pads of the routed cell

PAD_NETS = '''ports = ["A", "VDD"]
pads = ["A", "VDD"]
supplies = {{ VDD = "met1" }}

[nets]
A = ["p/A", "q/A"]
VDD = [{pins}]
'''
VDD_STRAP = Strap("VDD", "met1", (0, 3 * P - 130, 14 * P, 3 * P + 130))


def padded(tmp_path, pads, straps=(VDD_STRAP,), pins='"p/VDD", "q/VDD"'):
    """The two bar cells of strapped, with net A from p's pin to a pad and the given pads and straps."""
    build = tmp_path / "build"
    strapped(tmp_path, [VDD_STRAP])
    netlist = write_netlist(tmp_path / "pads.toml", PAD_NETS.format(pins=pins))
    placements = [Placement("p", "bar", 0, 0), Placement("q", "bar", 10 * P, 0)] + list(straps) + list(pads)
    return router.build("pads", placements, netlist, build)


A_PAD = Pad("A", "met2", (5 * P - 130, -8 * P - 500, 5 * P + 130, -8 * P + 500))
VDD_PAD = Pad("VDD", "met1", (14 * P, 3 * P - 130, 16 * P, 3 * P + 130))


def test_pad_is_reached_as_a_pin_and_carries_the_label(tmp_path):
    paths = padded(tmp_path, [A_PAD, VDD_PAD])
    record = json.loads(paths["cells"].read_text())
    assert set(record["routes"]) == {"A"} and record["pads"][0]["net"] == "A"

    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    labels = {}
    for name in ("met1.label", "met2.label"):
        for shape in top.shapes(layout.layer(*LAYERS[name])).each():
            labels.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y))
    # A is labelled on its pad alone, and VDD on its strap and its pad
    assert labels["A"] == [(5 * P, -8 * P)]
    assert len(labels["VDD"]) == 2
    l2n, layers = extract.stack(layout, top, ("li", "mcon", "met1", "via", "met2"))
    l2n.extract_netlist()
    pad = l2n.probe_net(layers["met2"], db.DPoint(5 * P / 1000, -8 * P / 1000))
    pin = l2n.probe_net(layers["met2"], db.DPoint(0, 0))
    assert pad.cluster_id == pin.cluster_id
    assert "Xp A VDD bar" in paths["spice"].read_text()


@pytest.mark.parametrize("pads, straps, message", [
    ([VDD_PAD], (VDD_STRAP,), "pads: A has no pad"),
    ([A_PAD, VDD_PAD, Pad("B", "met2", (0, -20 * P, 260, -19 * P))], (VDD_STRAP,),
     "a pad on B, which the net list does not name under pads"),
    ([A_PAD, Pad("VDD", "met3", (14 * P, 3 * P - 130, 16 * P, 3 * P + 130))], (VDD_STRAP,), "VDD's pad: 'met3' is not"),
    ([Pad("A", "met2", (5 * P, 0, 0, 1)), VDD_PAD], (VDD_STRAP,), "A's pad: .* is not a box"),
    ([Pad("A", "met2", (-130, -500, 130, 500)), VDD_PAD], (VDD_STRAP,), "A's pad touches met2 of p"),
    ([A_PAD, VDD_PAD, Pad("VDD", "met2", (5 * P - 130, -8 * P + 500, 5 * P + 130, -5 * P))], (VDD_STRAP,),
     "A's pad touches VDD's pad"),
    ([A_PAD, Pad("VDD", "met1", (16 * P, 3 * P - 130, 18 * P, 3 * P + 130))], (VDD_STRAP,),
     "VDD's pad does not touch VDD's strap"),
    ([A_PAD, VDD_PAD], (VDD_STRAP, Strap("VDD", "met2", (5 * P - 130, -8 * P, 5 * P + 130, 3 * P)))
     + tuple(router.strap_via("VDD", 5 * P, 3 * P)), "VDD's strap touches A's pad"),
])
def test_bad_pad_is_refused(tmp_path, pads, straps, message):
    with pytest.raises(RouteError, match=message):
        padded(tmp_path, pads, straps)
    assert not (tmp_path / "build" / "gds" / "pads.gds").exists()


def test_internal_pin_takes_its_label_as_net(tmp_path):
    build = tmp_path / "build"
    make_cell(build, "stack", {"A": (0, 0), "M": (4, 0)})
    make_cell(build, "end", {"A": (0, 0)})
    placements = [Placement("p", "stack", 0, 0), Placement("q", "end", 10 * P, 0)]
    netlist = write_netlist(tmp_path / "n.toml", 'ports = ["A"]\ninternal = ["p/M"]\n[nets]\nA = ["p/A", "q/A"]\n')
    paths = router.build("n", placements, netlist, build)
    assert "Xp A M stack" in paths["spice"].read_text()
    assert set(json.loads(paths["cells"].read_text())["routes"]) == {"A"}

    netlist.write_text('ports = ["A"]\ninternal = ["q/M"]\n[nets]\nA = ["p/A", "q/A"]\n')
    with pytest.raises(RouteError, match="q/M: M is not a port of end's netlist"):
        router.build("n", placements, netlist, build)
    netlist.write_text('ports = ["A"]\n[nets]\nA = ["p/A", "q/A"]\n')
    with pytest.raises(RouteError, match="p/M: on no net and not exported"):
        router.build("n", placements, netlist, build)


# the routed demonstration cells with supplies

def build_routed(tmp_path, name, cells):
    build = tmp_path / "build"
    for cell in cells:
        write_cell(ROOT / "cells" / f"{cell}.toml", build)
    script = ROOT / "cells" / "routed" / f"{name}.py"
    paths = router.build(name, run_path(str(script))["placements"](build), script.with_suffix(".toml"), build)
    return json.loads(paths["cells"].read_text()), paths


def test_three_pairs_on_one_vdd_strap(tmp_path):
    record, paths = build_routed(tmp_path, "supply_demo", ("input_pair", "load_pair"))
    assert sorted(record["routes"]) == sorted(f"OUT{side}{stage}" for side in "PN" for stage in (1, 2, 3))
    assert {strap["net"] for strap in record["straps"]} == {"VDD", "VSS"} and not record["detours"]
    spice = paths["spice"].read_text()
    for stage in (1, 2, 3):
        assert f"Xpair{stage} OUTN{stage} OUTP{stage} INP{stage} INN{stage} TAIL{stage} VDD input_pair" in spice
        assert f"Xloads{stage} OUTN{stage} OUTP{stage} VBN{stage} VSS load_pair" in spice
    passed, summary, _ = routes.check_pairs(paths["gds"], [(f"OUTP{k}", f"OUTN{k}") for k in (1, 2, 3)])
    assert passed, summary


def test_three_pin_pair_off_the_axis_takes_a_stub(tmp_path, monkeypatch):
    record, paths = build_routed(tmp_path, "branch_demo", ("input_pair", "load_pair"))
    assert record["detours"]["OUTP"]["steps"] == 3
    assert record["routes"]["OUTP"] == record["routes"]["OUTN"]
    passed, summary, _ = routes.check_pairs(paths["gds"], [("OUTP", "OUTN")])
    assert passed, summary

    monkeypatch.setattr(router, "lengthen", lambda grid, route, missing: None)
    with pytest.raises(RouteError, match="pair OUTP, OUTN: the lengths cannot be made equal"):
        build_routed(tmp_path / "again", "branch_demo", ("input_pair", "load_pair"))


def test_a_ringed_device_is_routed_from_its_met2_pins(tmp_path):
    # nfet_load at the origin and a cell of one met2 pin below and left of its ring, so that the gate's
    # route leaves the load's pin above the ring and comes round or over it
    build = tmp_path / "build"
    record = json.loads(write_cell(ROOT / "cells" / "nfet_load.toml", build)["cells"].read_text())
    make_cell(build, "pins", {"A": (0, 0)})
    placements = [Placement("load", "nfet_load", 0, 0), Placement("p", "pins", -4 * P, -6 * P)]
    nets = ('ports = ["G", "D", "S", "VSS"]\n[nets]\nG = ["load/G", "p/A"]\n'
            '[exported]\nD = "load/D"\nS = "load/S"\nVSS = "load/VSS"\n')
    paths = router.build("n", placements, write_netlist(tmp_path / "n.toml", nets), build)
    assert json.loads(paths["cells"].read_text())["routes"]["G"]["steps"] > 0
    spice = paths["spice"].read_text()
    assert "Xload D G S VSS nfet_load" in spice and "Xp G pins" in spice

    # flattened, so that every net is one of the top cell's
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.top_cell()
    top.flatten(-1, True)
    l2n, layers = extract.stack(layout, top, ("poly", "licon", "li", "mcon", "met1", "via", "met2"))
    l2n.extract_netlist()
    middle = round(record["w_um"] * 1000) // 2

    def probe(layer, x, y):
        net = l2n.probe_net(layers[layer], db.Point(x, y))
        assert net is not None, f"nothing on {layer} at ({x}, {y})"
        return net.cluster_id

    # the other cell's pin reaches every gate of the load and none of its strips or its ring
    gates = {probe("poly", sum(gate["x_nm"]) // 2, middle) for gate in record["gates"]}
    assert gates == {probe("met2", -4 * P, -6 * P)}
    strips = {probe("li", sum(strip["x_nm"]) // 2, middle) for strip in record["strips"]}
    outer = record["rings"][0]["outer_nm"]
    ring = probe("met1", (outer[0] + outer[2]) // 2, outer[1] + 145)
    assert len(strips) == 2 and gates.isdisjoint(strips | {ring})


@pytest.mark.parametrize("way, detours, kind", [
    ({"mode": "mirror"}, {}, "as before, mirror images"),
    ({"mode": "side by side", "cut_prices": [20, 20], "beside": False}, {}, "as before, side by side"),
    ({"mode": "side by side", "cut_prices": [20, 80], "beside": False}, {}, "other cut prices"),
    ({"mode": "side by side", "cut_prices": [80, 20], "beside": False}, {}, "other cut prices"),
    ({"mode": "side by side", "cut_prices": [20, 20], "beside": True}, {}, "beside its partner"),
    ({"mode": "side by side", "cut_prices": [20, 80], "beside": True}, {"A": {"steps": 2}}, "stubs"),
])
def test_pair_trials_sort_each_way(way, detours, kind):
    trials = run_path(str(ROOT / "bench" / "pair_trials.py"))
    assert trials["kind"]({"pair_routes": [way], "detours": detours}) == kind


def test_pair_trials_refuse_a_record_without_its_pair():
    trials = run_path(str(ROOT / "bench" / "pair_trials.py"))
    with pytest.raises(ValueError):
        trials["kind"]({"pair_routes": [], "detours": {}})


def test_stubs_that_fall_short_are_taken_back():
    # a met1 route from column 0 to 3 with walls at columns -1 and 5: one step of stub fits, four are wanted
    layout = db.Layout()
    layout.dbu = 0.001
    walls = layout.create_cell("walls")
    for i in (-1, 5):
        walls.shapes(layout.layer(*LAYERS["met1"])).insert(node_wall("met1", i, 0)[1])
    top = layout.create_cell("routed")
    top.insert(db.CellInstArray(walls.cell_index(), db.Trans()))
    grid = router.Grid(layout, top, [])
    nodes = {(MET1, i, 0) for i in range(4)}
    route = router.Route("A", set(nodes), {((MET1, i, 0), (MET1, i + 1, 0)) for i in range(3)})
    router.claim(grid, route)
    assert router.lengthen(grid, route, 4) is None
    assert route.nodes == nodes and len(route.edges) == 3
    assert set(grid.owner) == nodes
    assert router.lengthen(grid, route, 2) == [((MET1, 3, 0), (1, 0), 1)]
    assert (MET1, 4, 0) in route.nodes and grid.owner[(MET1, 4, 0)] == "A"
