import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wurlay.checks import extract
from wurlay.checks.gates import CheckError, read_top
from wurlay.router import CAP, LI, MET1, MET2, WIDTH, read_netlist
from wurlay.spec import SpecError
from wurlay.tech import ROUTE_PITCH

CONDUCTORS = ("li", "mcon", "met1", "via", "met2")
METALS = {"li": LI, "met1": MET1, "met2": MET2}
NAMES = {index: name for name, index in METALS.items()}


@dataclass(frozen=True)
class Wiring:
    """A net's own wiring in the top cell: centreline length in nm on each metal, and its cuts."""
    net: str
    lengths: dict
    mcons: int
    vias: int

    @property
    def length(self):
        return sum(self.lengths.values())

    @property
    def cuts(self):
        return self.mcons + self.vias

    def describe(self):
        layers = ", ".join(f"{name} {um(self.lengths[name])}" for name in ("li", "met1", "met2") if self.lengths[name])
        return (f"{self.net} {um(self.length)} um ({layers or 'no wire'}), "
                f"{self.cuts} cuts ({self.vias} via, {self.mcons} mcon)")


def um(nm):
    return f"{nm / 1000:.3f}"


def side(box):
    return box.width() if box.width() == box.height() else 0


def centreline(region, metal):
    """The length of a wire drawn as runs of the layer's width along x or y, each run counted once."""
    width, name = WIDTH[metal], NAMES[metal]
    wire = region.merged()

    # runs thinned to 2 nm strips and split by direction, leaving li1 landings as 2 nm squares
    shrink = width // 2 - 1
    thin = wire.sized(-shrink)

    # the mode is passed because klayout would read sized(-1, 0) as a 1 nm shrink in mode 0
    across = thin.sized(-1, 0, 2).sized(1, 0, 2)
    along = thin.sized(0, -1, 2).sized(0, 1, 2)
    nodes = thin - across - along

    # a strip is longer than its run by the two end caps less the width it lost
    overhang = 2 * CAP[metal] - width + 2
    total = 0
    rebuilt = db.Region()
    pieces = [(polygon, polygon.bbox().height(), polygon.bbox().width()) for polygon in across.each()]
    pieces += [(polygon, polygon.bbox().width(), polygon.bbox().height()) for polygon in along.each()]
    pieces += [(polygon, side(polygon.bbox()), 2) for polygon in nodes.each()]
    for polygon, thickness, length in pieces:
        box = polygon.bbox().enlarged(shrink, shrink)
        if not polygon.is_box() or thickness != 2:
            raise CheckError(f"a {box} {name} wire is not {width} nm wide")
        if length < overhang:
            raise CheckError(f"a {box} {name} wire is shorter than its two end caps")
        total += length - overhang
        rebuilt.insert(box)

    # metal that no run rebuilds would go unmeasured
    for polygon in (wire ^ rebuilt).each():
        raise CheckError(f"a {polygon.bbox()} {name} wire is not {width} nm wide")
    return total


def measure(path, nets):
    """The top cell's own wiring of each named net, found by extraction of li1, met1 and met2 with their cuts."""
    layout, top = read_top(path)
    if layout.dbu != 0.001:
        raise CheckError(f"{path}: database unit {layout.dbu} um, 0.001 expected")
    l2n, conductors = extract.stack(layout, top, CONDUCTORS)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"{path}: nothing extracted")

    found = {}
    for name in nets:
        net = circuit.net_by_name(name)
        if net is None:
            raise CheckError(f"{path}: no net {name} is labelled in the top cell")
        lengths = {}
        for metal, index in METALS.items():
            lengths[metal] = centreline(l2n.shapes_of_net(net, conductors[metal], False), index)
        mcons = l2n.shapes_of_net(net, conductors["mcon"], False).merged().count()
        vias = l2n.shapes_of_net(net, conductors["via"], False).merged().count()
        found[name] = Wiring(name, lengths, mcons, vias)
    return found


def check_pairs(path, pairs):
    """Each pair's two nets differ in wire length by at most one grid step and have equal cut counts."""
    if not pairs:
        raise CheckError(f"{path}: the net list has no pairs")
    wiring = measure(path, [net for pair in pairs for net in pair])
    lines, unequal = [], []
    for first, second in pairs:
        a, b = wiring[first], wiring[second]
        difference = abs(a.length - b.length)
        faults = []
        if difference > ROUTE_PITCH:
            faults.append(f"lengths differ by {um(difference)} um, more than one grid step ({um(ROUTE_PITCH)} um)")
        if a.cuts != b.cuts:
            faults.append(f"cut counts {a.cuts} and {b.cuts} differ")
        if faults:
            unequal.append(f"pair {first}, {second} is unequal: {'; '.join(faults)}")
        lines.append(f"    pair {first}, {second}: {a.describe()}; {b.describe()}")
    if unequal:
        return False, "; ".join(unequal), lines
    count = "1 pair" if len(pairs) == 1 else f"{len(pairs)} pairs"
    return True, f"{count} equal within one grid step ({um(ROUTE_PITCH)} um) with equal cuts", lines


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--nets", default="cells/routed", help="folder of the net lists, one CELL.toml a GDS")
    known, rest = parser.parse_known_args(argv)

    def check(path):
        netlist = Path(known.nets) / f"{Path(path).stem}.toml"
        try:
            pairs = read_netlist(netlist).pairs
        except SpecError as error:
            raise CheckError(f"{netlist}: {error}") from None
        return check_pairs(path, pairs)

    return extract.main("routes", "lengths and cuts of every routed pair, from the GDS and the net list", check, rest)


if __name__ == "__main__":
    sys.exit(main())
