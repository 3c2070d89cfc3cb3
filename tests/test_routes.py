import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from wurlay import router
from wurlay.checks import routes
from wurlay.checks.gates import CheckError
from wurlay.router import CAP, METALS, Route
from wurlay.tech import LAYERS, ROUTE_PITCH as P

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routes"
PLANTED = sorted(CASES.glob("*.toml"))
INDEX = {name: index for index, name in enumerate(METALS)}


def path_route(net, path):
    """A route through the listed nodes; neighbours on one layer are a straight run, on two a cut."""
    route = Route(net)
    nodes = [(INDEX[layer], i, j) for layer, i, j in path]
    route.nodes.add(nodes[0])
    for a, b in zip(nodes, nodes[1:]):
        if a[0] != b[0]:
            assert a[1:] == b[1:], f"{net}: a cut between {a} and {b} joins two places"
            route.nodes.update((a, b))
            route.edges.add(tuple(sorted((a, b))))
            continue
        di, dj = (b[1] > a[1]) - (b[1] < a[1]), (b[2] > a[2]) - (b[2] < a[2])
        assert 0 in (di, dj), f"{net}: {a} to {b} is not along a track"
        node = a
        while node != b:
            step = (a[0], node[1] + di, node[2] + dj)
            route.nodes.update((node, step))
            route.edges.add(tuple(sorted((node, step))))
            node = step
    return route


def branches(value):
    """A net's paths: one list of nodes, or a list of such paths that share nodes (branches)."""
    return [value] if isinstance(value[0][0], str) else value


def net_route(net, value):
    route = Route(net)
    for path in branches(value):
        branch = path_route(net, path)
        assert not route.nodes or branch.nodes & route.nodes, f"{net}: the branch from {path[0]} shares no node"
        route.nodes.update(branch.nodes)
        route.edges.update(branch.edges)
    return route


