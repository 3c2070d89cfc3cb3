"""The jitter bench, which signoff runs once for each corner as a command:

    .venv/bin/python bench/jitter.py [--seed N]

It writes its decks into $SIGNOFF_DIR from bench/jitter.sp, the netlist $SIGNOFF_NETLIST and the models of
$SIGNOFF_HEADER, runs each in its own ngspice process, and prints the figures of bench/jitter_post.py.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import jitter_post
from wurlay.reduce import Card, ReduceError, read_cards, words
from tune_post import BenchError, count_frequency, find_cycles, oscillation_fault, read_waveform

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "jitter.sp"
TYPICAL = "tt"
MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
PASSIVE = ("sky130_fd_pr__cap_mim_m3_1",)

TARGET_HZ = 20e6
# 20 MHz lies at VC = 1.21 to 1.75 V at the five corners on the extracted block; the first step takes
# the model's gain (vco/model/params.va)
SEEK_START = 1.45
SEEK_GAIN = 22e6
SEEK_RUNS = 4
SEEK_TOLERANCE = 0.01
SEEK_END = 2.2e-6
SEEK_WINDOW = 1.6e-6
VC_RANGE = (0.5, 2.5)

# a device gets sources when it carries this much current with this much voltage across it; a switch
# that is fully on is left out (the kit gives such a device negative thermal noise in .noise)
MIN_CURRENT = 10e-9
MIN_VDS = 0.05

NOISE_POINTS = (1e5, 1e6, 1e7)
WHITE_AT = 1e6
# the held values change every NT: their density falls by 1.2% at 60 MHz, the third harmonic, and each
# change is a breakpoint of the transient, which sets its cost
NT = 1e-9
# the Voss sum of hold times a factor of 2 apart follows K / f^alpha within 17% from 0.3 to 30 MHz; it is
# fitted up to 50 MHz, above which the white part rules
VOSS_RATIO = 2
VOSS_TOP = 50e6
SETTLE = 2.5e-6
# the transient runs this many periods past the settling time, so that PERIODS full ones lie inside
SPARE_PERIODS = 4
BALANCE = 0.01


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: str


@dataclass(frozen=True)
class Source:
    device: Device
    current: float
    vds: float
    white: float
    flicker: float
    alpha: float


def statements(text, path):
    """The words of each statement of a netlist or deck, continuations joined and comments dropped."""
    try:
        cards = [item for item in read_cards(text) if isinstance(item, Card)]
    except ReduceError as error:
        raise BenchError(f"{path}: {error}") from None
    return [words(card.text) for card in cards]


def read_ring(path, name="ring_vco"):
    """The ports of subcircuit name in path and its MOS devices, each with the nets of its terminals.
    A nested instance, a device of a model the bench does not know or a missing subcircuit fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    ports, devices, inside = None, [], False
    for statement in statements(path.read_text(errors="replace"), path):
        head = statement[0].lower()
        if head == ".subckt" and len(statement) > 1 and statement[1].lower() == name:
            ports, inside = statement[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            nets = [word for word in statement[1:] if "=" not in word]
            model = nets[-1].lower()
            params = " ".join(word for word in statement[1:] if "=" in word)
            if model in MOS and len(nets) == 5:
                devices.append(Device(statement[0], *nets[:4], model, params))
            elif model not in PASSIVE:
                raise BenchError(f"{path}: {statement[0]} is a {model}, which the jitter bench can neither copy nor skip")
        elif inside and head[0] not in "crd.":
            raise BenchError(f"{path}: element {statement[0]} inside {name} is of a kind the jitter bench does not read")
    if ports is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    if not devices:
        raise BenchError(f"{path}: {name} holds no MOS device")
    return ports, devices


def outer_nets(deck_text, ports):
    """ring_vco's ports by the bench deck's nets on its xdut line, so that a source inside the block
    names a port by the net outside it."""
    for words in statements(deck_text, DECK.name):
        if words[0].lower() == "xdut":
            if len(words) != len(ports) + 2 or words[-1].lower() != "ring_vco":
                raise BenchError(f"{DECK.name}: xdut connects {len(words) - 2} nets to ring_vco's {len(ports)} ports")
            return {port.lower(): net.lower() for port, net in zip(ports, words[1:-1])}
    raise BenchError(f"{DECK.name}: no xdut line")


def node(net, outer):
    """A net of ring_vco as the top level of the bench's deck names it."""
    return outer.get(net.lower(), f"xdut.{net.lower()}")


def voltage_name(net, outer):
    name = node(net, outer)
    return None if name == "0" else name


class Runner:
    def __init__(self, folder, header, netlist, deck_text, seed):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.deck_text = deck_text
        self.seed = seed
        (self.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    def run(self, name, body):
        """Write name.sp and run it; its output goes to name.log, which is returned."""
        deck = self.folder / f"{name}.sp"
        deck.write_text(body)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice run {name} failed (status {result.returncode}): "
                             + (errors[0] if errors else log.strip().splitlines()[-1] if log.strip() else "no output"))
        return log

    def ring_deck(self, title, vc, extra, control):
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n.param vcx={vc:.6f}\n"
                f"{self.deck_text}\n{extra}\n.control\n{control}\n.endc\n.end\n")


