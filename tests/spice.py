"""ngspice runs of the ring's schematic for the tests, with the sizing's corner header in place of
the one that signoff writes."""
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from tests.loading import script

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
# a run of the ring's schematic takes about 2 s of one core a microsecond of transient
TIMEOUT = 600

sizing = script("vco/sizing.py")
schematic = script("vco/schematic.py")


def write_ring(folder):
    """The schematic's netlist, as make schematic writes it, in folder/ring_vco.spice."""
    sizing_path = ROOT / "vco" / "sizing.toml"
    table = tomllib.loads(sizing_path.read_text())
    netlist = schematic.expand((ROOT / "vco" / "ring_vco.spice").read_text(), table,
                               schematic.arrays(ROOT / "cells", sizing_path))
    (folder / "ring_vco.spice").write_text(netlist)
    return folder / "ring_vco.spice"


def corner(name):
    return next(entry for entry in sizing.read_corners() if entry.name == name)


def header(corner_name, seed=None):
    """The devices at a corner, with mismatch drawn from seed when one is given, and the ring."""
    text = sizing.header(corner(corner_name))
    if seed is not None:
        assert ".param MC_MM_SWITCH=0" in text, "the sizing's header has no mismatch switch"
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1") + f".option seed={seed}\n"
    return text + ".include ring_vco.spice\n"


def stand_ins():
    """Capacitors that stand in for each stage node's wiring on the schematic, which has none: the sizing's
    figures from ring_vco's extraction, on the outputs by their nets and inside by path."""
    table = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())
    return "".join(f"cwire_{node} {node.lower() if node.startswith('OUT') else f'xdut.{node}'} 0 {value}f\n"
                   for node, value in table["node"]["wiring_ff"].items())


def bench_body(name):
    """A bench deck without its title line, as signoff puts it under its own header, with the wiring stand-ins
    after the ring's instance, because the benches run the extracted block and these runs the schematic."""
    body = (ROOT / "bench" / f"{name}.sp").read_text().split("\n", 1)[1]
    body, count = re.subn(r"^(xdut .* ring_vco\n)", lambda match: match.group(1) + stand_ins(), body, flags=re.M)
    assert count == 1, f"{name}.sp has no single ring instance"
    return body


def start(folder, deck):
    """ngspice started in batch mode on deck in folder, which must hold ring_vco.spice."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    process.folder = folder
    return process


def finish(process):
    """The output of a run that start began, which must end cleanly; it is kept in run.log beside the
    deck, where a bench's post script reads it."""
    output, _ = process.communicate(timeout=TIMEOUT)
    (process.folder / "run.log").write_text(output)
    assert process.returncode == 0 and not re.search(r"^Error", output, re.M), output[-2000:]
    return output


def ngspice(folder, deck):
    return finish(start(folder, deck))


def printed_value(output, name):
    """A value that ngspice printed as 'name = number', from print or from a measure."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    assert match, f"ngspice printed no {name}"
    return float(match.group(1))
