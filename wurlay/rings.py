from dataclasses import dataclass

from wurlay.geometry import Box, cuts
from wurlay.spec import SpecError
from wurlay.tech import RULES

R = RULES
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}

CUT = R["licon.1"]
CUT_INSET = R["licon.5c"]
TAP = CUT + 2 * CUT_INSET
# wide enough that a via from met2 can land anywhere on the ring
METAL = R["via.1a"] + 2 * R["via.4a"]
METAL_INSET = (TAP - METAL) // 2
# along a side, the licons of the top and bottom sides stay li.5 inside the li's ends
END_MARGIN = CUT_INSET + R["li.5"]

# least distance from each layer inside the ring to the tap's inner edge
CLEARANCE = {
    "diff": R["difftap.15b"],
    "poly": R["poly.5"],
    "licon": R["licon.9+psd.5a"],
    "npc": R["licon.4"] - CUT_INSET,
    "li": R["li.3"] - CUT_INSET,
    "mcon": R["ct.2"] - CUT_INSET,
    "met1": R["met1.2"] - METAL_INSET,
    "hvntm": R["hvntm.4"],
    "nsdm": R["nsd.5a"],
    "psdm": R["nsd.5a"],
}


@dataclass(frozen=True)
class Ring:
    """A closed loop of tap whose inner edge is the box hole."""
    kind: str
    net: str
    hole: Box

    @property
    def outer(self):
        return self.hole.grown(TAP)

    def sides(self, inset=0, width=TAP):
        """The four sides of a loop of the given width, set inset in from the tap's outer edge."""
        outer = self.outer.grown(-inset)
        inner = outer.grown(-width)
        return {"bottom": Box(outer.x0, outer.y0, outer.x1, inner.y0),
                "top": Box(outer.x0, inner.y1, outer.x1, outer.y1),
                "left": Box(outer.x0, inner.y0, inner.x0, inner.y1),
                "right": Box(inner.x1, inner.y0, outer.x1, inner.y1)}

    def metal(self, side):
        return self.sides(METAL_INSET, METAL)[side]

    def record(self):
        outer, hole = self.outer, self.hole
        return {"kind": self.kind, "net": self.net, "outer_nm": [outer.x0, outer.y0, outer.x1, outer.y1],
                "hole_nm": [hole.x0, hole.y0, hole.x1, hole.y1]}

    def reach(self, box):
        """The farthest that a point of box lies from the ring's licons.

        The point of box nearest the hole's centre is the farthest from every side at once.
        """
        contacts = self.hole.grown(CUT_INSET)
        x = min(max((contacts.x0 + contacts.x1) // 2, box.x0), box.x1)
        y = min(max((contacts.y0 + contacts.y1) // 2, box.y0), box.y1)
        return min(x - contacts.x0, contacts.x1 - x, y - contacts.y0, contacts.y1 - y)


def hole_around(drawing):
    """The smallest hole that keeps every drawn shape its clearance from the tap."""
    found = None
    for name, space in CLEARANCE.items():
        if drawing.boxes.get(name):
            box = drawing.extent(name).grown(space)
            found = box if found is None else found.union(box)
    if found is None:
        raise ValueError("nothing drawn for a ring to go around")
    return found


def draw_ring(drawing, kind, net, hole=None):
    """A tap ring of the given kind around what is drawn so far, contacted to met1 all round."""
    ring = Ring(kind, net, hole or hole_around(drawing))
    outer, hole = ring.outer, ring.hole

    for box in ring.sides().values():
        drawing.add("tap", box)
        drawing.add(IMPLANT[kind], box.grown(R["nsd.5a"]))

    # licons and mcons, the side columns kept clear of the corner rows
    licons, mcons = [], []
    for y in (outer.y0 + CUT_INSET, hole.y1 + CUT_INSET):
        licons += [Box(x, y, x + CUT, y + CUT) for x in cuts(outer.x0, outer.x1, CUT, R["licon.2"], END_MARGIN)]
        mcons += [Box(x, y, x + R["ct.1"], y + CUT)
                  for x in cuts(outer.x0, outer.x1, R["ct.1"], R["ct.2"], END_MARGIN)]
    for x in (outer.x0 + CUT_INSET, hole.x1 + CUT_INSET):
        licons += [Box(x, y, x + CUT, y + CUT)
                   for y in cuts(hole.y0, hole.y1, CUT, R["licon.2"], R["licon.2"] - CUT_INSET)]
        mcons += [Box(x, y, x + CUT, y + R["ct.1"])
                  for y in cuts(hole.y0, hole.y1, R["ct.1"], R["ct.2"], R["ct.2"] - CUT_INSET)]
    for box in licons:
        drawing.add("licon", box)
    for box in ring.sides(CUT_INSET, CUT).values():
        drawing.add("li", box)
    for box in mcons:
        drawing.add("mcon", box)
    for box in ring.sides(METAL_INSET, METAL).values():
        drawing.add("met1", box)

    bottom = ring.metal("bottom")
    drawing.label("met1.label", net, *bottom.centre)
    check_latchup(ring, drawing.boxes.get("diff", []))
    return ring


def check_latchup(ring, diffusions):
    for box in diffusions:
        reach = ring.reach(box)
        if reach > R["LU.2"]:
            raise SpecError(f"diffusion at ({box.x0 / 1000:g}, {box.y0 / 1000:g}) um reaches {reach / 1000:g} um "
                            f"from its ring, more than {R['LU.2'] / 1000:g} um (LU.2); use fewer or narrower rows")
