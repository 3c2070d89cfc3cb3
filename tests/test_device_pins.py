import hashlib
import json
import tomllib

import klayout.db as db
import pytest

from tests.conftest import ROOT
from wurlay import router
from wurlay.cell import write_cell
from wurlay.checks.extract import stack
from wurlay.geometry import Box
from wurlay.rings import Ring
from wurlay.spec import SpecError, mos_spec
from wurlay.tech import LAYERS, ROUTE_PITCH as P, RULES

PINNED = ("nfet_load", "pfet_pair")
# the GDS of each device cell as the drawer wrote it before it had met2 pins (commit b6119a2), the two
# ringed cells drawn from their specs without the key
BEFORE = {
    "nfet_load": "87c5b5be8d6855f1959bb3df0a4663feff357ccf200f6a4fec6edf72c5a41679",
    "pfet_pair": "651d1a09f8933d30abc8f11e07fbdb69c1bc83909a0f26ae1bd324ae40a39b88",
    "nfet_min": "7566e0262c4e9f531394f6400c0e75dc6c7a9c00cc925db379e420edf2f7ed21",
    "pfet_min": "2cb94ecacc5367360c14fd0089570848559e1a8fa99d0d01bfd4162d7090020e",
    "nfet_odd": "06ea0e8bc07f77270cc9113a0252bf0a4219a3528d6c8917325f8c35e6b66782",
    "pfet_odd": "594183ac2f34cb29675c65a654a8f3de5129f919c2e1b07f95f66cbf26fc4d92",
    "pfet_wide": "20672c4359004b6e9f8fe951b5a4a1bf82d693937ea6652808a9daf6b3e87849",
}


def read(paths):
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    return layout, layout.top_cell(), json.loads(paths["cells"].read_text())


def labels(layout, cell, name):
    return [(shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y)
            for shape in cell.each_shape(layout.layer(*LAYERS[name])) if shape.is_text()]


# spec

def spec_table(**extra):
    return {"device": "nfet_g5v0d10v5", "w": 2, "l": 2.5, "fingers": 4, **extra}


def test_met2_pins_are_asked_for_by_a_boolean():
    with pytest.raises(SpecError, match="met2_pins: 'yes' is not true or false"):
        mos_spec(spec_table(ring={"kind": "ptap", "net": "VSS"}, met2_pins="yes"))


@pytest.mark.parametrize("extra", [{}, {"ring": "none"}, {"body_tap": False}])
def test_met2_pins_without_a_ring_are_refused(extra):
    with pytest.raises(SpecError, match="met2_pins: the pins cross a guard ring, so the cell needs a ring"):
        mos_spec(spec_table(met2_pins=True, **extra))


def test_the_load_and_the_pair_ask_for_met2_pins():
    for name in PINNED:
        assert mos_spec(tomllib.loads((ROOT / "cells" / f"{name}.toml").read_text())).met2_pins


# pins

@pytest.mark.parametrize("name", PINNED)
def test_each_pin_crosses_the_ring_to_a_router_node(built, name):
    layout, cell, record = read(built[name])
    ring = record["rings"][0]
    outer = ring["outer_nm"]
    metal = Ring(ring["kind"], ring["net"], Box(*ring["hole_nm"])).metal
    assert sorted(pin["net"] for pin in record["pins"]) == ["D", "G", "S"]
    # the ports are labelled on their pins alone, and the bulk on the ring
    assert labels(layout, cell, "met1.label") == [(ring["net"], *metal("bottom").centre)]
    found = {net: (x, y) for net, x, y in labels(layout, cell, "met2.label")}
    assert sorted(found) == ["D", "G", "S"]
    for pin in record["pins"]:
        x0, y0, x1, y1 = pin["box_nm"]
        x, y = found[pin["net"]]
        assert x % P == 0 and y % P == 0
        # the router's via landing at the node lies on the pin and keeps met1.2 from the ring's met1
        landing = router.landing((router.MET2, x // P, y // P))
        assert landing.inside(db.Box(x0, y0, x1, y1))
        if pin["side"] == "top":
            assert landing.bottom - metal("top").y1 >= RULES["met1.2"] and landing.bottom > outer[3]
            assert y0 < ring["hole_nm"][3]
        else:
            assert metal("bottom").y0 - landing.top >= RULES["met1.2"] and landing.top < outer[1]
            assert y1 > ring["hole_nm"][1]


@pytest.mark.parametrize("name", PINNED)
def test_each_pin_joins_its_own_terminal(built, name):
    layout, cell, record = read(built[name])
    l2n, layers = stack(layout, cell, ["poly", "licon", "li", "mcon", "met1", "via", "met2"])
    l2n.extract_netlist()
    w = round(record["w_um"] * 1000)

    def probe(layer, x, y):
        net = l2n.probe_net(layers[layer], db.Point(x, y))
        assert net is not None, f"nothing on {layer} at ({x}, {y})"
        return net.cluster_id

    # each finger's gate poly, and the li1 of each strip, at the middle of the diffusion
    terminals = {"G": {probe("poly", sum(gate["x_nm"]) // 2, w // 2) for gate in record["gates"]}}
    for strip in record["strips"]:
        terminals.setdefault(strip["net"], set()).add(probe("li", sum(strip["x_nm"]) // 2, w // 2))
    pins = {}
    for pin in record["pins"]:
        x0, y0, x1, y1 = pin["box_nm"]
        pins[pin["net"]] = probe("met2", (x0 + x1) // 2, (y0 + y1) // 2)
    outer = record["rings"][0]["outer_nm"]
    ring = probe("met1", (outer[0] + outer[2]) // 2, outer[1] + 145)

    for net in ("D", "G", "S"):
        assert terminals[net] == {pins[net]}, net
    assert len({*pins.values(), ring}) == 4


# cells without the key

def test_cells_without_the_key_draw_the_same_bytes(built, tmp_path):
    for name in PINNED:
        text = (ROOT / "cells" / f"{name}.toml").read_text()
        assert "met2_pins = true\n" in text
        spec = tmp_path / f"{name}.toml"
        spec.write_text(text.replace("met2_pins = true\n", ""))
        gds = write_cell(spec, tmp_path / "build")["gds"]
        assert hashlib.sha256(gds.read_bytes()).hexdigest() == BEFORE[name], name
    for name, digest in BEFORE.items():
        if name not in PINNED:
            assert hashlib.sha256(built[name]["gds"].read_bytes()).hexdigest() == digest, name
