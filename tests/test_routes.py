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


def plant(case, out):
    """The case's routes in a top cell over a cell of labelled pin landings at each route's two ends."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("routed")
    pins = layout.create_cell("pins")
    top.insert(db.CellInstArray(pins.cell_index(), db.Trans()))

    def layer(name):
        return layout.layer(*LAYERS[name])

    for net, path in case["nets"].items():
        route = path_route(net, path)
        for metal, boxes in router.wire_boxes(route).items():
            for box in boxes:
                top.shapes(layer(METALS[metal])).insert(box)
        for lower, boxes in router.cut_boxes(route).items():
            for box in boxes:
                top.shapes(layer(router.CUTS[lower][0])).insert(box)
        for name, i, j in (path[0], path[-1]):
            cap = CAP[INDEX[name]]
            pins.shapes(layer(name)).insert(db.Box(i * P - 130, j * P - cap, i * P + 130, j * P + cap))
            pins.shapes(layer(f"{name}.label")).insert(db.Text(net, db.Trans(i * P, j * P)))
        if net not in case.get("unlabelled", []):
            name, i, j = path[0]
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
])
def test_lengths_match_a_hand_count(tmp_path, name, hand):
    case = read_case(CASES / f"{name}.toml")
    wiring = routes.measure(plant(case, tmp_path / "case.gds"), ["OUTP", "OUTN"])
    for net in ("OUTP", "OUTN"):
        found = wiring[net]
        assert found.lengths == {layer: hand[layer] * P for layer in ("li", "met1", "met2")}
        assert (found.vias, found.mcons) == (hand["vias"], hand["mcons"])
    assert wiring["OUTP"].length == 10 * P == 4600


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
