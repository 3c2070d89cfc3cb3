import heapq
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from wurlay.cell import write_views
from wurlay.geometry import Box, clusters
from wurlay.rings import Ring
from wurlay.spec import SpecError, check_keys, net_name, read_pairs, read_table
from wurlay.tech import DBU_UM, LAYERS, ROUTE_PITCH, RULES

R = RULES
P = ROUTE_PITCH

# routing layers from the bottom, with met1 horizontal and met2 vertical
METALS = ("li", "met1", "met2")
LI, MET1, MET2 = range(3)
WIDTH = {LI: R["li.1"], MET1: R["via.1a"] + 2 * R["via.4a"], MET2: R["via.1a"] + 2 * R["m2.4"]}
SPACE = {LI: R["li.3"], MET1: R["met1.2"], MET2: R["m2.2"]}
# a wire runs this far past its end node, enough for via.5a and m2.5 at a via
CAP = {LI: R["li.1"] // 2, MET1: R["via.1a"] // 2 + R["via.5a"], MET2: R["via.1a"] // 2 + R["m2.5"]}
# the cut between a layer and the one above it: layer, size, spacing
CUTS = {LI: ("mcon", R["ct.1"], R["ct.2"]), MET1: ("via", R["via.1a"], R["via.2"])}
LABEL_LAYERS = {"li.label": LI, "met1.label": MET1, "met2.label": MET2}
# li1 is about a hundred times more resistive than met1, so it is a last resort
STEP_COST = {LI: 40, MET1: 10, MET2: 10}
CUT_COST = 20
# a pair's second net may be drawn to the tracks beside its first, its steps there this much cheaper
BESIDE_DISCOUNT = 4
# the prices of a cut for a pair's first and second net, tried in turn until the two take equal cuts
CHEAP_CUT, DEAR_CUT = CUT_COST // 4, CUT_COST * 4
CUT_PRICES = ((CUT_COST, CUT_COST), (CUT_COST, CHEAP_CUT), (CUT_COST, DEAR_CUT), (CHEAP_CUT, CUT_COST),
              (DEAR_CUT, CUT_COST), (CHEAP_CUT, CHEAP_CUT), (DEAR_CUT, DEAR_CUT))
MARGIN = 4

PIN = re.compile(r"([A-Za-z][A-Za-z0-9_]*)/([A-Za-z][A-Za-z0-9_]*)")
NETLIST_KEYS = {"ports", "pairs", "nets", "exported", "supplies", "pads", "internal"}
# what a strap may be drawn on: the routing layers and their cuts
STRAP_LAYERS = ("li", "mcon", "met1", "via", "met2")
STRAP_CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2")}


class RouteError(SpecError):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    label: str

    def __str__(self):
        return f"{self.instance}/{self.label}"


@dataclass
class Netlist:
    nets: dict
    pairs: list
    ports: list
    exported: dict
    supplies: dict = field(default_factory=dict)
    pads: tuple = ()
    internal: tuple = ()


@dataclass(frozen=True)
class Placement:
    """An instance of a built cell with its origin at (x, y) nm, both multiples of the route pitch."""
    name: str
    cell: str
    x: int
    y: int


@dataclass(frozen=True)
class Pad:
    """A box of the routed cell's own pin on one of the routing layers, as (x0, y0, x1, y1) nm, labelled with
    its net; the net's route reaches it as it reaches a placed cell's pin."""
    net: str
    layer: str
    box: tuple

    def __str__(self):
        return f"{self.net}'s pad"


@dataclass(frozen=True)
class Keepout:
    """A box of the routed cell, as (x0, y0, x1, y1) nm, whose grid nodes no route may use on any layer."""
    box: tuple


# a grid node's tag for a keep-out, which no net's name equals
KEPT_OUT = object()


@dataclass(frozen=True)
class Strap:
    """A box of a supply's strap on one layer, as (x0, y0, x1, y1) nm in the routed cell."""
    net: str
    layer: str
    box: tuple


def built_record(build_dir, cell):
    """The record that the drawer or the router wrote beside a built cell's GDS."""
    path = Path(build_dir) / "cells" / f"{cell}.json"
    if not path.is_file():
        raise RouteError(f"{path}: no such file; build {cell} first")
    return json.loads(path.read_text())


def stacked(fixed, moving, gap, build_dir, above):
    """The grid origin that centres built cell moving over (or under) built cell fixed, placed at the
    origin, at least gap nm from it."""
    lower = built_record(build_dir, fixed)["bbox_nm"]
    upper = built_record(build_dir, moving)["bbox_nm"]
    x = round(((lower[0] + lower[2]) - (upper[0] + upper[2])) / 2 / ROUTE_PITCH) * ROUTE_PITCH
    if above:
        return x, -(-(lower[3] + gap - upper[1]) // ROUTE_PITCH) * ROUTE_PITCH
    return x, (lower[1] - gap - upper[3]) // ROUTE_PITCH * ROUTE_PITCH


def ring_metal(build_dir, cell, side):
    """The met1 of one side of a built cell's guard ring, as (x0, y0, x1, y1) nm in the cell."""
    record = built_record(build_dir, cell)
    if not record.get("rings"):
        raise RouteError(f"{cell} has no guard ring")
    ring = record["rings"][0]
    box = Ring(ring["kind"], ring["net"], Box(*ring["hole_nm"])).metal(side)
    return box.x0, box.y0, box.x1, box.y1


def strap_via(net, x, y):
    """A via between a strap's met1 and met2 at (x, y) nm, with a landing on each."""
    half = R["via.1a"] // 2
    land = half + R["via.5a"] + R["m2.5"]
    return [Strap(net, "via", (x - half, y - half, x + half, y + half)),
            Strap(net, "met1", (x - land, y - land, x + land, y + land)),
            Strap(net, "met2", (x - land, y - land, x + land, y + land))]


@dataclass
class Route:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    cut_price: int = CUT_COST

    @property
    def steps(self):
        return sum(1 for a, b in self.edges if a[0] == b[0])

    @property
    def cuts(self):
        return sum(1 for a, b in self.edges if a[0] != b[0])


def read_pin(where, text):
    match = PIN.fullmatch(text) if isinstance(text, str) else None
    if not match:
        raise RouteError(f"{where}: {text!r} is not a pin (INSTANCE/LABEL)")
    return Pin(*match.groups())


def read_netlist(path):
    """The nets, pairs, ports, exported pins, supplies, pads and internal pins of a routed cell; a bad line stops
    with its key."""
    table = read_table(path)
    check_keys(table, NETLIST_KEYS, ("ports", "nets"))
    supplies = table.get("supplies", {})
    if not isinstance(supplies, dict):
        raise RouteError('supplies: a table of supply nets, each the layer of its strap (VDD = "met1")')
    for name, layer in supplies.items():
        if layer not in METALS:
            raise RouteError(f"supplies.{name}: {layer!r} is not one of {', '.join(METALS)}")
    pads = table.get("pads", [])
    if not isinstance(pads, list) or not all(isinstance(name, str) for name in pads):
        raise RouteError("pads: a list of the nets that have a pad of the routed cell")
    if len(set(pads)) != len(pads):
        raise RouteError("pads: a net is listed twice")

    nets, seen = {}, {}
    if not isinstance(table["nets"], dict):
        raise RouteError("nets: a table of nets, each a list of pins")
    for name, pins in table["nets"].items():
        net_name(f"nets.{name}", name)
        if not isinstance(pins, list):
            raise RouteError(f"nets.{name}: a list of pins")
        found = [read_pin(f"nets.{name}", text) for text in pins]
        if name not in supplies and len(set(found)) + (name in pads) < 2:
            raise RouteError(f"nets.{name}: {len(set(found))} pin; a routed net joins two or more")
        if not found:
            raise RouteError(f"nets.{name}: no pin")
        for pin in found:
            if pin in seen and seen[pin] != name:
                raise RouteError(f"nets.{name}: {pin} is on {seen[pin]} too")
            seen[pin] = name
        nets[name] = list(dict.fromkeys(found))
    for name in supplies:
        if name not in nets:
            raise RouteError(f"supplies.{name}: not a net of nets")
    for name in pads:
        if name not in nets:
            raise RouteError(f"pads: {name} is not a net of nets")

    exported = {}
    given = table.get("exported", {})
    if not isinstance(given, dict):
        raise RouteError("exported: a table of port names, each one pin")
    for name, text in given.items():
        net_name(f"exported.{name}", name)
        pin = read_pin(f"exported.{name}", text)
        if name in nets:
            raise RouteError(f"exported.{name}: {name} is a routed net; list its pin there")
        if pin in seen:
            raise RouteError(f"exported.{name}: {pin} is on {seen[pin]} too")
        seen[pin] = name
        exported[name] = pin

    # pins that their own cell joins inside, such as the middle node of a gate stack, take no route and
    # no port; the routed netlist names each after its label
    internal = table.get("internal", [])
    if not isinstance(internal, list):
        raise RouteError("internal: a list of pins that their own cells join inside")
    inner = []
    for text in internal:
        pin = read_pin("internal", text)
        if pin in seen:
            raise RouteError(f"internal: {pin} is on {seen[pin]} too")
        if pin.label in nets or pin.label in exported:
            raise RouteError(f"internal: {pin}'s label {pin.label} is a net or a port of the routed cell")
        if pin.label in {other.label for other in inner}:
            raise RouteError(f"internal: two pins are labelled {pin.label}")
        seen[pin] = pin.label
        inner.append(pin)

    ports = table["ports"]
    if not isinstance(ports, list) or not ports:
        raise RouteError("ports: a list of the routed cell's ports, in order")
    for name in ports:
        net_name("ports", name)
        if name not in nets and name not in exported:
            raise RouteError(f"ports: {name} is neither a net nor exported")
    if len(set(ports)) != len(ports):
        raise RouteError("ports: a port is listed twice")
    for name in exported:
        if name not in ports:
            raise RouteError(f"exported.{name}: not in ports")
    for name in pads:
        if name not in ports:
            raise RouteError(f"pads: {name} is not in ports")

    pairs = read_pairs(table.get("pairs", []), nets, "a net of nets")
    strapped = [name for pair in pairs for name in pair if name in supplies]
    if strapped:
        raise RouteError(f"pairs: {strapped[0]} is a supply, which is strapped and not routed")
    return Netlist(nets, pairs, list(ports), exported, dict(supplies), tuple(pads), tuple(inner))


def subckt_ports(path, cell):
    """The port order of a cell's subcircuit in its netlist."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path}: no such file; build {cell} first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise RouteError(f"{path}: no .subckt {cell}")


def assemble(name, placements, build_dir):
    """A new layout whose top cell holds one instance of each placed cell's built GDS."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(name)
    cells = {}
    names = [placement.name for placement in placements]
    if len(set(names)) != len(names):
        raise RouteError("two placements have one name")
    for placement in placements:
        if placement.x % P or placement.y % P:
            raise RouteError(f"{placement.name}: origin ({placement.x}, {placement.y}) nm is off the {P} nm grid")
        if placement.cell not in cells:
            path = Path(build_dir) / "gds" / f"{placement.cell}.gds"
            if not path.is_file():
                raise RouteError(f"{path}: no such file; build {placement.cell} first")
            source = db.Layout()
            source.read(str(path))
            child = layout.create_cell(placement.cell)
            child.copy_tree(source.top_cell())
            cells[placement.cell] = child
        top.insert(db.CellInstArray(cells[placement.cell].cell_index(), db.Trans(placement.x, placement.y)))
    check_overlaps(layout, placements)
    return layout, top


def check_overlaps(layout, placements):
    """Refuses two placed cells whose drawn shapes overlap or touch on one layer."""
    shapes = {}

    def drawn(placement, index):
        key = placement.name, index
        if key not in shapes:
            cell = layout.cell(placement.cell)
            shapes[key] = db.Region(cell.begin_shapes_rec(index)).moved(placement.x, placement.y)
        return shapes[key]

    boxes = {placement.name: layout.cell(placement.cell).bbox().moved(placement.x, placement.y)
             for placement in placements}
    layers = {index: layout.get_info(index) for index in layout.layer_indexes()}
    for number, first in enumerate(placements):
        for second in placements[number + 1:]:
            if not boxes[first.name].touches(boxes[second.name]):
                continue
            for index, info in sorted(layers.items(), key=lambda item: (item[1].layer, item[1].datatype)):
                if drawn(first, index).interacting(drawn(second, index)).is_empty():
                    continue
                name = next((name for name, pair in LAYERS.items() if pair == (info.layer, info.datatype)), str(info))
                raise RouteError(f"{first.name} and {second.name} overlap on {name}; nothing was routed")


def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, name):
    """Each label of a layer in the cell and below it, as (text, point in the cell)."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text
            yield text.string, shapes.trans() * text.trans.disp.to_p()
        shapes.next()


def find_pin(layout, placements, pin):
    """The label points of a pin in the top cell, as (layer, point), each checked to lie on its layer's metal."""
    placement = next((placement for placement in placements if placement.name == pin.instance), None)
    if placement is None:
        raise RouteError(f"{pin}: no placed instance {pin.instance}")
    child = layout.cell(placement.cell)
    shift = db.Trans(placement.x, placement.y)
    found = []
    for name, metal in LABEL_LAYERS.items():
        points = [point for text, point in texts(layout, child, name) if text == pin.label]
        polygons = list(layer_region(layout, child, METALS[metal]).merged().each()) if points else []
        for point in points:
            where = shift * point
            if not any(polygon.inside(point) for polygon in polygons):
                raise RouteError(f"{pin}: the label at ({where.x * DBU_UM:g}, {where.y * DBU_UM:g}) um has no "
                                 f"{METALS[metal]} under it")
            found.append((metal, where))
    if not found:
        for name in ("met3.label", "met4.label"):
            if any(text == pin.label for text, _ in texts(layout, child, name)):
                raise RouteError(f"{pin}: labelled only on {name.split('.')[0]}, which the router does not use")
        raise RouteError(f"{pin}: {placement.cell} has no label {pin.label}")
    return found


def read_box(owner, box):
    if (not isinstance(box, tuple) or len(box) != 4 or not all(isinstance(value, int) for value in box)
            or box[0] >= box[2] or box[1] >= box[3]):
        raise RouteError(f"{owner}: {box!r} is not a box (x0, y0, x1, y1) in nm")
    return db.Box(*box)


def draw_pads(layout, top, placements, pads, named):
    """Draws each pad with its net's label at its centre, once it touches no placed metal and no other net's pad;
    returns each net's pads as pins, (pad, [(metal, label point)])."""
    found = {net: [] for net in named}
    boxes = []
    for pad in pads:
        if pad.net not in found:
            raise RouteError(f"a pad on {pad.net}, which the net list does not name under pads")
        if pad.layer not in METALS:
            raise RouteError(f"{pad}: {pad.layer!r} is not one of {', '.join(METALS)}")
        boxes.append((pad, read_box(str(pad), pad.box)))
    for net, given in found.items():
        if not any(pad.net == net for pad, _ in boxes):
            raise RouteError(f"pads: {net} has no pad")

    for number, (pad, box) in enumerate(boxes):
        for placement in placements:
            metal = layer_region(layout, layout.cell(placement.cell), pad.layer).moved(placement.x, placement.y)
            if not metal.interacting(db.Region(box)).is_empty():
                raise RouteError(f"{pad} touches {pad.layer} of {placement.name}")
        for other, other_box in boxes[number + 1:]:
            if other.net != pad.net and other.layer == pad.layer and box.touches(other_box):
                raise RouteError(f"{pad} touches {other}")

    for pad, box in boxes:
        top.shapes(layout.layer(*LAYERS[pad.layer])).insert(box)
        # the label on the 5 nm grid, inside the box
        centre = db.Point(box.center().x // 5 * 5, box.center().y // 5 * 5)
        top.shapes(layout.layer(*LAYERS[f"{pad.layer}.label"])).insert(db.Text(pad.net, db.Trans(centre)))
        found[pad.net].append((pad, [(METALS.index(pad.layer), centre)]))
    return found


def draw_straps(layout, top, placements, straps, supplies, pins, pads=()):
    """Draws each supply's strap into the routed cell, once it is one piece that touches every pin of its
    supply and no other placed metal or other net's pad; pins maps each supply to its pins' label points."""
    given = {net: [] for net in supplies}
    for strap in straps:
        if strap.net not in supplies:
            raise RouteError(f"a strap on {strap.net}, which is not a supply of the net list")
        if strap.layer not in STRAP_LAYERS:
            raise RouteError(f"{strap.net}'s strap: {strap.layer!r} is not one of {', '.join(STRAP_LAYERS)}")
        given[strap.net].append((strap.layer, read_box(f"{strap.net}'s strap", strap.box)))

    regions = {}
    for net, boxes in given.items():
        if not any(layer == supplies[net] for layer, _ in boxes):
            raise RouteError(f"{net}: no strap on {supplies[net]}")
        regions[net] = {layer: db.Region([box for name, box in boxes if name == layer]).merged()
                        for layer in STRAP_LAYERS}
        for cut, (lower, upper) in STRAP_CUTS.items():
            for polygon in regions[net][cut].each():
                for metal in (lower, upper):
                    if not (db.Region(polygon) - regions[net][metal]).is_empty():
                        raise RouteError(f"{net}'s strap: the {cut} at {polygon.bbox()} is not covered by the "
                                         f"strap's {metal}")
        pieces = count_pieces(boxes)
        if pieces > 1:
            raise RouteError(f"{net}'s strap is {pieces} pieces; its boxes must join")

    nets = sorted(regions)
    for number, first in enumerate(nets):
        for second in nets[number + 1:]:
            for layer in STRAP_LAYERS:
                if not regions[first][layer].interacting(regions[second][layer]).is_empty():
                    raise RouteError(f"the straps of {first} and {second} touch on {layer}")

    merged = {}

    def placed(placement, layer):
        if (placement.name, layer) not in merged:
            region = layer_region(layout, layout.cell(placement.cell), layer).merged()
            merged[placement.name, layer] = region.moved(placement.x, placement.y)
        return merged[placement.name, layer]

    labels = {}

    def labelled(placement, layer, polygon):
        """The pins whose labels lie on a polygon of a placed cell, as instance/label."""
        if (placement.cell, layer) not in labels:
            labels[placement.cell, layer] = list(texts(layout, layout.cell(placement.cell), f"{layer}.label"))
        shift = db.Trans(placement.x, placement.y)
        return sorted({str(Pin(placement.name, text)) for text, point in labels[placement.cell, layer]
                       if polygon.inside(shift * point)})

    by_name = {placement.name: placement for placement in placements}
    for net in nets:
        own = [(layer, point) for _, points in pins[net] for layer, point in points]
        for layer in METALS:
            strap = regions[net][layer]
            if strap.is_empty():
                continue
            for placement in placements:
                for polygon in placed(placement, layer).interacting(strap).each():
                    if not any(METALS[metal] == layer and polygon.inside(point) for metal, point in own):
                        names = labelled(placement, layer, polygon)
                        what = f"pin {', '.join(names)}, which" if names else "unlabelled metal, which"
                        raise RouteError(f"{net}'s strap touches {layer} of {placement.name} at {polygon.bbox()}, "
                                         f"{what} is no {net} pin")
        for pin, points in pins[net]:
            if isinstance(pin, Pad):
                under = [(pin.layer, db.Polygon(db.Box(*pin.box)))]
            else:
                under = [(METALS[metal], polygon) for metal, point in points
                         for polygon in placed(by_name[pin.instance], METALS[metal]).each() if polygon.inside(point)]
            if not any(not regions[net][layer].interacting(db.Region(polygon)).is_empty() for layer, polygon in under):
                layers = sorted({METALS[metal] for metal, _ in points})
                raise RouteError(f"{pin} does not touch {net}'s strap (the pin is labelled on {', '.join(layers)})")

    for net in nets:
        for pad in pads:
            if pad.net != net and not regions[net][pad.layer].interacting(db.Region(db.Box(*pad.box))).is_empty():
                raise RouteError(f"{net}'s strap touches {pad}")

    for net in nets:
        for layer, box in given[net]:
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
        first = next(box for layer, box in given[net] if layer == supplies[net])
        top.shapes(layout.layer(*LAYERS[f"{supplies[net]}.label"])).insert(db.Text(net, db.Trans(first.center())))


def count_pieces(boxes):
    """How many connected pieces a strap's boxes make, metal joined to metal on its layer and through cuts."""
    def joined(first, second):
        (layer_a, box_a), (layer_b, box_b) = first, second
        if layer_a == layer_b:
            return box_a.touches(box_b)
        through = layer_b in STRAP_CUTS.get(layer_a, ()) or layer_a in STRAP_CUTS.get(layer_b, ())
        return through and box_a.overlaps(box_b)

    return len(clusters(boxes, joined))


class Grid:
    """Nodes at every multiple of the pitch over the placed cells, with what blocks each on each layer.

    A node is blocked on a layer when a via landing there would come closer than the layer's spacing to
    a placed shape. The metal under a pin's labels blocks the other nets, and its own net everywhere but
    on the nodes inside it, where a landing merges with it; beside it a landing could leave a gap under
    the spacing.
    """

    def __init__(self, layout, top, points, keepouts=()):
        box = top.bbox()
        self.i0, self.j0 = box.left // P - MARGIN, box.bottom // P - MARGIN
        self.i1, self.j1 = -(-box.right // P) + MARGIN, -(-box.top // P) + MARGIN
        self.blocks = {metal: {} for metal in (LI, MET1, MET2)}
        self.cut_blocks = {LI: set(), MET1: set()}
        self.owner = {}
        self.landing = {}
        self.inside = set()

        for metal in (LI, MET1, MET2):
            reach = CAP[metal] + SPACE[metal] - 1
            for polygon in layer_region(layout, top, METALS[metal]).merged().each():
                inside = [(net, point) for net, layer, point in points
                          if layer == metal and polygon.inside(point)]
                owners = sorted({net for net, _ in inside})
                if len(owners) > 1:
                    raise RouteError(f"{owners[0]} and {owners[1]} are joined by {METALS[metal]} of the placed cells")
                tag = owners[0] if owners else None
                if inside:
                    # a landing that stuck out of narrow metal, such as a ring's side, would leave a
                    # notch under the layer's spacing beside it
                    shape = db.Region(polygon)
                    nodes = [(metal, i, j) for i, j in self.nodes_inside(polygon.bbox())
                             if (db.Region(landing((metal, i, j))) - shape).is_empty()]
                    for _, point in inside:
                        self.landing[metal, point.x, point.y] = nodes
                    self.inside.update((tag, node) for node in nodes)
                for piece in polygon.decompose_trapezoids():
                    near = self.nodes_inside(piece.bbox().enlarged(reach, reach))
                    if not piece.is_box():
                        near = [(i, j) for i, j in near
                                if piece.touches(db.Box(i * P - reach, j * P - reach, i * P + reach, j * P + reach))]
                    for node in near:
                        self.blocks[metal].setdefault(node, set()).add(tag)
        for metal, (name, size, space) in CUTS.items():
            reach = size // 2 + space - 1
            for cut in layer_region(layout, top, name).each():
                self.cut_blocks[metal].update(self.nodes_inside(cut.bbox().enlarged(reach, reach)))
        for keepout in keepouts:
            for node in self.nodes_inside(db.Box(*keepout.box)):
                for metal in (LI, MET1, MET2):
                    self.blocks[metal].setdefault(node, set()).add(KEPT_OUT)

    def nodes_inside(self, box):
        i_low = max(-(-box.left // P), self.i0)
        i_high = min(box.right // P, self.i1)
        j_low = max(-(-box.bottom // P), self.j0)
        j_high = min(box.top // P, self.j1)
        return [(i, j) for i in range(i_low, i_high + 1) for j in range(j_low, j_high + 1)]

    def within(self, i, j):
        return self.i0 <= i <= self.i1 and self.j0 <= j <= self.j1

    def usable(self, net, node):
        metal, i, j = node
        if not self.within(i, j):
            return False
        if self.owner.get(node, net) != net:
            return False
        tags = self.blocks[metal].get((i, j))
        return not tags or (tags == {net} and (net, node) in self.inside)

    def cut_free(self, lower, i, j):
        return (i, j) not in self.cut_blocks[lower]

    def neighbours(self, node, cut_cost=CUT_COST):
        metal, i, j = node
        if metal == MET1:
            yield (MET1, i - 1, j), STEP_COST[MET1]
            yield (MET1, i + 1, j), STEP_COST[MET1]
        elif metal == MET2:
            yield (MET2, i, j - 1), STEP_COST[MET2]
            yield (MET2, i, j + 1), STEP_COST[MET2]
        else:
            for di, dj in ((-1, 0), (1, 0), (0, -1), (0, 1)):
                yield (LI, i + di, j + dj), STEP_COST[LI]
        for other in (metal - 1, metal + 1):
            if LI <= other <= MET2 and self.cut_free(min(metal, other), i, j):
                yield (other, i, j), cut_cost

    def search(self, net, sources, goals, allowed=None, cut_cost=CUT_COST, beside=frozenset()):
        """The cheapest path from any source node to any goal node, or None.

        allowed, where given, is asked of every step as (from, to) on top of the grid's own blocks. A step
        along a track onto a node of beside costs less, so that a net follows another.
        """
        goals = set(goals)
        i_low = min(i for _, i, _ in goals)
        i_high = max(i for _, i, _ in goals)
        j_low = min(j for _, _, j in goals)
        j_high = max(j for _, _, j in goals)

        def estimate(node):
            _, i, j = node
            return STEP_COST[MET1] * (max(i_low - i, 0, i - i_high) + max(j_low - j, 0, j - j_high))

        queue = []
        cost = {}
        previous = {}
        for node in sorted(sources):
            cost[node] = 0
            previous[node] = None
            heapq.heappush(queue, (estimate(node), 0, node))
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost[node]:
                continue
            if node in goals:
                path = [node]
                while previous[path[-1]] is not None:
                    path.append(previous[path[-1]])
                return path[::-1]
            for step, price in self.neighbours(node, cut_cost):
                if not self.usable(net, step) or (allowed and not allowed(node, step)):
                    continue
                if step in beside and step[0] == node[0]:
                    price -= BESIDE_DISCOUNT
                total = spent + price
                if total < cost.get(step, total + 1):
                    cost[step] = total
                    previous[step] = node
                    heapq.heappush(queue, (total + estimate(step), total, step))
        return None


def pin_groups(grid, pins, net):
    """The nodes that land on each pin of a net, in the net list's order; a pin with none cannot be reached."""
    groups = []
    for pin, points in pins:
        nodes = set()
        for metal, point in points:
            nodes.update(grid.landing.get((metal, point.x, point.y), ()))
        nodes = {node for node in nodes if grid.usable(net, node)}
        if not nodes:
            raise RouteError(f"{net}: no grid node on {pin} is free to land on")
        groups.append((pin, nodes))
    return groups


def route_net(grid, net, groups, allowed=None, cut_cost=CUT_COST, beside=frozenset()):
    """Joins the pins of one net, each to the tree of those before it; the route is not yet claimed."""
    route = Route(net, cut_price=cut_cost)
    tree = set(groups[0][1])
    left = list(groups[1:])
    while left:
        # the pin nearest to the tree next, so that a net of many pins grows as a short tree
        def distance(group):
            return min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in group[1] for b in tree)
        left.sort(key=distance)
        pin, goals = left.pop(0)
        path = grid.search(net, tree, goals, allowed, cut_cost, beside)
        if path is None:
            raise RouteError(f"{net}: no path to {pin} on the grid")
        route.nodes.update(path)
        route.edges.update(tuple(sorted(edge)) for edge in zip(path, path[1:]))
        tree |= set(path) | goals
    return route


def claim(grid, route):
    for node in route.nodes:
        grid.owner[node] = route.net


def reflection(first, second):
    """The reflection across a grid line or midway between two that maps each pin of the first net onto one
    of the second's, with the first's pins all on one side. Returns it and the side's test, or None."""
    ours = set().union(*(nodes for _, nodes in first))
    theirs = set().union(*(nodes for _, nodes in second))
    wanted = sorted(sorted(nodes) for _, nodes in second)
    for index in (1, 2):
        for twice in (min(node[index] for node in ours) + max(node[index] for node in theirs),
                      max(node[index] for node in ours) + min(node[index] for node in theirs)):
            def reflect(node, index=index, twice=twice):
                moved = list(node)
                moved[index] = twice - node[index]
                return tuple(moved)

            if sorted(sorted(map(reflect, nodes)) for _, nodes in first) != wanted:
                continue
            below = {2 * node[index] < twice for node in ours}
            if len(below) == 1 and all(2 * node[index] != twice for node in ours):
                low = below.pop()
                return reflect, lambda node, index=index, twice=twice, low=low: (2 * node[index] < twice) == low
    return None


def route_pair(grid, pair, groups):
    """Routes two nets alike: as mirror images where their pins mirror, else each beside the other.

    Side by side, each net is routed first in turn, at each pair of cut prices, then with the second drawn
    to the first's flanks. Where none of these comes out within one grid step with equal cuts, the first
    with equal cuts is evened by stubs on its shorter net. A pair whose cut counts always differ, or whose
    shorter net has no room for its stubs, is refused. Returns the two routes, the stubs as
    {net: [(node, direction, steps), ...]} and how the pair was routed.
    """
    first, second = pair
    failures = []
    mirror = reflection(groups[first], groups[second])
    if mirror:
        reflect, same_side = mirror

        def allowed(node, step):
            image = reflect(step)
            if step[0] != node[0] and not grid.cut_free(min(step[0], node[0]), image[1], image[2]):
                return False
            return same_side(step) and grid.usable(second, image)

        try:
            route = route_net(grid, first, groups[first], allowed)
        except RouteError as error:
            failures.append(f"as mirror images, {error}")
        else:
            image = Route(second, {reflect(node) for node in route.nodes},
                          {tuple(sorted((reflect(a), reflect(b)))) for a, b in route.edges})
            claim(grid, route)
            claim(grid, image)
            return (route, image), {}, {"mode": "mirror"}

    # side by side in each order and at each price of a cut, as they route first, then evened by stubs
    evenable = []
    for follow, order, prices in [(follow, order, prices) for follow in (False, True)
                                  for order in (pair, pair[::-1]) for prices in CUT_PRICES]:
        routes = []
        for net, price in zip(order, prices):
            beside = alongside(routes[0]) if follow and routes else frozenset()
            try:
                route = route_net(grid, net, groups[net], cut_cost=price, beside=beside)
            except RouteError as error:
                failures.append(str(error))
                break
            claim(grid, route)
            routes.append(route)
        release(grid, routes)
        if len(routes) < 2:
            continue
        a, b = routes
        if abs(a.steps - b.steps) <= 1 and a.cuts == b.cuts:
            claim(grid, a)
            claim(grid, b)
            return tuple(sorted(routes, key=lambda route: pair.index(route.net))), {}, side_by_side(routes, follow)
        if not follow and prices == CUT_PRICES[0]:
            failures.append(f"{a.net} takes {a.steps} steps and {a.cuts} cuts, {b.net} {b.steps} and {b.cuts}")
        if a.cuts == b.cuts:
            evenable.append((routes, follow))
    # the way that needs the shortest stubs first
    evenable.sort(key=lambda way: abs(way[0][0].steps - way[0][1].steps))
    for routes, follow in evenable:
        for route in routes:
            claim(grid, route)
        short, long = sorted(routes, key=lambda route: route.steps)
        stubs = lengthen(grid, short, long.steps - short.steps)
        if stubs:
            return (tuple(sorted(routes, key=lambda route: pair.index(route.net))), {short.net: stubs},
                    side_by_side(routes, follow))
        failures.append(f"no stubs of {long.steps - short.steps - 1} steps or more fit on {short.net}'s free tracks")
        release(grid, routes)
    if not evenable:
        failures.append("the cut counts differ at every price of a cut tried")
    raise RouteError(f"pair {first}, {second}: the lengths cannot be made equal within one grid step with equal "
                     f"cuts ({'; '.join(dict.fromkeys(failures))})")


def side_by_side(routes, follow):
    return {"mode": "side by side", "first": routes[0].net, "cut_prices": [route.cut_price for route in routes],
            "beside": follow}


def alongside(route):
    """The nodes on the tracks beside a route's own, on each of its layers."""
    found = set()
    for metal, i, j in route.nodes:
        sides = ((0, -1), (0, 1)) if metal == MET1 else ((-1, 0), (1, 0)) if metal == MET2 else \
            ((0, -1), (0, 1), (-1, 0), (1, 0))
        found.update((metal, i + di, j + dj) for di, dj in sides)
    return frozenset(found - route.nodes)


def release(grid, routes):
    for route in routes:
        for node in route.nodes:
            grid.owner.pop(node, None)


def lengthen(grid, route, missing):
    """Stubs that carry the route on along its own tracks over free nodes, no cut added, until it is at most one
    step short of missing steps longer. The route is claimed with them; returns them, or None with the route
    as it was."""
    stubs, added = [], []
    while missing > 1:
        best = None
        for node in sorted(route.nodes):
            metal, i, j = node
            if metal == LI:
                continue
            for direction in ((-1, 0), (1, 0)) if metal == MET1 else ((0, -1), (0, 1)):
                run = []
                step = node
                while len(run) < missing:
                    step = (metal, step[1] + direction[0], step[2] + direction[1])
                    if step in route.nodes or not free(grid, step):
                        break
                    run.append(step)
                if run and (best is None or len(run) > len(best[2])):
                    best = node, direction, run
            if best and len(best[2]) == missing:
                break
        if best is None:
            break
        node, direction, run = best
        edges = {tuple(sorted(edge)) for edge in zip([node] + run, run)}
        route.nodes.update(run)
        route.edges.update(edges)
        claim(grid, Route(route.net, set(run)))
        added.append((run, edges))
        stubs.append((node, direction, len(run)))
        missing -= len(run)
    if missing > 1:
        for run, edges in added:
            route.nodes.difference_update(run)
            route.edges.difference_update(edges)
            release(grid, [Route(route.net, set(run))])
        return None
    return stubs


def free(grid, node):
    """A node that no net owns and no placed shape comes near on its layer."""
    metal, i, j = node
    return grid.within(i, j) and node not in grid.owner and not grid.blocks[metal].get((i, j))


def route_all(grid, netlist, pins):
    """Every pair first, then the other nets from the shortest; returns the routes by net, the stubs that
    evened each pair's shorter net and how each pair was routed."""
    groups = {net: pin_groups(grid, pins[net], net) for net in netlist.nets}
    routes, stubs, ways = {}, {}, {}
    for pair in netlist.pairs:
        found, added, ways[pair] = route_pair(grid, pair, groups)
        for route in found:
            routes[route.net] = route
        stubs.update(added)
    rest = [net for net in netlist.nets if net not in routes]

    def spread(net):
        nodes = set().union(*(nodes for _, nodes in groups[net]))
        return (max(i for _, i, _ in nodes) - min(i for _, i, _ in nodes)
                + max(j for _, _, j in nodes) - min(j for _, _, j in nodes))

    for net in sorted(rest, key=lambda net: (spread(net), net)):
        route = route_net(grid, net, groups[net])
        claim(grid, route)
        routes[net] = route
    detours = {net: {"steps": sum(length for _, _, length in found),
                     "stubs": [{"layer": METALS[node[0]], "x_nm": node[1] * P, "y_nm": node[2] * P,
                                "direction": list(direction), "steps": length} for node, direction, length in found]}
               for net, found in sorted(stubs.items())}
    ways = [{"nets": list(pair), **way} for pair, way in ways.items()]
    return routes, detours, ways


def wire_boxes(route):
    """The route's metal as boxes by layer: runs along each track, and a landing where a node has no run."""
    boxes = {metal: [] for metal in (LI, MET1, MET2)}
    runs = {}
    for a, b in route.edges:
        if a[0] != b[0]:
            continue
        metal = a[0]
        axis = "x" if a[2] == b[2] else "y"
        runs.setdefault((metal, axis), []).append((a, b))
    covered = set()
    for (metal, axis), edges in runs.items():
        lines = {}
        for a, b in edges:
            key = a[2] if axis == "x" else a[1]
            low, high = sorted((a[1], b[1]) if axis == "x" else (a[2], b[2]))
            lines.setdefault(key, []).append((low, high))
            covered.update((a, b))
        for key, spans in lines.items():
            spans.sort()
            merged = [list(spans[0])]
            for low, high in spans[1:]:
                if low <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], high)
                else:
                    merged.append([low, high])
            half, cap = WIDTH[metal] // 2, CAP[metal]
            for low, high in merged:
                if axis == "x":
                    boxes[metal].append(db.Box(low * P - cap, key * P - half, high * P + cap, key * P + half))
                else:
                    boxes[metal].append(db.Box(key * P - half, low * P - cap, key * P + half, high * P + cap))
    for node in route.nodes - covered:
        boxes[node[0]].append(landing(node))
    return boxes


def landing(node):
    """The metal of a via landing on a node, long along the layer's direction (met1's on li1)."""
    metal, i, j = node
    half, cap = WIDTH[metal] // 2, CAP[metal]
    dx, dy = (half, cap) if metal == MET2 else (cap, half)
    return db.Box(i * P - dx, j * P - dy, i * P + dx, j * P + dy)


def cut_boxes(route):
    found = {LI: [], MET1: []}
    for a, b in route.edges:
        if a[0] != b[0]:
            lower = min(a[0], b[0])
            half = CUTS[lower][1] // 2
            found[lower].append(db.Box(a[1] * P - half, a[2] * P - half, a[1] * P + half, a[2] * P + half))
    return found


def draw(layout, top, routes, exported, padded=()):
    """Writes the routes into the top cell, with a label on each routed net that has no pad and on each exported
    pin."""
    def layer(name):
        return layout.layer(*LAYERS[name])

    for net, route in routes.items():
        for metal, boxes in wire_boxes(route).items():
            for box in boxes:
                top.shapes(layer(METALS[metal])).insert(box)
        for lower, boxes in cut_boxes(route).items():
            for box in boxes:
                top.shapes(layer(CUTS[lower][0])).insert(box)
        if net in padded:
            continue
        metal, i, j = min(route.nodes, key=lambda node: (-node[0], node[1], node[2]))
        top.shapes(layer(f"{METALS[metal]}.label")).insert(db.Text(net, db.Trans(i * P, j * P)))
    for name, (metal, point) in exported.items():
        top.shapes(layer(f"{METALS[metal]}.label")).insert(db.Text(name, db.Trans(point.x, point.y)))


def subcircuit(name, netlist, placements, child_ports, children):
    """The routed cell's netlist, from the net list and the placements, never from the routes."""
    net_of = {}
    for net, pins in netlist.nets.items():
        for pin in pins:
            net_of[pin] = net
    for port, pin in netlist.exported.items():
        net_of[pin] = port
    for pin in netlist.internal:
        net_of[pin] = pin.label
    lines = [f"* {name}: routed by wurlay.router from its net list", f".subckt {name} {' '.join(netlist.ports)}"]
    for placement in placements:
        nets = []
        for port in child_ports[placement.cell]:
            pin = Pin(placement.name, port)
            if pin not in net_of:
                raise RouteError(f"{pin}: on no net and not exported")
            nets.append(net_of[pin])
        lines.append(f"X{placement.name} {' '.join(nets)} {placement.cell}")
    lines.append(".ends")
    return "".join(text for text in children) + "\n" + "\n".join(lines) + "\n"


def build(name, placed, netlist_path, build_dir="build", write_netlist=True):
    """Places, straps, routes and writes a routed cell's GDS, netlist and record; placed holds the placements,
    the supplies' straps, the cell's pads and the keep-outs. Nothing is written on an error, and the netlist is
    not written where write_netlist is false, as for a cell whose netlist for LVS is written apart."""
    netlist = read_netlist(netlist_path)
    placements = [item for item in placed if isinstance(item, Placement)]
    straps = [item for item in placed if isinstance(item, Strap)]
    pads = [item for item in placed if isinstance(item, Pad)]
    keepouts = [item for item in placed if isinstance(item, Keepout)]
    if len(placements) + len(straps) + len(pads) + len(keepouts) != len(placed):
        raise RouteError("the placement script gave something other than a Placement, a Strap, a Pad or a Keepout")
    for keepout in keepouts:
        read_box("a keep-out", keepout.box)
    layout, top = assemble(name, placements, build_dir)
    child_ports, children = {}, []
    for cell in dict.fromkeys(placement.cell for placement in placements):
        path = Path(build_dir) / "spice" / f"{cell}.spice"
        child_ports[cell] = subckt_ports(path, cell)
        children.append(path.read_text())
    for net, pins in (list(netlist.nets.items()) + [(port, [pin]) for port, pin in netlist.exported.items()]
                      + [("internal", list(netlist.internal))]):
        for pin in pins:
            cell = next((p.cell for p in placements if p.name == pin.instance), None)
            if cell is None:
                raise RouteError(f"{pin}: no placed instance {pin.instance}")
            if pin.label not in child_ports[cell]:
                raise RouteError(f"{pin}: {pin.label} is not a port of {cell}'s netlist")
    spice = subcircuit(name, netlist, placements, child_ports, children)

    padded = draw_pads(layout, top, placements, pads, netlist.pads)
    pins = {net: [(pin, find_pin(layout, placements, pin)) for pin in found] + padded.get(net, [])
            for net, found in netlist.nets.items()}
    exported = {port: find_pin(layout, placements, pin)[0] for port, pin in netlist.exported.items()}
    draw_straps(layout, top, placements, straps, netlist.supplies, {net: pins[net] for net in netlist.supplies}, pads)
    grid = Grid(layout, top, [(net, metal, point) for net, found in pins.items()
                              for _, points in found for metal, point in points], keepouts)
    routed = Netlist({net: found for net, found in netlist.nets.items() if net not in netlist.supplies},
                     netlist.pairs, netlist.ports, netlist.exported)
    routes, detours, ways = route_all(grid, routed, {net: pins[net] for net in routed.nets})
    draw(layout, top, routes, exported, netlist.pads)

    record = {"cell": name, "pitch_nm": P,
              "placements": [{"name": p.name, "cell": p.cell, "x_nm": p.x, "y_nm": p.y} for p in placements],
              "straps": [{"net": strap.net, "layer": strap.layer, "box_nm": list(strap.box)} for strap in straps],
              "routes": {net: {"steps": route.steps, "cuts": route.cuts,
                               "length_um": round(route.steps * P * DBU_UM, 3)} for net, route in sorted(routes.items())},
              "pairs": [list(pair) for pair in netlist.pairs],
              "pair_routes": ways,
              "detours": detours}
    if pads:
        record["pads"] = [{"net": pad.net, "layer": pad.layer, "box_nm": list(pad.box)} for pad in pads]
    return write_views(name, layout, spice if write_netlist else None, record, build_dir)
