import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wurlay.netlist import diffusion_fields, inner_diffusion
from wurlay.reduce import ReduceError
from wurlay.reduce import net_capacitance as capacitance
from wurlay.spec import MosSpec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CROSSINGS = ROOT / "tests" / "cases" / "crossings.toml"
REDUCED = ROOT / "build" / "reduced"
OUT = ROOT / "vco" / "sizing.toml"

VREF = 0.4
BAND_HZ = (16e6, 24e6)
TARGET_HZ = 20e6
VC_RANGE = (0.5, 2.5)
OUTPUT_LOAD = 100e-15
IBIAS = 2e-6
# every pmos source on the pb line is a unit of 1 uA
UNIT_CURRENT = 1e-6
MIN_GAIN = 3.0
CEILING_MARGIN = 0.05
SATURATION = 0.95

# f = DELAY_FACTOR * I2 / (6 C VREF), with C a node's MiM, drain junctions and extracted wiring; the
# factor is the extracted block's 20 MHz point at tt with 100 fF on each output, and it also covers the
# gates on each node and the waveform not settling within a half period
DELAY_FACTOR = 1.688
TAIL_TARGET = 25.5e-6

# junctions are taken with the node at the middle of its swing
NODE_BIAS = VREF / 2

# ring_vco's nets of the six stage nodes, whose extracted wiring takes in the cells' lines, the routes
# and cd_array's strips and bars
NODES = ("n1p", "n1n", "n2p", "n2n", "OUTP", "OUTN")
BLOCK = "ring_vco"
# the drains on each stage node, every one drawn in an array
NODE_DRAINS = ("pair", "load", "park")

# swing centring, chosen from schematic runs over the five corners: the replica carries 13/12 of
# the tail current less a constant sink, which widens the swing where the loads run at a small overdrive;
# less replica current (25/24 of the tail, or a sink of 3.5 or 4 uA) makes VBN's loop relax at
# ff_cold_high with VC under 0.8 V on the extracted block
REPLICA_FINGERS = 26

DEVICES = {
    "logic_n": dict(w=0.5, l=0.5, fingers=2),
    "logic_p": dict(w=1, l=0.5, fingers=2),
    "switch_n": dict(w=0.5, l=0.5, fingers=2),
    "switch_p": dict(w=0.5, l=0.5, fingers=2),
    "ibias_switch": dict(w=2, l=0.5),
    "pc_switch": dict(w=1, l=0.5, fingers=2),
    "boost_switch": dict(w=1, l=0.5, fingers=2),
    "park": dict(w=1, l=0.5, fingers=2),
    "nb_diode": dict(w=1, l=4, fingers=4),
    "pb_sink": dict(w=1, l=4, fingers=8),
    "pc_sink": dict(w=1, l=4, fingers=4),
    "replica_sink": dict(w=1, l=4, fingers=6),
    "offset_sink": dict(w=1, l=4, fingers=12),
    "pb_diode": dict(w=1, l=1, fingers=4),
    "vg_source": dict(w=0.5, l=1, fingers=2),
    "vg_diode": dict(w=0.5, l=4, fingers=2),
    "pc_diode": dict(w=1, l=8),
    "divider": dict(w=0.5, l=20, fingers=2),
    "ota_tail": dict(w=1, l=1, fingers=4),
    "ota_pair": dict(w=2.5, l=2, fingers=4),
    "ota_load": dict(w=0.5, l=2, fingers=4),
    "a1_tail": dict(w=1, l=1, fingers=8),
    "a1_pair": dict(w=2.5, l=8, fingers=4),
    "a1_load": dict(w=1, l=4, fingers=4),
    "a1_gain": dict(w=2, l=2, fingers=2),
    "a1_pullup": dict(w=1, l=1, fingers=8),
    "a1_miller": dict(w=9.075, l=9.075, units=4),
    "a1_zero": dict(w=0.7, l=4),
    "mvi": dict(w=1.4, l=4, fingers=2),
    "mcas": dict(w=10, l=1),
    "a2_comp": dict(w=9.85, l=9.85, units=1),
    "mp0": dict(w=1, l=4, fingers=12),
    "m12": dict(w=1, l=4, fingers=24),
    "mi1": dict(w=1, l=4, fingers=REPLICA_FINGERS),
    "cascode": dict(w=4, l=1),
    "load": dict(w=0.6, l=2.5, fingers=4),
    "replica_cap": dict(w=10.5, l=10.5, units=9),
    "ms1": dict(w=10, l=0.5, fingers=2),
    "pullup": dict(w=1, l=1, fingers=4),
    "boost": dict(w=1, l=1, fingers=10),
    "pair": dict(w=10, l=0.5, fingers=12),
    "cmp_gain": dict(w=1, l=1, fingers=2),
    "cmp_pullup": dict(w=1, l=1, fingers=2),
    "timer_source": dict(w=1, l=1, fingers=1),
    "timer_cap": dict(w=6, l=6, units=4),
    "cd": dict(w=4.85, l=4.85),
}

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def read_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SizingError(f"{path}: corner is not a list of [[corner]] tables")
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "nom"), entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"{path}: corner {entry!r}: {error}") from None
    if not corners:
        raise SizingError(f"{path}: no [[corner]] tables")
    return corners


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise SizingError(f"{folder}: no such folder")
    return folder


