import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from wurlay.checks import extract
from wurlay.checks.gates import CheckError, read_top
from wurlay.router import CAP, LI, MET1, MET2, WIDTH, read_netlist
from wurlay.spec import SpecError
from wurlay.tech import ROUTE_PITCH

CONDUCTORS = ("li", "mcon", "met1", "via", "met2")
METALS = {"li": LI, "met1": MET1, "met2": MET2}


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


def centreline(region, metal):
    """The length of a wire drawn as the router draws it: each piece's area over its width, less its end caps."""
    total = 0
    for polygon in region.merged().each():
        area = polygon.area()
        if area % WIDTH[metal]:
            raise CheckError(f"a {polygon.bbox()} wire is not {WIDTH[metal]} nm wide")
        total += area // WIDTH[metal] - 2 * CAP[metal]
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
