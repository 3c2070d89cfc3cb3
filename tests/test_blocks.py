import ast
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from tests.loading import script
from wurlay.array import array_spec
from wurlay.mim import mim_spec
from wurlay.router import Placement, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
blocks = script("vco/blocks.py")
leaves = script("vco/leaves.py")

NESTED = """\
.subckt inner a b vdd vss
XM1[{logic_n.fingers}] a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={logic_n.w} l={logic_n.l}
XM2 m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={logic_p.w} l={logic_p.l}
.ends inner
.subckt ring_vco VDD VSS EN
XI EN y VDD VSS inner
XC y VSS sky130_fd_pr__cap_mim_m3_1 w={cd.w} l={cd.l}
.ends ring_vco
"""


def template():
    return (ROOT / "vco" / "ring_vco.spice").read_text()


def test_flatten_names_nets_by_path():
    devices = {device.path: device for device in leaves.flatten(NESTED)}
    assert set(devices) == {"XI.XM1", "XI.XM2", "XC"}
    assert devices["XI.XM1"].nets == ("EN", "Y", "VSS", "VSS")
    assert devices["XI.XM2"].nets == ("XI_M", "EN", "VDD", "VDD")
    assert devices["XI.XM1"].repeat == "[{logic_n.fingers}]"
    assert devices["XI.XM1"].size == "logic_n"
    assert devices["XC"].nets == ("Y", "VSS")


@pytest.mark.parametrize("change, message", [
    (("XI EN y VDD VSS inner", "XI EN y VDD inner"), "gives 3 nets to inner's 4 ports"),
    (("XI EN y VDD VSS inner", "XI EN y VDD VSS outer"), "no .subckt outer"),
    ((".ends ring_vco", ""), "ring_vco has no .ends"),
    (("XC y VSS", "XC y"), "takes 2 nets"),
    ((".subckt ring_vco", ".subckt other"), "no .subckt ring_vco"),
    (("XI EN y VDD VSS inner", "XI EN en VDD VSS inner"), "nets EN and en differ only in case"),
    (("XC y VSS", "C1 y VSS"), "C1 is not an instance"),
])
def test_garbled_schematic_is_refused(change, message):
    with pytest.raises(leaves.BlockError, match=message):
        leaves.flatten(NESTED.replace(*change))


def test_every_device_of_the_schematic_is_in_one_cell():
    devices = leaves.flatten(template())
    owners = leaves.partition(devices)
    assert set(owners) == {device.path for device in devices}
    drawn = {path for block in leaves.BLOCKS.values() for part in block.leaves for path in part.devices.values()}
    in_blocks = {path for path, (cell, _) in owners.items() if cell in leaves.BLOCKS}
    assert drawn == in_blocks


def test_device_in_two_cells_is_refused():
    devices = leaves.flatten(template())
    drawn = {**leaves.DRAWN, "spare": (("XS1.XMPP",),)}
    with pytest.raises(leaves.BlockError, match="XS1.XMPP is in spare and park"):
        leaves.partition(devices, drawn=drawn)


def test_device_in_no_cell_is_refused():
    devices = leaves.flatten(template())
    drawn = {cell: paths for cell, paths in leaves.DRAWN.items() if cell != "tail_mirror"}
    with pytest.raises(leaves.BlockError, match="XMIRROR.XMP0 is in no cell"):
        leaves.partition(devices, drawn=drawn)


def planted(tmp_path, name):
    """A copy of vco/leaves.py with a deliberate test bug from tests/faults applied, loaded as a module."""
    import importlib.util
    import subprocess

    copy = tmp_path / "vco"
    copy.mkdir()
    (copy / "leaves.py").write_text((ROOT / "vco" / "leaves.py").read_text())
    patch = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], input=patch, text=True, check=True)
    spec = importlib.util.spec_from_file_location(f"planted_{name}", copy / "leaves.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name, message", [
    ("coverage_drop", "XBIAS.XMSW belongs to bias but no leaf draws it"),
    ("coverage_twice", "XBIAS.XMNBOFF is drawn in bias_off and bias_switch"),
])
def test_planted_partition_faults_are_refused(tmp_path, name, message):
    module = planted(tmp_path, name)
    devices = module.flatten(template())
    with pytest.raises(module.BlockError, match=message):
        module.partition(devices)


