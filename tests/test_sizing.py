import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tests.loading import script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "vco" / "sizing.py"

sizing = script("vco/sizing.py")

LOW, HIGH = sizing.BAND_HZ
MIDDLE = sizing.TARGET_HZ


def point(frequency, corner="tt", **changes):
    """A point that passes every check, with the given fields changed."""
    fields = dict(corner=corner, frequency=frequency, tail=25e-6, replica=24e-6, vbn=1.6, gain=3.5, ao=0.7,
                  ao_low=0.3, ao_high=2.9, ceiling=2.5, vc=1.5)
    return sizing.Point(**{**fields, **changes})


def verdicts(points):
    return [(finding.check, finding.frequency, finding.passed) for finding in sizing.judge(points)]


# delay relation

def test_hand_frequency_by_hand():
    # 1.688 * 25.5 uA / (6 * 900 fF * 0.4 V) = 43.044e-6 / 2.16e-12
    assert sizing.hand_frequency(25.5e-6, 900e-15) == pytest.approx(19.9278e6, rel=1e-5)


def test_tail_for_by_hand():
    # 20 MHz * 6 * 900 fF * 0.4 V / 1.688 = 43.2e-6 / 1.688
    assert sizing.tail_for(20e6, 900e-15) == pytest.approx(25.5924e-6, rel=1e-5)


@pytest.mark.parametrize("frequency", [LOW, MIDDLE, HIGH])
@pytest.mark.parametrize("cd", [850e-15, 900e-15, 1.04e-12])
def test_tail_and_frequency_are_inverses(frequency, cd):
    assert sizing.hand_frequency(sizing.tail_for(frequency, cd), cd) == pytest.approx(frequency, rel=1e-12)
    tail = frequency * 1.3e-12
    assert sizing.tail_for(sizing.hand_frequency(tail, cd), cd) == pytest.approx(tail, rel=1e-12)


# crossings

@pytest.mark.parametrize("x, y, target, expected", [
    ([0, 1, 2, 3], [0, 2, 4, 6], 3, 1.5),
    ([0, 0.5, 2], [1, 2, 5], 4, 1.5),
    ([0, 1, 2], [0, 1, 2], 1, 1.0),
    ([0, 1, 2, 3], [0, 2, 1, 3], 1.5, 0.75),
])
def test_rising_crossing(x, y, target, expected):
    assert sizing.rising(np.array(x, float), np.array(y, float), target, "curve") == pytest.approx(expected)


def test_crossing_on_the_first_point():
    assert sizing.rising(np.array([0.0, 1.0, 2.0]), np.array([0.0, 2.0, 4.0]), 0.0, "curve") == 0.0


@pytest.mark.parametrize("target", [6.01, -1.0])
def test_crossing_outside_the_curve_fails(target):
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 4.0, 6.0])
    with pytest.raises(sizing.SizingError, match="tt replica load: .* outside the curve"):
        sizing.rising(x, y, target, "tt replica load")


# checks

def test_checks_at_the_band_edges_and_the_middle():
    assert verdicts([point(LOW), point(MIDDLE), point(HIGH)]) == [
        ("gain", LOW, True), ("a1_low", LOW, True), ("a1_high", LOW, True), ("ceiling", LOW, True),
        ("vc_low", LOW, True),
        ("gain", MIDDLE, True),
        ("gain", HIGH, True), ("a1_low", HIGH, True), ("a1_high", HIGH, True), ("ceiling", HIGH, True),
        ("vc_high", HIGH, True),
    ]


def test_middle_point_is_judged_on_gain_only():
    assert verdicts([point(MIDDLE, ao=0.1, vbn=2.5, vc=3.0)]) == [("gain", MIDDLE, True)]


def test_tuning_range_is_judged_at_its_own_edge_only():
    judged = verdicts([point(LOW, vc=2.6), point(HIGH, vc=0.4)])
    assert [(check, frequency) for check, frequency, _ in judged if check.startswith("vc")] == [
        ("vc_low", LOW), ("vc_high", HIGH)]
    assert all(passed for *_, passed in judged)