def seek_frequency(runner, k, vc):
    control = (f"set wr_singlescale\nset wr_vecnames\ntran 0.5n {SEEK_END:g}\n"
               f"wrdata seek_{k}.dat v(outp) v(outn)")
    runner.run(f"seek_{k}", runner.ring_deck(f"jitter bench: seek run {k} at VC = {vc:.4f} V", vc, "", control))
    waveform = read_waveform(runner.folder / f"seek_{k}.dat", jitter_post.COLUMNS)
    cycles = find_cycles(waveform["time"], waveform["v(outp)"] - waveform["v(outn)"]).between(SEEK_WINDOW, SEEK_END)
    fault = oscillation_fault(cycles)
    if fault:
        raise BenchError(f"seek run {k} at VC = {vc:.4f} V does not oscillate after {SEEK_WINDOW * 1e6:g} us ({fault})")
    return count_frequency(cycles)


def next_vc(points):
    """The next VC to try: along the model's gain from the first point, then a secant through the last two."""
    if len(points) == 1:
        vc, f = points[0]
        step = (TARGET_HZ - f) / SEEK_GAIN
    else:
        (va, fa), (vb, fb) = points[-2:]
        if fb == fa:
            raise BenchError(f"the frequency does not move between VC = {va:.4f} and {vb:.4f} V")
        step = (TARGET_HZ - fb) * (vb - va) / (fb - fa)
        vc = vb
    return min(max(vc + step, VC_RANGE[0]), VC_RANGE[1])


def seek(runner, log):
    points = []
    vc = SEEK_START
    for k in range(SEEK_RUNS):
        f = seek_frequency(runner, k, vc)
        points.append((vc, f))
        log.append(f"seek: run={k} vc={vc:.6f} f={f:.6g}")
        if abs(f / TARGET_HZ - 1) <= SEEK_TOLERANCE:
            return vc, f
        vc = next_vc(points)
    raise BenchError(f"20 MHz not within {SEEK_TOLERANCE * 100:g}% after {SEEK_RUNS} runs: "
                     + ", ".join(f"{f / 1e6:.3f} MHz at {v:.4f} V" for v, f in points))


PRINTED = re.compile(r"^\s*([^\s=]+)\s+=\s+(\S+)\s*$")


def printed_values(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def operating_point(runner, vc, devices, outer):
    """Every net's voltage at the operating point, by ring_vco's net name."""
    nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)})
    names = [voltage_name(net, outer) for net in nets]
    control = "op\n" + "\n".join(f"print v({name})" for name in names if name) + "\nprint v(outp) v(outn)"
    values = printed_values(runner.run("op", runner.ring_deck(f"jitter bench: operating point at VC = {vc:.4f} V",
                                                              vc, "", control)))
    voltages = {}
    for net, name in zip(nets, names):
        key = f"v({name})" if name else None
        if key and key not in values:
            raise BenchError(f"op.log: no voltage of net {net}")
        voltages[net] = values[key] if key else 0.0
    for key in ("v(outp)", "v(outn)"):
        if key not in values:
            raise BenchError(f"op.log: no {key}")
    if abs(values["v(outp)"] - values["v(outn)"]) > BALANCE:
        raise BenchError(f"the operating point is not balanced: V(OUTP) - V(OUTN) = "
                         f"{(values['v(outp)'] - values['v(outn)']) * 1e3:.1f} mV")
    return voltages