def test_leaves_schematic_and_blocks_import_one_way():
    # each loaded first in a fresh interpreter, so that no other test has imported what it needs
    probe = ('import sys; sys.path.insert(0, "vco"); import {}; '
             'print(*sorted({{"leaves", "schematic", "blocks"}} & set(sys.modules)))')
    loaded = {}
    for name in ("leaves", "schematic", "blocks"):
        run = subprocess.run([sys.executable, "-c", probe.format(name)], cwd=ROOT, capture_output=True, text=True,
                             env={**os.environ, "PYTHONPATH": str(ROOT)})
        assert run.returncode == 0, run.stderr
        loaded[name] = run.stdout.split()
    assert loaded == {"leaves": ["leaves"], "schematic": ["leaves", "schematic"], "blocks": ["blocks", "leaves"]}

    # nor inside a function: the leaves import neither script, and the schematic not the blocks
    for name, lower in (("leaves", set()), ("schematic", {"leaves"})):
        tree = ast.parse((ROOT / "vco" / f"{name}.py").read_text())
        imported = {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
        imported |= {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
        assert imported & {"leaves", "schematic", "blocks"} == lower, name


def test_every_leaf_is_accepted_by_its_drawer():
    tables = leaves.leaf_tables()
    assert len(tables) == sum(len(block.leaves) for block in leaves.BLOCKS.values())
    for name, table in tables.items():
        spec = mim_spec(table, name) if "capacitors" in table else array_spec(table, name)
        assert spec.name == name


def test_leaf_of_two_kinds_or_two_bulks_is_refused():
    devices = {device.path: device for device in leaves.flatten(template())}
    mixed = leaves.leaf("mixed", "DAABBD", A="XE1.XMN", B="XE1.XMP")
    with pytest.raises(leaves.BlockError, match="more than one kind"):
        leaves.leaf_table("sequence", mixed, devices)
    wells = leaves.leaf("wells", "DAABBD", A="XREPLICA.XMS1", B="XREPLICA.XMBS")
    with pytest.raises(leaves.BlockError, match="more than one bulk"):
        leaves.leaf_table("replica_amp", wells, devices)
    sizes = leaves.leaf("sizes", "DAABBD", A="XBIAS.XMSW", B="XBIAS.XMIBOFF")
    with pytest.raises(leaves.BlockError, match="more than one W and L"):
        leaves.leaf_table("bias", sizes, devices)
    listed = leaves.leaf("listed", "AA/AA", A="XSEQ.XCT")
    with pytest.raises(leaves.BlockError, match="listed as transistors"):
        leaves.leaf_table("sequence", listed, devices)


def test_leaf_takes_the_sizing_and_declares_unequal_counts():
    devices = {device.path: device for device in leaves.flatten(template())}
    sizing = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())["device"]
    part = next(part for part in leaves.BLOCKS["bias"].leaves if part.name == "mirror")
    table = leaves.leaf_table("bias", part, devices)
    assert (table["w"], table["l"]) == (sizing["nb_diode"]["w"], sizing["nb_diode"]["l"])
    assert table["ratio"] == {"A": 4, "B": 8, "C": 4}
    assert table["ring"] == {"kind": "ptap", "net": "VSS"}
    follower = next(part for part in leaves.BLOCKS["replica_amp"].leaves if part.name == "follower")
    assert leaves.leaf_table("replica_amp", follower, devices)["ring"] == {"kind": "ntap", "net": "VBN"}


def test_net_reaching_one_leaf_stays_inside_it_and_every_port_takes_a_pad():
    leaf_ports = {"level": ["VG", "XBIAS_G2", "VSS"], "off": ["VG", "IBIAS", "VSS"]}
    table = tomllib.loads(blocks.net_list("bias", leaf_ports, ["IBIAS", "VG", "VSS"]))
    assert table["nets"] == {"IBIAS": ["off/IBIAS"], "VG": ["level/VG", "off/VG"], "VSS": ["level/VSS", "off/VSS"]}
    assert table["internal"] == ["level/XBIAS_G2"]
    assert table["pads"] == ["IBIAS", "VG", "VSS"] and "exported" not in table
    with pytest.raises(blocks.BlockError, match="no leaf reaches port PB"):
        blocks.net_list("bias", leaf_ports, ["IBIAS", "PB", "VG", "VSS"])


def test_ports_are_what_other_cells_and_pins_use():
    devices = leaves.flatten(template())
    leaf_ports = {"a": ["ENA", "NB", "XBIAS_PCS", "VDD"], "b": ["NB", "XBIAS_PCS", "XBIAS_G2", "VSS"]}
    ports = blocks.ports("bias", devices, leaf_ports)
    assert ports[-2:] == ["VDD", "VSS"]
    assert "XBIAS_PCS" not in ports and "XBIAS_G2" not in ports
    assert {"ENA", "NB", "IBIAS", "PB", "PC", "VG", "ENB"} <= set(ports)
    assert ports.index("IBIAS") < ports.index("ENA")


# the cell's edges

@pytest.fixture(scope="module")
def park(tmp_path_factory):
    """The park switches' cell, built with its leaf into a folder of its own."""
    build = tmp_path_factory.mktemp("park")
    paths = blocks.build("park", build)
    return build, paths


def read_layout(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_every_port_has_a_pad_on_the_pin_side_and_the_bar_is_outermost(park):
    import json

    build, paths = park
    record = json.loads(paths["cells"].read_text())
    pads = {pad["net"]: pad for pad in record["pads"]}
    ports = subckt_ports(paths["spice"], "park")
    assert set(pads) == set(ports)

    bar = pads.pop("VSS")
    layout, top = read_layout(paths["gds"])
    assert bar["layer"] == "met1" and top.bbox().bottom == bar["box_nm"][1]
    rows = {(pad["box_nm"][1] + pad["box_nm"][3]) // 2 for pad in pads.values()}
    columns = sorted((pad["box_nm"][0] + pad["box_nm"][2]) // 2 for pad in pads.values())
    assert len(rows) == 1 and all(pad["layer"] == "met1" for pad in pads.values())
    assert min(b - a for a, b in zip(columns, columns[1:])) >= blocks.PAD_SPACING * 460
    # the pads lie on the top, where park meets the rows above it
    assert rows.pop() > (top.bbox().bottom + top.bbox().top) // 2


@pytest.mark.parametrize("outside, gap, message", [
    (True, 100, "metal lies beyond the VSS bar"),
    (False, 150, "met1 at .* lies within 300 nm of the VSS bar's inner edge"),
    (False, 299, "met1 at .* lies within 300 nm of the VSS bar's inner edge"),
    (False, 301, None),
], ids=["beyond", "150 nm", "299 nm", "301 nm"])
def test_metal_near_a_bar_is_refused(park, tmp_path, outside, gap, message):
    import json

    import klayout.db as db
    from wurlay.router import Pad
    from wurlay.tech import LAYERS

    _, paths = park
    layout, top = read_layout(paths["gds"])
    given = next(pad for pad in json.loads(paths["cells"].read_text())["pads"] if pad["net"] == "VSS")
    x0, y0, x1, y1 = given["box_nm"]
    # a met1 box this far below the bar's outer edge or above its inner one
    bottom = y0 - gap - 200 if outside else y1 + gap
    top.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(x0, bottom, x0 + 400, bottom + 200))
    path = tmp_path / "park.gds"
    layout.write(str(path))
    bars = [Pad("VSS", "met1", tuple(given["box_nm"]))]
    if message is None:
        blocks.check_bars("park", path, bars)
    else:
        with pytest.raises(blocks.BlockError, match=message):
            blocks.check_bars("park", path, bars)


def test_a_port_that_no_leaf_labels_is_refused(park):
    build, _ = park
    placed = [Placement("switches", "park_switches", 0, 0)]
    with pytest.raises(blocks.BlockError, match="park: no leaf labels XNONE on met2"):
        blocks.edges("park", placed, build, ["VSS"], ["PARK", "XNONE"])