@pytest.mark.parametrize("frequency, changes, check, passes", [
    (LOW, {"gain": 2.999}, "gain", False),
    (LOW, {"gain": 3.0}, "gain", True),
    (MIDDLE, {"gain": 2.999}, "gain", False),
    (MIDDLE, {"gain": 3.0}, "gain", True),
    (LOW, {"vbn": 2.5 - 0.049}, "ceiling", False),
    (LOW, {"vbn": 2.5 - 0.051}, "ceiling", True),
    (HIGH, {"vbn": 2.5 - 0.049}, "ceiling", False),
    (HIGH, {"vbn": 2.5 - 0.051}, "ceiling", True),
    (LOW, {"ao": 0.299}, "a1_low", False),
    (LOW, {"ao": 0.301}, "a1_low", True),
    (HIGH, {"ao": 0.299}, "a1_low", False),
    (HIGH, {"ao": 0.3}, "a1_low", True),
    (LOW, {"ao": 2.901}, "a1_high", False),
    (HIGH, {"ao": 2.901}, "a1_high", False),
    (HIGH, {"ao": 2.899}, "a1_high", True),
    (LOW, {"vc": 0.499}, "vc_low", False),
    (LOW, {"vc": 0.501}, "vc_low", True),
    (HIGH, {"vc": 2.501}, "vc_high", False),
    (HIGH, {"vc": 2.499}, "vc_high", True),
])
def test_limit_edges(frequency, changes, check, passes):
    findings = sizing.judge([point(frequency, **changes)])
    chosen = [finding for finding in findings if finding.check == check]
    assert len(chosen) == 1
    assert chosen[0].passed is passes
    assert all(finding.passed for finding in findings if finding.check != check)


def test_ceiling_limit_keeps_its_margin():
    finding, = [finding for finding in sizing.judge([point(HIGH, ceiling=2.54)]) if finding.check == "ceiling"]
    assert finding.limit == pytest.approx(2.49)


# worst finding of a check

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("check, frequency, worse, better", [
    ("gain", LOW, {"gain": 3.1}, {"gain": 3.3}),
    ("a1_low", LOW, {"ao": 0.6, "ao_low": 0.55}, {"ao": 0.5, "ao_low": 0.3}),
    ("vc_low", LOW, {"vc": 0.9}, {"vc": 1.2}),
    ("a1_high", HIGH, {"ao": 1.3, "ao_high": 1.4}, {"ao": 1.5, "ao_high": 2.5}),
    ("ceiling", HIGH, {"vbn": 2.0, "ceiling": 2.1}, {"vbn": 2.2, "ceiling": 2.9}),
    ("vc_high", HIGH, {"vc": 2.4}, {"vc": 2.2}),
])
def test_worst_is_the_least_margin(order, check, frequency, worse, better):
    points = [point(frequency, "ss_hot_low", **worse), point(frequency, "ff_cold_high", **better)]
    assert sizing.worst(sizing.judge(points[::order]), check).corner == "ss_hot_low"


@pytest.mark.parametrize("findings, check", [
    (sizing.judge([point(MIDDLE)]), "vc_low"),
    (sizing.judge([point(LOW)]), "vc_high"),
    ([], "gain"),
])
def test_worst_of_no_findings_fails(findings, check):
    with pytest.raises(sizing.SizingError, match=f"no finding for {check}"):
        sizing.worst(findings, check)


# corners

@pytest.mark.parametrize("text", [
    None,
    'kind = "analog"\n[[corner]\nname = "tt"\n',
    'kind = "analog"\nkit = "sky130"\n',
    'kind = "analog"\ncorner = []\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n',
    'kind = "analog"\ncorner = 3\n',
])
def test_bad_limits_file_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_corners(path)


