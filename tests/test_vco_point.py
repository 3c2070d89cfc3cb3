import re
import tomllib
from pathlib import Path

import pytest

import loads
import tune_post
from tests.loading import script
from tests import spice
from tests.spice import ngspice, write_ring

ROOT = Path(__file__).resolve().parent.parent
# where the tune bench at tt on the extracted block runs nearest 20 MHz (band_4 at 1.4199 V, doc/results.rst,
# Sizing from the extraction)
VC = 1.42
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
WINDOW = (1.4e-6, 2.4e-6)


sizing = script("vco/sizing.py")


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    """One transient of the schematic at tt from EN rising, and its operating point with EN held high."""
    folder = tmp_path_factory.mktemp("point")
    write_ring(folder)
    tt = spice.corner("tt")
    wires = spice.stand_ins()
    top = f"""{spice.header("tt")}xdut vdd 0 en vc vref ibias outp outn ring_vco
cloadp outp 0 100f
cloadn outn 0 100f
{wires}vdd vdd 0 {{vdd}}
vvc vc 0 {VC}
vref vref 0 0.4
bref vdd ibias i = 2u * v(en) / {{vdd}}
"""
    transient = ngspice(folder, top + f"""ven en 0 pwl(0 0 50n 0 52n {{vdd}})
.control
set wr_singlescale
set wr_vecnames
tran 0.5n {WINDOW[1]}
let d = v(outp) - v(outn)
meas tran t_first when d=0 rise=1 from={WINDOW[0]}
meas tran t_sixth when d=0 rise=6 from={WINDOW[0]}
let meas_f = 5 / (t_sixth - t_first)
print meas_f
wrdata point.dat v(outp) v(outn) i(vdd) v(en) v(xdut.vbn)
.endc
.end
""")
    devices = {"tail": "xmirror.xm12a", "replica": "xmirror.xmi1", "diode": "xmirror.xmp0"}
    names = " ".join(f"@m.xdut.{path}.m{PFET}[id]" for path in devices.values())
    operating = ngspice(folder, top + f"""ven en 0 {{vdd}}
.control
save all {names}
op
print {names}
print v(xdut.vbn)
.endc
.end
""")
    currents = {}
    for key, path in devices.items():
        match = re.search(rf"^@m\.xdut\.{re.escape(path)}\.\S+\[id\] = (\S+)", operating, re.M)
        assert match, f"no current for {path}"
        currents[key] = float(match.group(1))
    meas_f = float(re.search(r"^meas_f = (\S+)", transient, re.M).group(1))
    vbn = float(re.search(r"^v\(xdut\.vbn\) = (\S+)", operating, re.M).group(1))
    return {"wave": tune_post.read_waveform(folder / "point.dat"), "meas_f": meas_f, "currents": currents,
            "vbn": vbn, "folder": folder, "corner": tt, "deck": top}


def window_figures(wave):
    time, d = wave["time"], wave["v(outp)"] - wave["v(outn)"]
    cycles = tune_post.find_cycles(time, d).between(*WINDOW)
    assert not tune_post.oscillation_fault(cycles)
    frequency = tune_post.count_frequency(cycles)
    current = tune_post.mean_current(time, -wave["i(vdd)"], cycles.start[0], cycles.stop[-1])
    return frequency, current


def test_the_point_carries_the_output_load_and_the_stand_ins(point):
    # the schematic has no wiring of its own, so this deck keeps the six stand-ins that the benches of the
    # extracted block may not carry: four inside the ring, and two that add to the outputs' loads
    faults = loads.load_faults(point["deck"])
    assert len(faults) == 6, faults
    assert sum("inside the ring" in fault for fault in faults) == 4, faults
    assert sum("fF to ground, 100 fF needed" in fault for fault in faults) == 2, faults


def test_crossing_count_agrees_with_meas(point):
    frequency, _ = window_figures(point["wave"])
    assert 16e6 < frequency < 24e6
    assert frequency == pytest.approx(point["meas_f"], rel=1e-3)


def test_supply_current_against_a_hand_sum(point):
    # three tails, the replica source and the mirror diode, plus the bias branches at their design
    # currents: a1 8 + 8, a2 and comparator tails 4 + 4, comparator gain stage 2, ms1 pull-up 4,
    # divider level 1, pb diode 4, cascode diode 2 and the 2 uA reference
    design = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())["device"]
    bias = 1e-6 * (design["a1_tail"]["fingers"] + design["a1_pullup"]["fingers"] + 2 * design["ota_tail"]["fingers"]
                   + design["cmp_pullup"]["fingers"] + design["pullup"]["fingers"] + design["vg_source"]["fingers"]
                   + design["pb_diode"]["fingers"] + 2 + 2)
    currents = point["currents"]
    hand = 3 * currents["tail"] + currents["replica"] + currents["diode"] + bias
    _, measured = window_figures(point["wave"])
    assert measured == pytest.approx(hand, rel=0.05)


def hand_point(frequency, corner="tt"):
    points = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())["point"]
    return next(p for p in points if p["corner"] == corner and p["frequency"] == frequency)


def test_delay_factor_against_the_schematic(point):
    # the recorded factor is the schematic's frequency over the delay relation's, at the node's MiM,
    # junctions and wiring stand-in
    frequency, _ = window_figures(point["wave"])
    table = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())
    cd = table["node"]["total_ff"] * 1e-15
    relation = point["currents"]["tail"] / (6 * cd * table["design"]["vref"])
    assert frequency / relation == pytest.approx(table["design"]["delay_factor"], rel=0.03)


def test_replica_gate_against_the_sizing(point):
    # the schematic runs close to 20 MHz at this VC, where the sizing gives VBN from the load's curve
    frequency, _ = window_figures(point["wave"])
    assert frequency == pytest.approx(20e6, rel=0.05)
    assert point["vbn"] == pytest.approx(hand_point(20e6)["vbn"], rel=0.03)


def test_stage_gain_against_the_sizing(point):
    # one stage at the sizing's 20 MHz operating point, its inputs held at the outputs' level
    hand = hand_point(20e6)
    design = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())["device"]
    pair, load = design["pair"], design["load"]
    fingers, loads = pair["fingers"], load["fingers"]
    deck = f"""{sizing.header(point["corner"])}it vdd t {hand["tail"]}
xa outn inp t vdd {PFET} w={pair["w"]} l={pair["l"]} m={fingers} mult={fingers}
xb outp inn t vdd {PFET} w={pair["w"]} l={pair["l"]} m={fingers} mult={fingers}
xla outp vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={load["w"]} l={load["l"]} m={loads} mult={loads}
xlb outn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={load["w"]} l={load["l"]} m={loads} mult={loads}
vbn vbn 0 {hand["vbn"]}
ein level 0 outp 0 1
rhold level middle 1e9
vinp inp middle dc 0 ac 0.5
vinn inn middle dc 0 ac -0.5
vdd vdd 0 {{vdd}}
.control
op
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
print gain
.endc
.end
"""
    folder = point["folder"] / "stage"
    folder.mkdir(exist_ok=True)
    gain = float(re.search(r"^gain = (\S+)", ngspice(folder, deck), re.M).group(1))
    assert gain == pytest.approx(hand["gain"], rel=0.05)
