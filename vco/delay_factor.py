import argparse
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "vco"))

import sizing  # noqa: E402
import tune_post  # noqa: E402

TAIL = "@m.xdut.xmirror.xm12ac.msky130_fd_pr__pfet_g5v0d10v5[id]"


class FactorError(RuntimeError):
    pass


def nearest_run(folder, target=sizing.TARGET_HZ):
    """The oscillating in-band run of a tune bench folder whose counted frequency lies nearest target."""
    try:
        results = tune_post.measure_folder(folder)
    except tune_post.BenchError as error:
        raise FactorError(str(error)) from None
    results = [result for result in results if result.run.name.startswith("band_") and not result.fault]
    if not results:
        raise FactorError(f"{folder}: no band run oscillates")
    return min(results, key=lambda result: abs(result.frequency - target))


def node_capacitance(table):
    """A stage node's capacitance at tt as the sizing counts it, in farads."""
    try:
        value = float(table["node"]["total_ff"]) * 1e-15
    except (KeyError, TypeError, ValueError):
        raise FactorError("the sizing gives no node capacitance (total_ff of [node])") from None
    if not 0 < value < 1e-9:
        raise FactorError(f"the sizing's node capacitance {value * 1e15:g} fF is not a size")
    return value


def factor(frequency, capacitance, tail):
    """The ratio of the measured frequency to the delay relation's I2 / (6 C VREF)."""
    return frequency * 6 * capacitance * sizing.VREF / tail


def op_deck(corner, netlist, vc):
    return sizing.header(corner) + f"""
.include {netlist}
xdut vdd 0 en vc vref ibias outp outn ring_vco
vdd vdd 0 {corner.vdd}
ven en 0 {corner.vdd}
vvc vc 0 {vc}
vref vref 0 {sizing.VREF}
iref vdd ibias 2u
.control
op
let tail = abs({TAIL})
echo "tail: $&tail"
.endc
.end
"""


def tail_current(corner, netlist, vc, folder):
    """I2 of stage 1 at an operating point of the netlist with EN high and VC at vc."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "tail.sp").write_text(op_deck(corner, Path(netlist).resolve(), vc))
    run = subprocess.run(["ngspice", "-b", "tail.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("tail: ")]
    if run.returncode or len(found) != 1:
        raise FactorError(f"the operating point failed:\n{(run.stdout + run.stderr)[-1500:]}")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the delay factor from a tune bench run at tt")
    parser.add_argument("run", type=Path, help="the tune bench's run folder at tt (its run.log and waveforms)")
    parser.add_argument("--sizing", type=Path, default=ROOT / "vco" / "sizing.toml")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "ring_vco.spice")
    args = parser.parse_args(argv)
    try:
        table = tomllib.loads(args.sizing.read_text())
        capacitance = node_capacitance(table)
        corner = sizing.read_corners()[0]
        result = nearest_run(args.run)
        tail = tail_current(corner, args.netlist, result.run.vc, tempfile.mkdtemp(prefix="factor"))
    except (OSError, tomllib.TOMLDecodeError, FactorError, sizing.SizingError) as error:
        print(f"delay factor: {error}", file=sys.stderr)
        return 2
    print(f"run {result.run.name}: vc {result.run.vc:.5g} V, {result.frequency / 1e6:.5g} MHz")
    print(f"tail current {tail * 1e6:.4g} uA, node capacitance {capacitance * 1e15:.4g} fF")
    print(f"delay factor {factor(result.frequency, capacitance, tail):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