def noise_deck(devices, voltages, header):
    lines = [f"* jitter bench: drain-current noise of {len(devices)} devices, each alone at its operating point",
             f".include {header}"]
    for k, device in enumerate(devices):
        lines.append(f"xc{k} d{k} g{k} s{k} b{k} {device.model} {device.params}")
        for terminal, net in zip("dgsb", (device.drain, device.gate, device.source, device.body)):
            lines.append(f"v{terminal}{k} {terminal}{k} 0 {voltages[net]:.9g}")
    # the drain currents summed, each reaching the output with a gain of 1 V/A and no other device's noise
    terms = [f"i(vd{k})" for k in range(len(devices))]
    lines.append("bsum sum 0 v = " + terms[0])
    lines.extend(f"+ + {term}" for term in terms[1:])
    lines.append("vin in 0 dc 0 ac 1\nrin in 0 1k")
    control = ["op"] + [f"print i(vd{k})" for k in range(len(devices))]
    control += ["set sqrnoise", f"noise v(sum) vin dec 1 {NOISE_POINTS[0]:g} {NOISE_POINTS[-1]:g} 1",
                "setplot noise1", "set wr_singlescale", "set wr_vecnames", "wrdata densities.dat all"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def read_noise(path, count):
    """Per device, its density in A^2/Hz by generator at each frequency of NOISE_POINTS."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path}: no noise data")
    names = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    frequency = table[:, names.index("frequency")]
    rows = []
    for point in NOISE_POINTS:
        match = np.flatnonzero(np.isclose(frequency, point, rtol=1e-6))
        if not len(match):
            raise BenchError(f"{path}: no point at {point:g} Hz")
        rows.append(match[0])
    densities = [dict() for _ in range(count)]
    pattern = re.compile(r"^onoise\.m\.xc(\d+)\.m[^.]+\.(\w+)$")
    for column, name in enumerate(names):
        match = pattern.match(name)
        if match:
            densities[int(match.group(1))][match.group(2)] = table[rows, column]
    for k, density in enumerate(densities):
        if "id" not in density or "1overf" not in density:
            raise BenchError(f"{path}: device copy xc{k} has no channel or flicker noise column")
    return densities


def noise_sources(runner, devices, voltages):
    deck = noise_deck(devices, voltages, runner.header)
    values = printed_values(runner.run("densities", deck))
    densities = read_noise(runner.folder / "densities.dat", len(devices))
    sources, table = [], []
    at = NOISE_POINTS.index(WHITE_AT)
    for k, (device, density) in enumerate(zip(devices, densities)):
        key = f"i(vd{k})"
        if key not in values:
            raise BenchError(f"densities.log: no drain current of {device.name}")
        current = values[key]
        vds = voltages[device.drain] - voltages[device.source]
        white = sum(value[at] for generator, value in density.items() if generator != "1overf")
        flicker = density["1overf"]
        keep = abs(current) >= MIN_CURRENT and abs(vds) >= MIN_VDS and device.drain != device.source
        reason = "source" if keep else "left out"
        if keep:
            if not (math.isfinite(white) and white > 0 and np.all(np.isfinite(flicker)) and np.all(flicker >= 0)):
                raise BenchError(f"{device.name}: .noise gives white {white:.3g} and flicker {flicker[at]:.3g} A^2/Hz")
            alpha = flicker_slope(flicker)
            sources.append(Source(device, current, vds, white, flicker[at] * WHITE_AT ** alpha if alpha else 0.0, alpha))
        table.append(f"{device.name} d={device.drain} s={device.source} id={current:.4g} vds={vds:.4g} "
                     f"white={white:.4g} flicker_1MHz={flicker[at]:.4g} {reason}")
    (runner.folder / "devices.txt").write_text("\n".join(table) + "\n")
    if not sources:
        raise BenchError("no device carries current with a voltage across it")
    return sources


def flicker_slope(flicker):
    """The exponent alpha of a flicker density K / f^alpha over NOISE_POINTS, 0 where there is none."""
    if np.all(flicker == 0):
        return 0.0
    if np.any(flicker <= 0):
        raise BenchError(f"a flicker density of zero at some frequency and not at others: {flicker}")
    alpha = -np.polyfit(np.log(NOISE_POINTS), np.log(flicker), 1)[0]
    if not 0.5 <= alpha <= 2:
        raise BenchError(f"flicker slope {alpha:.3f} lies outside 0.5 to 2")
    return float(alpha)


def voss_holds(end):
    """Hold times of the flicker sources: NT times powers of VOSS_RATIO, up to the first past the run's end."""
    holds = [NT * VOSS_RATIO]
    while holds[-1] < end:
        holds.append(holds[-1] * VOSS_RATIO)
    return np.array(holds)


def voss_variances(coefficient, alpha, holds, low, high):
    """Variances of the held values whose sum has the one-sided density coefficient / f^alpha, fitted in a
    least-squares sense on a log scale between low and high."""
    weight = holds ** (alpha - 1)
    f = np.logspace(math.log10(low), math.log10(high), 60)
    shape = 2 * (weight[None, :] * holds[None, :] * np.sinc(f[:, None] * holds[None, :]) ** 2).sum(axis=1)
    scale = math.exp(np.mean(np.log(coefficient / f ** alpha) - np.log(shape)))
    return scale * weight


# trnoise would be the usual source, but ngspice 45 fills its Gaussian pool at start-up from a seed of the
# process id, so no seed repeats it; trrandom draws from the generator that setseed sets and repeats bit for
# bit. White noise of density S is a value held for NT with variance S / (2 NT), and flicker noise the sum
# of held values over hold times NT 2^k (the Voss construction).
def source_lines(sources, scale, end, outer):
    """The noise current sources of every device at scale times their densities."""
    lines = []
    holds = voss_holds(end)
    for k, source in enumerate(sources):
        plus, minus = node(source.device.drain, outer), node(source.device.source, outer)
        sigma = scale * math.sqrt(source.white / (2 * NT))
        lines.append(f"inw{k} {plus} {minus} dc 0 trrandom(2 {NT:g} 0 {sigma:.6g} 0)")
        if source.flicker > 0:
            variances = voss_variances(source.flicker, source.alpha, holds, 1 / end, VOSS_TOP)
            for j, (hold, variance) in enumerate(zip(holds, variances)):
                lines.append(f"inf{k}_{j} {plus} {minus} dc 0 trrandom(2 {hold:g} 0 {scale * math.sqrt(variance):.6g} 0)")
    return "\n".join(lines)


def transient(runner, name, scale, vc, end, sources, outer):
    # the run without noise keeps its sources at zero, so that it steps through the same breakpoints
    extra = source_lines(sources, scale, end, outer)
    control = (f"set wr_singlescale\nset wr_vecnames\nsetseed {runner.seed}\n"
               f"tran 0.5n {end:.6g} 0 {NT:g}\nwrdata {name}.dat v(outp) v(outn)")
    runner.run(name, runner.ring_deck(f"jitter bench: {name} run, sources at {scale:g} times their densities",
                                      vc, extra, control))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=1, help="the noise sources' seed (setseed)")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"jitter: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        deck_text = DECK.read_text()
        ports, devices = read_ring(netlist)
        outer = outer_nets(deck_text, ports)
        runner = Runner(folder, header, netlist, deck_text, args.seed)
        log = []
        vc, f_seek = seek(runner, log)
        voltages = operating_point(runner, vc, devices, outer)
        sources = noise_sources(runner, devices, voltages)
        end = SETTLE + (jitter_post.PERIODS + SPARE_PERIODS) / f_seek
        runs = [("noise", 1)] + ([("double", 2), ("off", 0)] if corner == TYPICAL else [])
        for name, scale in runs:
            transient(runner, name, scale, vc, end, sources, outer)
            log.append(f"jitter: run={name} file={name}.dat vc={vc:.6f} scale={scale:g} settle={SETTLE:g} end={end:.6g}")
        (folder / "run.log").write_text("\n".join(log) + "\n")
        print(f"jitter: {len(sources)} of {len(devices)} devices carry noise sources (devices.txt), VC = {vc:.4f} V")
    except BenchError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    return jitter_post.main([str(folder)])


if __name__ == "__main__":
    sys.exit(main())
