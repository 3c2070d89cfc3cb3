import re
import tomllib
from pathlib import Path

import pytest

from tests.loading import script
from wurlay.router import read_netlist

ROOT = Path(__file__).resolve().parent.parent
layout = script("vco/layout.py")
blocks = script("vco/blocks.py")
leaves = script("vco/leaves.py")

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def test_stage_1_takes_its_gates_in_the_other_order_and_stage_3_as_input_pair():
    base = tomllib.loads((ROOT / "cells" / "input_pair.toml").read_text())
    tables = layout.pair_tables()
    assert tables["crossed_pair"]["pairs"] == [["OUTP", "OUTN"], ["INN", "INP"]]
    assert tables["output_pair"]["pairs"] == base["pairs"] == [["OUTP", "OUTN"], ["INP", "INN"]]
    for name, table in tables.items():
        assert table["name"] == name
        assert {key: value for key, value in table.items() if key not in ("name", "pairs", "sizing")} == \
            {key: value for key, value in base.items() if key not in ("pairs", "sizing")}


def test_the_net_list_places_every_cell_of_the_partition():
    netlist = read_netlist(layout.NETS)
    placed = {pin.instance for pins in netlist.nets.values() for pin in pins}
    assert placed == set(layout.CELLS)
    assert sorted(layout.CELLS.values()) == sorted(leaves.copies())
    assert netlist.ports == ["VDD", "VSS", "EN", "VC", "VREF", "IBIAS", "OUTP", "OUTN"]
    assert set(netlist.pads) == set(netlist.ports)
    assert netlist.pairs == (("N1P", "N1N"), ("N2P", "N2N"), ("OUTP", "OUTN"))
    # the crossover: stage 1's gates on the ring's outputs, P on INN
    assert layout.router.Pin("pair1", "INN") in netlist.nets["OUTP"]
    assert layout.router.Pin("pair1", "INP") in netlist.nets["OUTN"]


def fake_build(tmp_path, dummies):
    """Netlists of every placed cell with only their ports, and the given dummy lines by cell."""
    netlist = read_netlist(layout.NETS)
    ports = {}
    for net, pins in netlist.nets.items():
        for pin in pins:
            ports.setdefault(layout.CELLS[pin.instance], []).append(pin.label)
    for cell, labels in ports.items():
        path = layout.cell_netlist(tmp_path, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f".subckt {cell} {' '.join(dict.fromkeys(labels))}", *dummies.get(cell, []), ".ends"]
        path.write_text("\n".join(lines) + "\n")
    return tmp_path


def test_kept_dummies_take_the_nets_of_their_instance(tmp_path):
    found = layout.kept_dummies(fake_build(tmp_path, {
        "crossed_pair": [f"XDUMMY_0 TAIL VDD TAIL VDD {PFET} w=10 l=0.5"],
        "output_pair": [f"XDUMMY_13 TAIL VDD TAIL VDD {PFET} w=10 l=0.5"],
        "vtoi": [f"Xpair_DUMMY_0 XVTOI_XA2_TAIL VDD XVTOI_XA2_TAIL VDD {PFET} w=2.5 l=2"],
    }), read_netlist(layout.NETS))
    assert sorted(found) == sorted([
        f"Xpair1_DUMMY_0 T1 VDD T1 VDD {PFET} w=10 l=0.5",
        f"Xpair3_DUMMY_13 T3 VDD T3 VDD {PFET} w=10 l=0.5",
        # a sub-block's inner net already carries the schematic's flattened name
        f"Xvtoi_pair_DUMMY_0 XVTOI_XA2_TAIL VDD XVTOI_XA2_TAIL VDD {PFET} w=2.5 l=2",
    ])


def test_a_dummy_on_a_port_that_no_net_takes_is_refused(tmp_path):
    build = fake_build(tmp_path, {"park": [f"XDUMMY_0 SPARE VSS SPARE VSS {PFET} w=1 l=1"]})
    path = layout.cell_netlist(build, "park")
    path.write_text(path.read_text().replace(".subckt park", ".subckt park SPARE"))
    with pytest.raises(layout.LayoutError, match="park: XDUMMY_0 is on a port of park that the net list leaves open"):
        layout.kept_dummies(build, read_netlist(layout.NETS))


def test_a_missing_cell_netlist_is_refused(tmp_path):
    build = fake_build(tmp_path, {})
    layout.cell_netlist(build, "cascodes").unlink()
    with pytest.raises(layout.LayoutError, match="cascodes.spice: no such file; build cascodes first"):
        layout.kept_dummies(build, read_netlist(layout.NETS))


def test_the_netlist_for_lvs_is_the_flat_schematic_with_the_dummies(tmp_path):
    build = fake_build(tmp_path, {"input_pair": [f"XDUMMY_0 TAIL VDD TAIL VDD {PFET} w=10 l=0.5"]})
    text = layout.lvs_netlist(build)
    lines = text.splitlines()
    assert lines[1] == ".subckt ring_vco VDD VSS EN VC VREF IBIAS OUTP OUTN" and lines[-1] == ".ends"
    devices = blocks.flatten(blocks.TEMPLATE.read_text())
    names = [line.split()[0] for line in lines[2:-1]]
    assert names == [device.name for device in devices] + ["Xpair2_DUMMY_0"]
    # every size written out, with the schematic's multiplicity
    assert not re.search(r"[{}]", text)
    assert re.search(r"^XS2_XM1 N2N N1P T2 VDD \S+ w=10 l=0\.5 .* m=12 mult=12$", text, re.M)


def test_the_cd_array_beside_the_rows_by_hand():
    # rows 244.745 by 252.47 um, the array 86.19 by 59.42 um, a margin of 12.715 by 8.28 um
    above, left = layout.beside((244745, 252470), (86190, 59420), (12715, 8280))
    # above: 257.46 um wide, 252.47 + 59.42 + 9.2 (the channel) + 8.28 um tall
    assert above / 1e6 == pytest.approx(257.46 * 329.37, rel=1e-9)
    # left: 244.745 + 86.19 + 2.76 (the gap) + 12.715 um wide, 260.75 um tall
    assert left / 1e6 == pytest.approx(346.41 * 260.75, rel=1e-9)
    # an array wider than the rows sets the width above them
    assert layout.beside((50000, 100000), (86190, 59420), (0, 0))[0] == 86190 * (100000 + 59420 + 9200)
