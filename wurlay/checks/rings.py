import sys
from dataclasses import dataclass, field

import klayout.db as db

from wurlay.checks import extract
from wurlay.checks.gates import CheckError, read_top, region

CONDUCTORS = ("tap", "licon", "li", "mcon", "met1", "via", "met2")
# the diffusion that each kind of tap guards
GUARDS = {"ptap": "n", "ntap": "p"}


@dataclass
class Ring:
    number: int
    kind: str
    net: str
    holes: list
    inside: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def name(self):
        return f"ring {self.number} ({self.kind or 'tap'} on {self.net or 'no labelled net'})"


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def um(value):
    return f"{value / 1000:g}"


def where(box):
    return f"({um(box.left)}, {um(box.bottom)}) um"


def inner_point(polygon):
    """A point on the polygon itself, not in one of its holes."""
    piece = polygon.decompose_convex()[0]
    return piece.bbox().center()


def tap_nets(layout, top, taps):
    """The net of each tap polygon, from the labels that tap, licon, li, mcon, met1, via and met2 join it to."""
    l2n, layers = extract.stack(layout, top, CONDUCTORS)
    l2n.extract_netlist()

    names = []
    for polygon in taps:
        point = inner_point(polygon)
        net = l2n.probe_net(layers["tap"], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
        names.append(net.name if net is not None and net.name else "")
    return names


def tap_kind(tap, nsdm, psdm, nwell):
    """ptap or ntap from the implant over the whole tap, and what is wrong with it."""
    on_n, on_p = (tap - nsdm).is_empty(), (tap - psdm).is_empty()
    if on_n == on_p or not (tap & (psdm if on_n else nsdm)).is_empty():
        return "", "its tap is not wholly under one of nsdm and psdm"
    if on_n and not (tap - nwell).is_empty():
        return "ntap", "its n-tap is not wholly inside an n-well"
    if on_p and not (tap & nwell).is_empty():
        return "ptap", "its p-tap lies in an n-well"
    return ("ntap" if on_n else "ptap"), ""


def diffusion_kind(diffusion, nsdm, psdm):
    if (diffusion - psdm).is_empty():
        return "p"
    if (diffusion - nsdm).is_empty():
        return "n"
    return ""


def rings(path):
    """Every ring of the cell, with what it holds and what is wrong; and the faults outside any ring."""
    layout, top = read_top(path)
    if layout.dbu != 0.001:
        raise CheckError(f"{path}: database unit {layout.dbu} um, 0.001 expected")
    nsdm, psdm, nwell = (region(layout, top, name).merged() for name in ("nsdm", "psdm", "nwell"))
    taps = list(region(layout, top, "tap").merged().each())
    if not taps:
        raise CheckError(f"{path}: no tap, so no ring")

    found = []
    for number, (polygon, net) in enumerate(zip(taps, tap_nets(layout, top, taps)), 1):
        kind, problem = tap_kind(db.Region(polygon), nsdm, psdm, nwell)
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(n)))) for n in range(polygon.holes())]
        ring = Ring(number, kind, net, holes)
        if not holes:
            ring.problems.append(f"{ring.name} is open: its tap has no hole")
        elif len(holes) > 1:
            ring.problems.append(f"{ring.name} has {len(holes)} holes, where a ring has one")
        if problem:
            ring.problems.append(f"{ring.name}: {problem}")
        if not net:
            ring.problems.append(f"{ring.name} is on no labelled net")
        found.append(ring)

    outside = []
    for polygon in region(layout, top, "diff").merged().each():
        diffusion = db.Region(polygon)
        box = polygon.bbox()
        kind = diffusion_kind(diffusion, nsdm, psdm)
        if not kind:
            outside.append(f"diffusion at {where(box)} is not wholly under one of nsdm and psdm")
        holders = [(hole.area(), ring) for ring in found for hole in ring.holes if (diffusion - hole).is_empty()]
        if not holders:
            outside.append(f"{kind or 'unknown'} diffusion at {where(box)} lies outside every ring")
            continue
        for _, ring in holders:
            ring.inside.append(kind)
        # a ring inside another, as an n-well ring in a p-tap ring, is the one whose kind must suit
        ring = min(holders, key=lambda holder: holder[0])[1]
        if kind and ring.kind and GUARDS[ring.kind] != kind:
            ring.problems.append(f"{ring.name} guards {kind} diffusion at {where(box)}, "
                                 f"but {ring.kind} rings guard {GUARDS[ring.kind]} diffusion")

    for ring in found:
        if ring.holes and not ring.inside:
            ring.problems.append(f"{ring.name} guards no diffusion")
    return found, outside


def check(path):
    found, outside = rings(path)
    lines = []
    for ring in found:
        box = ring.holes[0].bbox() if ring.holes else None
        hole = f", hole {where(box)} to ({um(box.right)}, {um(box.top)}) um" if box else ""
        lines.append(f"    ring {ring.number}: {ring.kind or 'tap of no kind'} on {ring.net or 'no labelled net'}, "
                     f"{count(len(ring.holes), 'hole')}, guards {count(len(ring.inside), 'diffusion')}{hole}, "
                     f"{'FAIL' if ring.problems else 'pass'}")
        lines += [f"        {problem}" for problem in ring.problems]
    lines += [f"    {line}" for line in outside]

    failed = [ring for ring in found if ring.problems]
    if failed or outside:
        first = failed[0].problems[0] if failed else outside[0]
        summary = (f"{len(failed)} of {count(len(found), 'ring')} failed and "
                   f"{count(len(outside), 'diffusion fault')} outside them; {first}")
        return False, summary, lines
    guarded = sum(len(ring.inside) for ring in found)
    return True, f"{count(len(found), 'ring')} closed around every diffusion ({guarded})", lines


def main(argv=None):
    return extract.main("rings", "every tap ring is closed, of the right kind and around every diffusion", check, argv)


if __name__ == "__main__":
    sys.exit(main())