def test_corners_of_the_limits_file():
    corners = sizing.read_corners(ROOT / "signoff" / "vco.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss_hot_low", "ff_cold_high", "sf_hot_low", "fs_cold_high"]
    assert corners[0] == sizing.Corner("tt", "tt", 3.3, 27.0, "nom", "nom")
    assert corners[1] == sizing.Corner("ss_hot_low", "ss", 2.8, 85.0, "high", "high")


# mim unit from the kit

@pytest.mark.parametrize("cap, expected", [
    # sw_cap_mim_ca and sw_cap_mim_dw at each corner: (4.85 um + dw)^2 * ca
    ("nom", (4.85 + 0.15) ** 2 * 2e-15),
    ("high", (4.85 + 0.245) ** 2 * 2.23e-15),
    ("low", (4.85 + 0.055) ** 2 * 1.78e-15),
])
def test_mim_unit_by_hand(cap, expected):
    assert sizing.mim_unit(cap) == pytest.approx(expected, rel=1e-9)


def test_nominal_mim_unit_is_50_ff():
    assert sizing.mim_unit("nom") == pytest.approx(50e-15, rel=1e-9)
    assert sizing.mim_unit("high") > sizing.mim_unit("nom") > sizing.mim_unit("low")


def test_mim_unit_without_its_parameter_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    (tmp_path / "continuous" / "parameters_cap_nom.spice").write_text(
        ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n")
    with pytest.raises(sizing.SizingError, match="sw_cap_mim_dw"):
        sizing.mim_unit("nom", tmp_path)


def test_unknown_capacitor_corner_fails(tmp_path):
    (tmp_path / "continuous").mkdir()
    with pytest.raises(sizing.SizingError):
        sizing.mim_unit("huge", tmp_path)


# node capacitance

NETLIST = """* cell
.subckt cell A B VSS
X0 A G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
Cw0 A B 2e-15
Cw1 A VSS 3e-15
Cw2 B VSS 5e-15
Cw3 A A 7e-15
.ends cell
"""


def test_net_capacitance_counts_each_capacitor_on_both_its_nets(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert sizing.net_capacitance(path) == pytest.approx({"A": 5e-15, "B": 7e-15, "VSS": 8e-15})


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace("3e-15", "3fF"), "is not a capacitance"),
    (NETLIST.replace("Cw2 B VSS 5e-15", "Cw2 B VSS"), "has 3 fields"),
    (NETLIST.replace("5e-15", "-5e-15"), "is not a capacitance"),
    (NETLIST.replace("5e-15", "nan"), "is not a capacitance"),
    (NETLIST.replace(".subckt cell A B VSS", ""), "is outside a .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, says):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=says):
        sizing.net_capacitance(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.net_capacitance(tmp_path / "none.spice")


BLOCK = """* ring_vco, extracted by Magic
.subckt ring_vco VDD VSS EN VC VREF IBIAS OUTP OUTN
Cw0 n1p n1n 20f
Cw1 n1p VSS 40f
Cw2 n1n VSS 41f
Cw3 n2p VSS 50f
Cw4 n2n VSS 52f
Cw5 OUTP n2n 3f
Cw6 OUTP VSS 60f
Cw7 OUTN VSS 61f
.ends ring_vco
"""


def test_node_wiring_of_the_block_by_hand(tmp_path):
    (tmp_path / "ring_vco.spice").write_text(BLOCK)
    wiring = sizing.node_wiring(tmp_path)
    assert list(wiring) == ["n1p", "n1n", "n2p", "n2n", "OUTP", "OUTN"]
    assert [wiring[node] * 1e15 for node in wiring] == pytest.approx([60, 61, 50, 55, 63, 61])


def test_node_wiring_is_found_in_either_case(tmp_path):
    (tmp_path / "ring_vco.spice").write_text(BLOCK.replace("n1p", "N1P").replace("OUTN", "outn"))
    assert sizing.node_wiring(tmp_path)["n1p"] == pytest.approx(60e-15)


def test_a_node_missing_from_the_block_fails(tmp_path):
    (tmp_path / "ring_vco.spice").write_text(BLOCK.replace("n2p", "n2x"))
    with pytest.raises(sizing.SizingError, match="ring_vco.spice: no capacitance on n2p"):
        sizing.node_wiring(tmp_path)


def test_a_missing_block_netlist_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="ring_vco.spice"):
        sizing.node_wiring(tmp_path)


@pytest.mark.parametrize("pairs, units", [(7.49, 14), (7.51, 16), (6.6, 14), (8.6, 18)])
def test_cd_units_are_even_and_nearest_the_target(pairs, units):
    # what the target leaves to MiM, in pairs of 50 fF units
    parasitic = sizing.node_target() - pairs * 100e-15
    found = sizing.cd_units(50e-15, parasitic)
    assert found == (units, units - 2)


@pytest.mark.parametrize("text", [
    "junction: pair=1.7e-14 load=4.6e-16 park=8e-16\n",
    "before\njunction: pair=1.7e-14 load=4.6e-16 park=8e-16 \nafter\n",
])
def test_junction_line(text):
    assert sizing.read_junctions(text, "tt") == {"pair": 1.7e-14, "load": 4.6e-16, "park": 8e-16}


@pytest.mark.parametrize("text", [
    "",
    "junction: pair=1.7e-14 load=4.6e-16\n",
    "junction: pair=1.7e-14 load=x park=8e-16\n",
    "junction: pair=0 load=4.6e-16 park=8e-16\n",
    "junction: pair=nan load=4.6e-16 park=8e-16\n",
])
def test_garbled_junction_line_fails(text):
    with pytest.raises(sizing.SizingError, match="tt: "):
        sizing.read_junctions(text, "tt")


def test_pair_junction_by_hand(tmp_path):
    # the pair's drain at 0.2 V under a 3.3 V well, from the phv model at tt: cjs = sw_psd_nw_cj,
    # cjsws and cjswgs scaled by sw_psd_nw_cj / 7.3802e-4, permod = 1 so the sidewall is pd - w
    cj = 0.0007408
    scale = cj / 7.3802e-4
    reverse = 3.3 - 0.2
    area = cj * 1.4e-12 * (1 + reverse / 0.6587) ** -0.33956
    side = 9.960545e-11 * scale * 0.28e-6 * (1 + reverse / 1) ** -0.24676
    edge = 1.47314e-10 * scale * 10e-6 * (1 + reverse / 3) ** -0.81
    corner = sizing.read_corners()[0]
    curves = sizing.run_curves(corner, tmp_path)
    assert curves["junction"]["pair"] == pytest.approx(12 * (area + side + edge), rel=0.02)


# the hand analysis with ngspice

def test_nodes_follow_the_ring():
    # the nets between the stages of the ring, which cd_array's capacitors reach
    text = (ROOT / "vco" / "ring_vco.spice").read_text()
    stages = {net.lower() for line in re.findall(r"^XS\d (\S+ \S+ \S+ \S+) ", text, re.M) for net in line.split()}
    tops = {capacitor["top"].lower()
            for capacitor in tomllib.loads((ROOT / "cells" / "cd_array.toml").read_text())["capacitors"].values()}
    assert {node.lower() for node in sizing.NODES} == stages == tops


def test_the_junction_devices_take_the_schematic_diffusion():
    # the sizing plans the arrayed drains itself, so that it need not read the sizing it writes
    schematic = script("vco/schematic.py")
    drawn = schematic.arrays(ROOT / "cells", ROOT / "vco" / "sizing.toml")
    for name in sizing.NODE_DRAINS:
        line = sizing.drain(name, sizing.NFET if name != "pair" else sizing.PFET)
        fields = dict(word.split("=") for word in line.split() if "=" in word)
        (ad, pd), (area_s, ps) = drawn[name]
        assert (float(fields["ad"]), float(fields["pd"])) == pytest.approx((ad / 1e6, pd / 1e3))
        assert (float(fields["as"]), float(fields["ps"])) == pytest.approx((area_s / 1e6, ps / 1e3))