def kit_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
    if not match:
        raise SizingError(f"the kit's capacitor parameters have no {name}")
    return float(match.group(1)) + float(match.group(2))


def mim_unit(cap, folder=None):
    """Capacitance of one Cd unit at a capacitor corner, from the kit's area and edge parameters."""
    folder = folder or kit_folder()
    try:
        text = (folder / "continuous" / f"parameters_cap_{cap}.spice").read_text()
    except OSError:
        raise SizingError(f"the kit has no capacitor corner {cap!r}") from None
    area = kit_parameter(text, "sw_cap_mim_ca")
    grow = kit_parameter(text, "sw_cap_mim_dw") * 1e6
    unit = DEVICES["cd"]
    return area * (unit["w"] + grow) * (unit["l"] + grow)


def net_capacitance(path):
    """Every net's capacitance in an extracted netlist: the sum of the capacitors on it, coupling
    counted as if to ground."""
    path = Path(path)
    try:
        return capacitance(path.read_text())[1]
    except (OSError, UnicodeDecodeError, ReduceError) as error:
        raise SizingError(f"{path}: {error}") from None


def node_wiring(folder=REDUCED):
    """Each stage node's wiring in ring_vco's reduced extraction, in farads; the extraction names the
    inner nets in lower case."""
    path = Path(folder) / f"{BLOCK}.spice"
    by_case = {net.lower(): value for net, value in net_capacitance(path).items()}
    wiring = {}
    for node in NODES:
        if node.lower() not in by_case:
            raise SizingError(f"{path}: no capacitance on {node}")
        wiring[node] = by_case[node.lower()]
    return wiring


def header(corner, folder=None):
    folder = folder or kit_folder()
    rescap = {"nom": "typical"}
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_capacitors.spice", f"corners/{corner.process}.spice",
             f"rescap/res_{rescap.get(corner.res, corner.res)}__cap_{rescap.get(corner.cap, corner.cap)}.spice"]
    lines = [f"* ring VCO devices at {corner.name}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {folder / name}" for name in files]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def device(name, model):
    """The model and sizes of one device of the table, fingers as m and mult as in the schematic."""
    entry = DEVICES[name]
    fingers = entry.get("fingers", 1)
    multiple = f" m={fingers} mult={fingers}" if fingers > 1 else ""
    return f"{model} w={entry['w']} l={entry['l']}{multiple}"


def drain(name, model):
    """A device of the table with its fingers' diffusion as the schematic gives it."""
    entry = DEVICES[name]
    spec = MosSpec(name, model.split("__")[1], round(entry["w"] * 1000), round(entry["l"] * 1000),
                   entry.get("fingers", 1))
    return f"{device(name, model)} {diffusion_fields(inner_diffusion(spec))}"


