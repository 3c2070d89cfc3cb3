import json
from pathlib import Path

import klayout.db as db
import pytest

from tests.conftest import ARRAYS
from wurlay import array
from wurlay.cell import write_cell
from wurlay.checks.extract import extract, stack
from wurlay.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "arrays"

PAIR = {"A": {"name": "MA", "drain": "DA", "gate": "GA", "source": "S"},
        "B": {"name": "MB", "drain": "DB", "gate": "GB", "source": "S"}}
MIRROR = {"A": {"name": "MA", "drain": "DA", "gate": "G", "source": "VSS"},
          "B": {"name": "MB", "drain": "DB", "gate": "G", "source": "VSS"}}


def table(pattern, members=PAIR, **extra):
    return {"device": "nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "pattern": pattern, "device_map": members, **extra}


def refused(pattern, members=PAIR, **extra):
    with pytest.raises(SpecError) as error:
        array.array_spec(table(pattern, members, **extra))
    return str(error.value)


# patterns

@pytest.mark.parametrize("pattern", ["", "DAB-BAD", "dabbad", "DA//BD", "/DABBAD", "DABBAD/", "DAB BAD", 42])
def test_garbled_pattern_is_refused(pattern):
    assert "not rows of capital letters" in refused(pattern)


def test_unequal_finger_counts_are_refused():
    assert "unequal finger counts (A 2, B 3)" in refused("DABBBAD")


def test_active_finger_at_a_row_end_is_refused():
    assert "no neighbour on one side" in refused("ABBA")
    assert "no neighbour on one side" in refused("DABBA")
    assert "row 2 (DBBAA): finger 5" in refused("DAABBD/DBBAA")


def test_letters_must_match_the_devices():
    assert "letter C is not in device_map" in refused("DABCCBAD")
    assert "device B has no finger" in refused("DAAD")
    assert "one capital other than D" in refused("DAAD", {"D": PAIR["A"]})


def test_two_drains_on_one_strip_are_refused():
    assert "no way to share diffusion" in refused("DABABD")


def test_a_refused_row_names_its_paired_form():
    members = {**PAIR, "C": {"name": "MC", "drain": "DC", "gate": "GC", "source": "S"}}
    message = refused("DABCCBAD", members)
    assert "Fingers of different devices meet only on a source that both share" in message
    assert "the paired form of this row is DAABBCCCCBBAAD" in message
    assert "MC at finger 4 would share a strip on DB" in message
    assert array.array_spec(table("DAABBCCCCBBAAD", members)).rows == ("DAABBCCCCBBAAD",)


def test_devices_on_different_sources_get_no_paired_form():
    members = {"A": PAIR["A"], "B": {**PAIR["B"], "source": "S2"}}
    message = refused("DABBAD", members)
    assert "meet only on a source that both share" in message and "paired form" not in message


def test_dummy_on_a_drain_strip_where_the_source_is_the_bulk_is_refused():
    message = refused("DABBAD", MIRROR)
    assert "ends on a drain strip" in message and "arrays end on source strips" in message


def test_dummy_on_a_drain_strip_is_allowed_off_the_bulk():
    spec = array.array_spec(table("DABBAD"))
    strips, source_left = array.solve_row(spec, 0, "DABBAD")
    assert strips == ["DA", "DA", "S", "DB", "S", "DA", "DA"]
    assert source_left == [None, False, True, False, True, None]


def test_mirror_ends_on_source_strips():
    spec = array.array_spec(table("DAABBD", MIRROR))
    strips, _ = array.solve_row(spec, 0, "DAABBD")
    assert strips == ["VSS", "VSS", "DA", "VSS", "DB", "VSS", "VSS"]


# ratios

def test_declared_ratio_is_followed():
    spec = array.array_spec(table("D" + "AA" * 8 + "BB" * 9 + "D", MIRROR, ratio={"A": 8, "B": 9}))
    assert dict(spec.ratio) == {"A": 8, "B": 9}


def test_counts_that_break_the_ratio_are_refused():
    message = refused("D" + "AA" * 8 + "BB" * 8 + "D", MIRROR, ratio={"A": 8, "B": 9})
    assert "do not follow the declared ratio 8 : 9" in message
    assert "do not follow" in refused("D" + "AA" * 9 + "BB" * 8 + "D", MIRROR, ratio={"A": 8, "B": 9})


def test_ratio_must_name_every_device():
    assert "ratio: names A" in refused("DAABBD", MIRROR, ratio={"A": 1})
    assert "not a whole number" in refused("DAABBD", MIRROR, ratio={"A": 1, "B": 0})
    assert "ratio: a table of device letters" in refused("DAABBD", MIRROR, ratio=3)


def test_sizing_fixes_the_finger_count(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[device.pair]\nw = 10\nl = 0.5\nfingers = 12\n")
    members = {letter: {**entry, "size": "pair"} for letter, entry in PAIR.items()}
    entry = {"device": "pfet_g5v0d10v5", "sizing": str(sizing), "device_map": members}
    spec = array.array_spec({**entry, "pattern": "D" + "AABB" * 6 + "D"})
    assert (spec.w, spec.l) == (10000, 500)
    with pytest.raises(SpecError, match="MA has 10 fingers, the sizing gives pair 12"):
        array.array_spec({**entry, "pattern": "D" + "AABB" * 5 + "D"})
    sizing.write_text("[device.pair]\nl = 0.5\nfingers = 12\n")
    with pytest.raises(SpecError, match="pair.w: None is not a length"):
        array.array_spec({**entry, "pattern": "D" + "AABB" * 6 + "D"})
    sizing.write_text("device = 4\n")
    with pytest.raises(SpecError, match="'pair' is not a device of"):
        array.array_spec({**entry, "pattern": "D" + "AABB" * 6 + "D"})


def test_refused_spec_writes_nothing(tmp_path):
    spec = tmp_path / "bad.toml"
    spec.write_text('device = "nfet_g5v0d10v5"\nw = 0.42\nl = 0.5\npattern = "DABBBAD"\n'
                    '[device_map]\nA = { name = "MA", drain = "DA", gate = "GA", source = "S" }\n'
                    'B = { name = "MB", drain = "DB", gate = "GB", source = "S" }\n')
    with pytest.raises(SpecError):
        write_cell(spec, tmp_path / "build")
    assert not (tmp_path / "build").exists()


# netlist

def test_netlist_lists_dummies_that_are_not_shorted():
    lines = array.subcircuit(array.array_spec(table("DABBAD"))).splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert lines[3] == ".subckt array DA DB GA GB S VSS"
    assert [line.split()[0] for line in devices] == ["XDUMMY_0", "XMA_1", "XMB_2", "XMB_3", "XMA_4", "XDUMMY_5"]
    assert devices[0].split()[1:5] == ["DA", "VSS", "DA", "VSS"]
    assert devices[1].split()[1:5] == ["DA", "GA", "S", "VSS"]


def test_netlist_leaves_out_shorted_dummies():
    devices = [line for line in array.subcircuit(array.array_spec(table("DAABBD", MIRROR))).splitlines()
               if line.startswith("X")]
    assert len(devices) == 4 and not any("DUMMY" in line for line in devices)


# built cells, read back by extraction

def positions(record):
    return {(finger["row"], finger["position"]): finger for finger in record["fingers"]}


def extracted_by_gate(gds):
    return {(finger.x0, finger.y0, finger.x1, finger.y1): finger for finger in extract(gds)}


@pytest.mark.parametrize("spec_path", ARRAYS + sorted(CASES.glob("*.toml")), ids=lambda path: path.stem)
def test_every_dummy_is_traced_on_the_extracted_netlist(spec_path, tmp_path):
    paths = write_cell(spec_path, tmp_path)
    record = json.loads(paths["cells"].read_text())
    found = extracted_by_gate(paths["gds"])
    strips = {entry["row"]: entry["nets"] for entry in record["strips"]}
    dummies = 0
    for (row, position), finger in positions(record).items():
        device = found[tuple(finger["gate_nm"])]
        if finger["letter"] == "D":
            dummies += 1
            shared = strips[row][position]
            assert device.gate == record["bulk"], f"dummy at row {row} position {position}"
            assert device.side_ids[0] == device.side_ids[1]
            assert device.sides[0] == shared
        else:
            member = record["devices"][finger["letter"]]
            assert device.gate == member["gate"]
            assert sorted(device.sides) == sorted([member["drain"], member["source"]])
            assert not device.shorted
    assert dummies == record["pattern"].count("D") and len(found) == len(record["fingers"])


def test_missing_sizing_is_refused(tmp_path):
    members = {letter: {**entry, "size": "pair"} for letter, entry in PAIR.items()}
    entry = {"device": "pfet_g5v0d10v5", "sizing": str(tmp_path / "nothing.toml"), "device_map": members,
             "pattern": "DAABBD"}
    with pytest.raises(SpecError, match="no such file"):
        array.array_spec(entry)


def test_unknown_keys_are_refused():
    assert "colour: unknown key" in refused("DAABBD", colour="red")
    members = {"A": {**PAIR["A"], "colour": "red"}, "B": PAIR["B"]}
    assert "device_map.A.colour: unknown key" in refused("DAABBD", members)
    assert "device_map.B.gate: missing" in refused("DAABBD", {"A": PAIR["A"], "B": {"name": "MB", "drain": "DB", "source": "S"}})


# bulk pins

def test_bulk_pins_are_asked_for_by_a_boolean():
    assert "bulk_pins: 'yes' is not true or false" in refused("DAABBD", MIRROR, bulk_pins="yes")


@pytest.mark.parametrize("asked", [False, True])
def test_bulk_gets_met2_pins_only_when_asked(tmp_path, asked):
    spec = tmp_path / "mirror.toml"
    flag = "bulk_pins = true\n" if asked else ""
    spec.write_text('device = "nfet_g5v0d10v5"\nw = 0.42\nl = 0.5\npattern = "DAABBD"\n' + flag +
                    '[device_map]\nA = { name = "MA", drain = "DA", gate = "G", source = "VSS" }\n'
                    'B = { name = "MB", drain = "DB", gate = "G", source = "VSS" }\n')
    paths = write_cell(spec, tmp_path / "build")
    record = json.loads(paths["cells"].read_text())
    pinned = sorted((pin["net"], pin["side"]) for pin in record["pins"] if pin["net"] == "VSS")
    assert pinned == ([("VSS", "bottom"), ("VSS", "top")] if asked else [])
    if asked:
        # each bulk pin is joined to the ring inside the cell
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        l2n, layers = stack(layout, layout.top_cell(), ["tap", "licon", "li", "mcon", "met1", "via", "met2"])
        l2n.extract_netlist()
        ring = record["rings"][0]["outer_nm"]
        ring_net = l2n.probe_net(layers["met1"], db.Point((ring[0] + ring[2]) // 2, ring[1] + 145))
        for pin in record["pins"]:
            if pin["net"] == "VSS":
                x0, y0, x1, y1 = pin["box_nm"]
                net = l2n.probe_net(layers["met2"], db.Point((x0 + x1) // 2, (y0 + y1) // 2))
                assert net is not None and net.cluster_id == ring_net.cluster_id


# pairs

@pytest.mark.parametrize("pairs, message", [
    ([["DA", "DX"]], "DX is not a drain, gate or source"),
    ([["DA", "VSS"]], "VSS is not a drain, gate or source of the array other than the bulk"),
    ([["DA", "DA"]], "DA is paired with itself"),
    ([["DA", "DB"], ["DB", "GA"]], "DB is in two pairs"),
    ([["DA"]], "is not a list of [P, N] pairs"),
    ([["DA", 3]], "is not a list of [P, N] pairs"),
    ("DA DB", "is not a list of [P, N] pairs"),
])
def test_bad_pairs_are_refused(pairs, message):
    assert message in refused("DAABBD", bulk="VSS", pairs=pairs)


def two_row_pair(tmp_path):
    spec = tmp_path / "pair.toml"
    spec.write_text('device = "nfet_g5v0d10v5"\nw = 0.42\nl = 0.5\npattern = "DAABBD/DBBAAD"\n'
                    'pairs = [["DA", "DB"], ["GA", "GB"]]\n'
                    '[device_map]\nA = { name = "MA", drain = "DA", gate = "GA", source = "S" }\n'
                    'B = { name = "MB", drain = "DB", gate = "GB", source = "S" }\n')
    return write_cell(spec, tmp_path / "build")


def test_each_pair_takes_neighbouring_columns_first_net_left(tmp_path):
    record = json.loads(two_row_pair(tmp_path)["cells"].read_text())
    centre = {pin["net"]: (pin["box_nm"][0] + pin["box_nm"][2]) // 2 for pin in record["pins"]}
    for first, second in (("DA", "DB"), ("GA", "GB")):
        assert centre[second] - centre[first] == array.ROUTE_PITCH
    assert centre["S"] > centre["GB"]


def test_pairs_sit_between_shields():
    spec = array.array_spec(table("DAABBD/DBBAAD", pairs=[["DA", "DB"], ["GA", "GB"]]))
    assert array.columns(spec) == [None, "DA", "DB", None, "GA", "GB", None, "S"]
    assert array.columns(array.array_spec(table("DAABBD"))) == ["DA", "DB", "GA", "GB", "S"]


def test_a_pair_swaps_its_line_order_on_odd_rows():
    spec = array.array_spec(table("DAABBD/DBBAAD", pairs=[["DB", "DA"]]))
    rows = array.plan(spec)
    assert array.channel_nets(spec, rows[0], "bus") == ["DB", "DA", "S"]
    assert array.channel_nets(spec, rows[1], "bus") == ["DA", "DB", "S"]


def test_the_lines_of_a_pair_span_the_same_x(tmp_path):
    paths = two_row_pair(tmp_path)
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    l2n, layers = stack(layout, layout.top_cell(), ["met1", "via", "met2"])
    l2n.extract_netlist()
    record = json.loads(paths["cells"].read_text())
    spans = {}
    for pin in record["pins"]:
        x0, y0, x1, y1 = pin["box_nm"]
        net = l2n.probe_net(layers["met2"], db.Point((x0 + x1) // 2, (y0 + y1) // 2))
        lines = [shape for shape in l2n.shapes_of_net(net, layers["met2"], True).each()
                 if shape.bbox().width() > shape.bbox().height()]
        spans[pin["net"]] = sorted((line.bbox().left, line.bbox().right) for line in lines)
    assert spans["DA"] == spans["DB"] and spans["DA"]
    assert spans["GA"] == spans["GB"] and spans["GA"]


def test_shields_join_the_ring(tmp_path):
    paths = two_row_pair(tmp_path)
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    l2n, layers = stack(layout, layout.top_cell(), ["tap", "licon", "li", "mcon", "met1"])
    l2n.extract_netlist()
    record = json.loads(paths["cells"].read_text())
    ring = record["rings"][0]["outer_nm"]
    ring_net = l2n.probe_net(layers["met1"], db.Point((ring[0] + ring[2]) // 2, ring[1] + 145))
    centre = {pin["net"]: (pin["box_nm"][0] + pin["box_nm"][2]) // 2 for pin in record["pins"]}
    middle = (ring[1] + ring[3]) // 2
    for x in (centre["DA"] - array.ROUTE_PITCH, centre["GA"] - array.ROUTE_PITCH, centre["GB"] + array.ROUTE_PITCH):
        net = l2n.probe_net(layers["met1"], db.Point(x, middle))
        assert net is not None and net.cluster_id == ring_net.cluster_id
