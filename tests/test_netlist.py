import re

import pytest

from wurlay.netlist import subcircuit
from wurlay.spec import mos_spec


def instances(text):
    return [dict(re.findall(r"(\w+)=(\S+)", line)) | {"nodes": line.split()[1:5]}
            for line in text.splitlines() if line.startswith("X")]


def test_one_instance_per_finger_with_the_drawn_size():
    spec = mos_spec({"name": "load", "device": "nfet_g5v0d10v5", "w": 2, "l": 2.5, "fingers": 4})
    found = instances(subcircuit(spec))
    assert len(found) == 4
    assert {(item["w"], item["l"]) for item in found} == {("2", "2.5")}
    assert all(item["nodes"] == ["D", "G", "S", "B"] for item in found)


def test_diffusion_areas_equal_hand_calculation():
    # strips of 0.285 um at the ends and 0.28 um between gates, W = 2 um:
    # drains are two inner strips, 2 x 0.28 x 2 = 1.12 um2
    # sources are both ends and one inner strip, 2 x 0.285 x 2 + 0.28 x 2 = 1.70 um2
    spec = mos_spec({"name": "load", "device": "nfet_g5v0d10v5", "w": 2, "l": 2.5, "fingers": 4})
    found = instances(subcircuit(spec))
    assert sum(float(item["ad"]) for item in found) == pytest.approx(1.12)
    assert sum(float(item["as"]) for item in found) == pytest.approx(1.70)
    # the end strip's perimeter, gate edge included: 2 x (0.285 + 2) = 4.57 um
    assert found[0]["ps"] == "4.57"


def test_pfet_names_its_model():
    spec = mos_spec({"name": "p", "device": "pfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 1})
    text = subcircuit(spec)
    assert "sky130_fd_pr__pfet_g5v0d10v5" in text
    assert text.splitlines()[1] == ".subckt p D G S B"