def curve_deck(corner):
    """One ngspice deck that writes every curve the hand analysis reads, and prints the drain
    junctions of a stage node."""
    vdd = corner.vdd
    return header(corner) + f"""
XJP jpd jpg jpg vdd {drain('pair', PFET)}
VJPD jpd 0 {NODE_BIAS}
VJPG jpg 0 {vdd}
XJL jld 0 0 0 {drain('load', NFET)}
VJLD jld 0 {NODE_BIAS}
XJK jkd 0 0 0 {drain('park', NFET)}
VJKD jkd 0 {NODE_BIAS}
XLOAD ld lg 0 0 {device('load', NFET)}
VLD ld 0 {VREF}
VLG lg 0 1
XFAM fd fg 0 0 {device('load', NFET)}
VFD fd 0 0.2
VFG fg 0 1
XPAIR pd pg ps vdd {device('pair', PFET)}
VPS ps 0 1.45
VPD pd 0 0.2
VPG pg 0 0
XMS1 0 mg ms ms {device('ms1', PFET)}
VMS ms 0 2
VMG mg 0 1
XUNIT ud ug vdd vdd {PFET} w={DEVICES['pullup']['w']} l={DEVICES['pullup']['l']}
VUD ud 0 {vdd - 1}
VUG ug 0 {vdd - 1}
XGAIN gd gg 0 0 {device('a1_gain', NFET)}
VGD gd 0 1
VGG gg 0 1
XMVI vd_mvi vc 0 0 {device('mvi', NFET)}
EMVD vd_mvi 0 vdiv 0 1
VVC vc 0 1
IVG vdd vg {DEVICES['vg_source']['w'] * DEVICES['vg_source'].get('fingers', 1) * 1e-6}
XG1 vg vg g2 0 {device('vg_diode', NFET)}
XG2 g2 g2 0 0 {device('vg_diode', NFET)}
VREFS vref 0 {VREF}
XDU vref vg vdiv 0 {device('divider', NFET)}
XDL vdiv vg 0 0 {device('divider', NFET)}
VDD vdd 0 {vdd}
.control
set wr_singlescale
set wr_vecnames
op
let junction_pair = @m.xjp.msky130_fd_pr__pfet_g5v0d10v5[capbd]
let junction_load = @m.xjl.msky130_fd_pr__nfet_g5v0d10v5[capbd]
let junction_park = @m.xjk.msky130_fd_pr__nfet_g5v0d10v5[capbd]
echo "junction: pair=$&junction_pair load=$&junction_load park=$&junction_park"
dc vlg 0 {vdd} 0.005
wrdata load.dat -i(vld)
dc vfd 0 0.45 0.005 vfg 0.8 {vdd} 0.01
wrdata family.dat -i(vfd)
dc vpg 0 1.45 0.002
wrdata pair.dat i(vpd)
alter vpd dc=0.3
dc vpg 0 1.45 0.002
wrdata pair_high.dat i(vpd)
dc vmg 0 2 0.002
wrdata ms1.dat -i(vms)
dc vug {vdd} 0 -0.002
wrdata unit_vgs.dat i(vud)
dc vgg 0 {vdd} 0.002
wrdata gain_vgs.dat -i(vgd)
dc vvc 0 {vdd} 0.005
wrdata mvi.dat -i(emvd)
.endc
.end
"""


def read_columns(path):
    try:
        lines = Path(path).read_text().splitlines()
        data = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, ValueError, IndexError) as error:
        raise SizingError(f"{path}: unreadable curve ({error})") from None
    if data.shape[0] < 2 or not np.isfinite(data).all():
        raise SizingError(f"{path}: too few or non-finite points")
    return data[:, 0], data[:, 1]