def plant(case, out):
    """The case's routes in a top cell over a cell of labelled pin landings at the ends of every path."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("routed")
    pins = layout.create_cell("pins")
    top.insert(db.CellInstArray(pins.cell_index(), db.Trans()))

    def layer(name):
        return layout.layer(*LAYERS[name])

    for net, value in case["nets"].items():
        route = net_route(net, value)
        for metal, boxes in router.wire_boxes(route).items():
            for box in boxes:
                top.shapes(layer(METALS[metal])).insert(box)
        for lower, boxes in router.cut_boxes(route).items():
            for box in boxes:
                top.shapes(layer(router.CUTS[lower][0])).insert(box)
        ends = {tuple(path[0]) for path in branches(value)} | {tuple(path[-1]) for path in branches(value)}
        for name, i, j in sorted(ends):
            cap = CAP[INDEX[name]]
            pins.shapes(layer(name)).insert(db.Box(i * P - 130, j * P - cap, i * P + 130, j * P + cap))
            pins.shapes(layer(f"{name}.label")).insert(db.Text(net, db.Trans(i * P, j * P)))
        if net not in case.get("unlabelled", []):
            name, i, j = branches(value)[0][0]
            top.shapes(layer(f"{name}.label")).insert(db.Text(net, db.Trans(i * P, j * P)))
    for extra in case.get("extra", []):
        top.shapes(layer(extra["layer"])).insert(db.Box(*extra["box_nm"]))
    layout.write(str(out))
    return out


def read_case(path):
    case = tomllib.loads(path.read_text())
    case["pairs"] = [tuple(pair) for pair in case["pairs"]]
    return case


@pytest.mark.parametrize("path", PLANTED, ids=lambda path: path.stem)
def test_planted_case(tmp_path, path):
    case = read_case(path)
    gds = plant(case, tmp_path / f"{path.stem}.gds")
    try:
        passed, summary, lines = routes.check_pairs(gds, case["pairs"])
    except CheckError as error:
        passed, summary = False, str(error)
    assert passed == case["passes"], summary
    if not case["passes"]:
        assert case["says"] in summary


@pytest.mark.parametrize("name, hand", [
    # grid steps by hand: OUTP runs 4 down on met2, 2 left on met1, 4 down on met2, with a via at each turn
    ("equal", {"li": 0, "met1": 2, "met2": 8, "vias": 2, "mcons": 0}),
    # the same with the turn taken on li1 between two stacks of via and mcon
    ("li_hop", {"li": 2, "met1": 0, "met2": 8, "vias": 2, "mcons": 2}),
    # a bar of 4 and a stem of 4 on met1, a via at the stem's end
    ("tee_met1", {"li": 0, "met1": 8, "met2": 0, "vias": 1, "mcons": 0}),
    # a bar of 4 and a stem of 3 on li1, an mcon at one end of the bar
    ("tee_li", {"li": 7, "met1": 0, "met2": 0, "vias": 0, "mcons": 1}),
    # an upright of 6 and a crossbar of 4 on met2, a via at the upright's top
    ("cross_met2", {"li": 0, "met1": 0, "met2": 10, "vias": 1, "mcons": 0}),
])
def test_lengths_match_a_hand_count(tmp_path, name, hand):
    case = read_case(CASES / f"{name}.toml")
    wiring = routes.measure(plant(case, tmp_path / "case.gds"), ["OUTP", "OUTN"])
    for net in ("OUTP", "OUTN"):
        found = wiring[net]
        assert found.lengths == {layer: hand[layer] * P for layer in ("li", "met1", "met2")}
        assert (found.vias, found.mcons) == (hand["vias"], hand["mcons"])
        assert found.length == (hand["li"] + hand["met1"] + hand["met2"]) * P


SHAPES = {
    "landing": ([[(3, 3)]], 0),
    "straight": ([[(0, 0), (3, 0)]], 3),
    "corner": ([[(0, 0), (3, 0), (3, 2)]], 5),
    "u": ([[(0, 2), (0, 0), (3, 0), (3, 2)]], 7),
    "tee": ([[(0, 0), (4, 0)], [(2, 0), (2, 3)]], 7),
    "cross": ([[(0, 0), (4, 0)], [(2, -2), (2, 3)]], 9),
    "two tees": ([[(0, 0), (6, 0)], [(2, 0), (2, 2)], [(4, 0), (4, -1)]], 9),
}


def wire(layer, paths):
    route = net_route("A", [[(layer, i, j) for i, j in path] for path in paths])
    return db.Region(router.wire_boxes(route)[INDEX[layer]])


@pytest.mark.parametrize("layer", ["li", "met1", "met2"])
@pytest.mark.parametrize("shape", SHAPES)
def test_every_arm_counts_once(layer, shape):
    paths, steps = SHAPES[shape]
    assert routes.centreline(wire(layer, paths), INDEX[layer]) == steps * P


def area_over_width(polygon, metal):
    area = polygon.area()
    if area % router.WIDTH[metal]:
        raise CheckError("not a whole multiple of the width")
    return area // router.WIDTH[metal] - 2 * CAP[metal]


# cases without branches turn only through a cut, so every wire is a straight run or a landing
@pytest.mark.parametrize("path", [path for path in PLANTED if all(
    len(branches(value)) == 1 for value in read_case(path)["nets"].values())], ids=lambda path: path.stem)
def test_straight_runs_measure_as_before(tmp_path, path):
    layout = db.Layout()
    layout.read(str(plant(read_case(path), tmp_path / "case.gds")))
    top = layout.cell("routed")
    for metal, name in enumerate(METALS):
        for polygon in db.Region(top.shapes(layout.layer(*LAYERS[name]))).merged().each():
            try:
                before = area_over_width(polygon, metal)
            except CheckError:
                with pytest.raises(CheckError, match=f"is not {router.WIDTH[metal]} nm wide"):
                    routes.centreline(db.Region(polygon), metal)
                continue
            assert routes.centreline(db.Region(polygon), metal) == before


@pytest.mark.parametrize("layer", ["li", "met1", "met2"])
@pytest.mark.parametrize("change", [-1, 1])
def test_a_wire_one_nm_off_its_width_fails(layer, change):
    metal = INDEX[layer]
    width = router.WIDTH[metal]
    region = db.Region(db.Box(-CAP[metal], -width // 2, 3 * P + CAP[metal], width // 2 + change))
    with pytest.raises(CheckError, match=f"{layer} wire is not {width} nm wide"):
        routes.centreline(region, metal)


def test_a_bump_on_a_run_fails():
    region = wire("met1", SHAPES["straight"][0])
    region.insert(db.Box(400, 130, 500, 135))
    with pytest.raises(CheckError, match=r"\(400,130;500,135\) met1 wire is not 260 nm wide"):
        routes.centreline(region, INDEX["met1"])


def test_a_square_shorter_than_its_caps_fails():
    with pytest.raises(CheckError, match="shorter than its two end caps"):
        routes.centreline(db.Region(db.Box(-130, -130, 130, 130)), INDEX["met1"])


def test_a_wide_blob_fails():
    with pytest.raises(CheckError, match="is not 260 nm wide"):
        routes.centreline(db.Region(db.Box(0, 0, 1000, 1000)), INDEX["met2"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        routes.check_pairs(tmp_path / "none.gds", [("OUTP", "OUTN")])


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream at all")
    with pytest.raises(CheckError, match="not a readable layout"):
        routes.check_pairs(gds, [("OUTP", "OUTN")])


def test_no_pairs_fails(tmp_path):
    gds = plant(read_case(CASES / "equal.toml"), tmp_path / "case.gds")
    with pytest.raises(CheckError, match="no pairs"):
        routes.check_pairs(gds, [])


def test_command_reads_the_pairs_from_the_net_list(tmp_path, capsys):
    gds = plant(read_case(CASES / "two_steps_second.toml"), tmp_path / "routed.gds")
    nets = tmp_path / "nets"
    nets.mkdir()
    (nets / "routed.toml").write_text('ports = ["OUTP", "OUTN"]\npairs = [["OUTP", "OUTN"]]\n\n[nets]\n'
                                      'OUTP = ["a/P", "b/P"]\nOUTN = ["a/N", "b/N"]\n')
    assert routes.main([str(gds), "--nets", str(nets)]) == 1
    out = capsys.readouterr().out
    assert "FAIL routes" in out and "pair OUTP, OUTN is unequal" in out
    assert "OUTP 4.600 um" in out and "OUTN 5.520 um" in out


def test_command_without_a_net_list_fails(tmp_path, capsys):
    gds = plant(read_case(CASES / "equal.toml"), tmp_path / "routed.gds")
    assert routes.main([str(gds), "--nets", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().out