def run_curves(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "curves.sp").write_text(curve_deck(corner))
    try:
        run = subprocess.run(["ngspice", "-b", "curves.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{corner.name}: the curve deck timed out") from None
    if run.returncode or re.search(r"^Error", run.stdout + run.stderr, re.M):
        raise SizingError(f"{corner.name}: the curve deck failed:\n{(run.stdout + run.stderr)[-1500:]}")
    curves = {name: read_columns(folder / f"{name}.dat")
              for name in ("load", "pair", "pair_high", "ms1", "unit_vgs", "gain_vgs", "mvi")}
    curves["junction"] = read_junctions(run.stdout, corner.name)
    vds, current = read_columns(folder / "family.dat")
    steps = int(round(0.45 / 0.005)) + 1
    if len(vds) % steps:
        raise SizingError(f"{corner.name}: the load family is not whole sweeps of {steps} points")
    gates = np.arange(len(vds) // steps) * 0.01 + 0.8
    curves["family"] = (gates, vds[:steps], current.reshape(-1, steps))
    return curves


def read_junctions(output, where):
    """The drain junctions of a stage node that the curve deck prints, by device, in farads."""
    match = re.search(r"^junction: pair=(\S+) load=(\S+) park=(\S+)\s*$", output, re.M)
    try:
        values = dict(zip(NODE_DRAINS, (float(value) for value in match.groups())))
    except (AttributeError, ValueError):
        raise SizingError(f"{where}: the curve deck printed no junction line") from None
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise SizingError(f"{where}: a junction capacitance is not a size ({values})")
    return values


def rising(x, y, target, what):
    """x where the rising curve y first reaches target."""
    above = np.flatnonzero(y >= target)
    if len(above) and above[0] == 0 and y[0] == target:
        return float(x[0])
    if len(above) == 0 or above[0] == 0:
        raise SizingError(f"{what}: {target:.4g} is outside the curve ({y.min():.4g} to {y.max():.4g})")
    k = above[0]
    return float(x[k - 1] + (target - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def hand_frequency(tail, cd):
    """Ring frequency from the reference paper's delay relation and the measured factor."""
    return DELAY_FACTOR * tail / (6 * cd * VREF)


def tail_for(frequency, cd):
    return frequency * 6 * cd * VREF / DELAY_FACTOR


def design():
    """Quantities that follow from the device table and the targets."""
    unit_n = IBIAS / DEVICES["nb_diode"]["fingers"]
    return {
        "vref": VREF,
        "delay_factor": DELAY_FACTOR,
        "tail_target_ua": TAIL_TARGET * 1e6,
        "mirror_ratio": DEVICES["m12"]["fingers"] / DEVICES["mp0"]["fingers"],
        "replica_ratio": DEVICES["mi1"]["fingers"] / DEVICES["m12"]["fingers"],
        "replica_sink_ua": DEVICES["replica_sink"]["fingers"] * unit_n * 1e6,
        "offset_ua": DEVICES["offset_sink"]["fingers"] * unit_n * 1e6,
        "pullup_ua": DEVICES["pullup"]["fingers"] * UNIT_CURRENT * 1e6,
        "a1_stage2_ua": DEVICES["a1_pullup"]["fingers"] * UNIT_CURRENT * 1e6,
    }


def node_target():
    """The capacitance of a stage node that gives 20 MHz at the tail target."""
    return TAIL_TARGET * DELAY_FACTOR / (6 * TARGET_HZ * VREF)


def cd_units(unit_nominal, parasitic):
    """Cd units for each node, so that MiM and the node's parasitics come nearest the target, and for
    stage 3 less its 100 fF output load. The count is even: an odd capacitor needs a unit in the array's
    centre column, whose bars reach two capacitors only, and those are stage 3's."""
    units = 2 * round((node_target() - parasitic) / unit_nominal / 2)
    return units, units - round(OUTPUT_LOAD / unit_nominal)


@dataclass
class Point:
    corner: str
    frequency: float
    tail: float
    replica: float
    vbn: float
    gain: float
    ao: float
    ao_low: float
    ao_high: float
    ceiling: float
    vc: float


def ms1_drop(corner, curves, values):
    """ms1's source-gate voltage at the pull-up's current."""
    ms1_gate, ms1_current = curves["ms1"]
    drive = 2 - ms1_gate
    order = np.argsort(drive)
    return rising(drive[order], ms1_current[order], values["pullup_ua"] * 1e-6, f"{corner.name} ms1")


def ceiling_of(corner, curves, values):
    """The highest VBN of the chain: ms1 above a1's top, and no higher than its own pull-up allows."""
    _, unit_overdrive = output_limits(corner, curves, values)
    ao_high = corner.vdd - unit_overdrive
    return min(ao_high + ms1_drop(corner, curves, values), corner.vdd - unit_overdrive)


def analyse(corner, curves, cd, values):
    """Operating point of the block at each band edge and at 20 MHz, from the device curves; cd is the
    whole capacitance of a stage node."""
    ao_low, unit_overdrive = output_limits(corner, curves, values)
    ao_high = corner.vdd - unit_overdrive
    ms1_vsg = ms1_drop(corner, curves, values)
    ceiling = ceiling_of(corner, curves, values)
    points = []
    for frequency in (BAND_HZ[0], TARGET_HZ, BAND_HZ[1]):
        tail = tail_for(frequency, cd)
        replica = values["replica_ratio"] * tail - values["replica_sink_ua"] * 1e-6

        gates, load_current = curves["load"]
        vbn = rising(gates, load_current, replica, f"{corner.name} replica load")

        fam_gates, fam_vds, fam_current = curves["family"]
        row = np.array([np.interp(vbn, fam_gates, fam_current[:, k]) for k in range(len(fam_vds))])
        balance = rising(fam_vds, row, tail / 2, f"{corner.name} stage load at balance")
        conductance = float(np.interp(balance, fam_vds, np.gradient(row, fam_vds)))

        pair_gate, pair_current = curves["pair"]
        drive = 1.45 - pair_gate
        order = np.argsort(drive)
        pair_vsg = rising(drive[order], pair_current[order], tail / 2, f"{corner.name} pair")
        gm = float(np.interp(pair_vsg, drive[order], np.gradient(pair_current[order], drive[order])))
        high_current = curves["pair_high"][1][order]
        pair_conductance = float(np.interp(pair_vsg, drive[order], pair_current[order] - high_current)) / 0.1
        gain = gm / (conductance + pair_conductance)

        ao = vbn - ms1_vsg

        vc_gate, vc_current = curves["mvi"]
        needed = tail / values["mirror_ratio"] - values["offset_ua"] * 1e-6
        vc = rising(vc_gate, vc_current, needed, f"{corner.name} v-to-i") if needed > 0 else float("-inf")

        points.append(Point(corner.name, frequency, tail, replica, vbn, gain, ao, ao_low, ao_high, ceiling, vc))
    return points


def threshold(drive, current):
    """Threshold extrapolated from the steepest point of the square root of a device's current."""
    root = np.sqrt(np.clip(current, 0, None))
    slope = np.gradient(root, drive)
    k = int(np.argmax(slope))
    return float(drive[k] - root[k] / slope[k])


def output_limits(corner, curves, values):
    """A1's lowest output (its output stage's overdrive) and the overdrive of one pMOS source unit."""
    gates, current = curves["gain_vgs"]
    stage = rising(gates, current, values["a1_stage2_ua"] * 1e-6, f"{corner.name} a1 output stage")
    low = stage - threshold(gates, current)

    gates, unit = curves["unit_vgs"]
    drive = corner.vdd - gates
    order = np.argsort(drive)
    drive, unit = drive[order], unit[order]
    vsg = rising(drive, unit, UNIT_CURRENT, f"{corner.name} pmos unit")
    return low, max(vsg - threshold(drive, unit), 0.0)


@dataclass(frozen=True)
class Finding:
    check: str
    corner: str
    frequency: float
    value: float
    limit: float
    passed: bool

    def line(self):
        verdict = "ok" if self.passed else "FAILS"
        return f"{self.check:10s} {self.corner:13s} {self.frequency / 1e6:4.0f} MHz  {self.value:8.3f}  limit {self.limit:7.3f}  {verdict}"


def judge(points):
    """Every check of the sizing at every point, in a fixed order."""
    findings = []
    for p in points:
        findings.append(Finding("gain", p.corner, p.frequency, p.gain, MIN_GAIN, p.gain >= MIN_GAIN))
        if p.frequency in BAND_HZ:
            findings.append(Finding("a1_low", p.corner, p.frequency, p.ao, p.ao_low, p.ao >= p.ao_low))
            findings.append(Finding("a1_high", p.corner, p.frequency, p.ao, p.ao_high, p.ao <= p.ao_high))
            limit = p.ceiling - CEILING_MARGIN
            findings.append(Finding("ceiling", p.corner, p.frequency, p.vbn, limit, p.vbn <= limit))
        if p.frequency == BAND_HZ[0]:
            findings.append(Finding("vc_low", p.corner, p.frequency, p.vc, VC_RANGE[0], p.vc >= VC_RANGE[0]))
        if p.frequency == BAND_HZ[1]:
            findings.append(Finding("vc_high", p.corner, p.frequency, p.vc, VC_RANGE[1], p.vc <= VC_RANGE[1]))
    return findings


def worst(findings, check):
    """The finding of one check with the least margin; margins are signed so that negative fails."""
    chosen = [f for f in findings if f.check == check]
    if not chosen:
        raise SizingError(f"no finding for {check}")
    upper = check in ("a1_high", "ceiling", "vc_high")
    return min(chosen, key=lambda f: (f.limit - f.value) if upper else (f.value - f.limit))


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, str):
        return f'"{value}"'
    return str(value)


def femto(value):
    return toml_value(float(f"{value * 1e15:.4g}"))


def render(values, devices, node, points, findings, ceilings):
    lines = ["# generated by vco/sizing.py from its device table, the kit's models, signoff/vco.limits.toml and",
             "# ring_vco's reduced extraction; edit vco/sizing.py and run make sizing", "", "[design]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in values.items()]
    for name, entry in devices.items():
        lines += ["", f"[device.{name}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]

    # a stage node's capacitance by part, in fF
    lines += ["", "[node]", f"target_ff = {femto(node['target'])}", f"mim_ff = {femto(node['mim'])}",
              f"total_ff = {femto(node['total'])}", f"load_ff = {femto(OUTPUT_LOAD)}"]
    lines += ["", "[node.junction_ff]"]
    lines += [f"{corner} = {femto(value)}" for corner, value in node["junction"].items()]
    lines += ["", "[node.wiring_ff]"]
    lines += [f"{name} = {femto(value)}" for name, value in node["wiring"].items()]
    for p in points:
        lines += ["", "[[point]]"]
        lines += [f"{key} = {toml_value(getattr(p, key))}" for key in
                  ("corner", "frequency", "tail", "replica", "vbn", "gain", "ao", "ao_low", "ao_high", "ceiling", "vc")]
    lines += ["", "[ceiling]"]
    lines += [f"{corner} = {toml_value(value)}" for corner, value in ceilings.items()]
    lines += ["", "[check]"]
    lines += [f"{check} = {toml_value(all(f.passed for f in findings if f.check == check))}"
              for check in dict.fromkeys(f.check for f in findings)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand analysis of the ring VCO and its sizing")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--keep", type=Path, help="folder for the curve decks and their data")
    parser.add_argument("--reduced", type=Path, default=REDUCED,
                        help="folder of ring_vco's reduced extraction (make reduced)")
    args = parser.parse_args(argv)

    try:
        corners = read_corners()
        # the crossings outside CI get their ceilings too, for the tune bench's headroom
        everywhere = corners + [corner for corner in read_corners(CROSSINGS) if corner not in corners]
        if corners[0].name != "tt":
            raise SizingError(f"{LIMITS}: the first corner is {corners[0].name}, not tt")
        folder = kit_folder()
        nominal = mim_unit("nom", folder)
        wiring = node_wiring(args.reduced)
        wired = sum(wiring.values()) / len(wiring)

        work = args.keep or Path(tempfile.mkdtemp(prefix="sizing"))
        with ThreadPoolExecutor(max(1, min(len(everywhere), os.cpu_count() or 1))) as pool:
            curves = dict(zip((corner.name for corner in everywhere),
                              pool.map(lambda c: run_curves(c, work / c.name), everywhere)))
        junction = {corner.name: sum(curves[corner.name]["junction"].values()) for corner in corners}

        units, out_units = cd_units(nominal, wired + junction["tt"])
        devices = {name: dict(entry) for name, entry in DEVICES.items()}
        devices["cd"].update(units=units, out_units=out_units)
        values = design()
        values["cd_unit_ff"] = nominal * 1e15
        values["cd_units"] = units
        # a stage node at each corner: MiM, junctions and the mean wiring
        capacitance = {corner.name: units * mim_unit(corner.cap, folder) + wired + junction[corner.name]
                       for corner in corners}
        node = {"target": node_target(), "mim": units * nominal, "total": capacitance["tt"], "junction": junction,
                "wiring": wiring}

        points = []
        for corner in corners:
            points += analyse(corner, curves[corner.name], capacitance[corner.name], values)
        ceilings = {corner.name: ceiling_of(corner, curves[corner.name], values) for corner in everywhere}
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2

    findings = judge(points)
    for finding in findings:
        print(finding.line())
    for check in dict.fromkeys(f.check for f in findings):
        print(f"worst {worst(findings, check).line()}")
    args.out.write_text(render(values, devices, node, points, findings, ceilings))
    return 0 if all(f.passed for f in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
