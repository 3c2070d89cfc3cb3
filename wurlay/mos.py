from dataclasses import dataclass, field

from wurlay.geometry import Box, Drawing, cuts
from wurlay.rings import draw_ring
from wurlay.tech import ROUTE_PITCH, RULES, snap_down, snap_up

R = RULES

# li.5 plus one grid step, so that a strip with one licon clears li.6 (0.17 x 0.33 um is exactly 0.0561 um2)
LI_END = R["li.5"] + 5
# met2 pins, as wide as the router's wires; a pin's end node lies this far past the ring's met1 at least,
# so that a via there keeps met1.2 from the ring
PIN_WIDTH = R["via.1a"] + 2 * R["m2.4"]
PIN_REACH = R["met1.2"] + R["via.1a"] // 2 + R["via.5a"]
# half a via's met1 landing along a bar, with via.5a at both ends
LANDING = R["via.1a"] // 2 + R["via.5a"]


@dataclass
class Strip:
    index: int
    net: str
    licon: Box
    li: Box
    met1: Box
    mcons: list = field(default_factory=list)
    licons: list = field(default_factory=list)


@dataclass
class Row:
    """One g5v0d10v5 row with its diffusion at the origin, fingers vertical."""
    spec: object
    pitch: int
    diff: Box
    gates: list
    strips: list
    gate_bar: Box
    gate_licons: list
    npc: Box
    gate_li: Box


def strip_net(index):
    return "S" if index % 2 == 0 else "D"


def plan_row(spec):
    w, l, fingers = spec.w, spec.l, spec.fingers
    cut = R["licon.1"]
    pitch = l + 2 * R["licon.11"] + cut
    edge = R["licon.5c"]

    diff = Box(0, 0, fingers * pitch + cut + 2 * edge, w)
    gates = []
    for n in range(fingers):
        x0 = edge + cut + R["licon.11"] + n * pitch
        gates.append(Box(x0, 0, x0 + l, w))

    # source and drain strips
    strips = []
    for n in range(fingers + 1):
        x0 = edge + n * pitch
        ys = cuts(0, w, cut, R["licon.2"], R["licon.5c"])
        licon = Box(x0, ys[0], x0 + cut, ys[-1] + cut)
        li = licon.grown(0, LI_END)
        mys = cuts(li.y0, li.y1, R["ct.1"], R["ct.2"], R["met1.5"])
        met1 = li.grown(R["met1.4"], 0)
        strips.append(Strip(n, strip_net(n), licon, li, met1,
                            [Box(x0, y, x0 + cut, y + R["ct.1"]) for y in mys],
                            [Box(x0, y, x0 + cut, y + cut) for y in ys]))

    # gate bar above the diffusion, contacted on npc
    pc_y0 = w + R["licon.9+psd.5a"]
    bar = Box(gates[0].x0, pc_y0 - R["licon.8a"], gates[-1].x1, pc_y0 + cut + R["licon.8a"])
    xs = cuts(bar.x0, bar.x1, cut, R["licon.2"], R["licon.8"])
    gate_licons = [Box(x, pc_y0, x + cut, pc_y0 + cut) for x in xs]
    npc = Box(gate_licons[0].x0, pc_y0, gate_licons[-1].x1, pc_y0 + cut).grown(R["licon.15"])
    gate_li = Box(strips[0].licon.x0, pc_y0, gate_licons[-1].x1 + LI_END, pc_y0 + cut)

    return Row(spec, pitch, diff, gates, strips, bar, gate_licons, npc, gate_li)


def draw_row(drawing, row):
    spec = row.spec
    drawing.add("diff", row.diff)
    for gate in row.gates:
        drawing.add("poly", Box(gate.x0, -R["poly.8"], gate.x1, row.gate_bar.y0))
    drawing.add("poly", row.gate_bar)
    for licon in row.gate_licons:
        drawing.add("licon", licon)
    drawing.add("npc", row.npc)
    drawing.add("li", row.gate_li)

    for strip in row.strips:
        for licon in strip.licons:
            drawing.add("licon", licon)
        drawing.add("li", strip.li)
        for mcon in strip.mcons:
            drawing.add("mcon", mcon)

    implant = "nsdm" if spec.polarity == "n" else "psdm"
    drawing.add(implant, row.diff.grown(R["nsd.5a"]))
    if spec.polarity == "n":
        drawing.add("hvntm", row.diff.grown(R["hvntm.3"]))


@dataclass
class Wiring:
    """The met1 that joins a row to its ports, and with met2 pins each port's via as (net, via box)."""
    source_bus: Box
    drain_bus: Box
    gate_mcon: Box
    gate_pad: Box
    vias: list = field(default_factory=list)


def plan_wiring(row, met2_pins=False):
    space = R["met1.2"]
    bus = 300

    # source bus below, drain bus above the gate bar
    lowest = min(strip.met1.y0 for strip in row.strips)
    highest = max(strip.met1.y1 for strip in row.strips)
    source_bus = Box(row.strips[0].met1.x0, snap_down(lowest - space) - bus,
                     row.strips[-1].met1.x1 if row.strips[-1].net == "S" else row.strips[-2].met1.x1,
                     snap_down(lowest - space))
    gate_mcon = Box(row.strips[0].licon.x0, row.gate_li.y0, row.strips[0].licon.x1, row.gate_li.y1)
    drain_bottom = highest + space
    drains = [strip for strip in row.strips if strip.net == "D"]
    drain_bus = Box(drains[0].met1.x0, drain_bottom, drains[-1].met1.x1, drain_bottom + bus)
    pad_y0 = gate_mcon.y0 - R["met1.5"]
    pad_width = gate_mcon.width + 2 * R["met1.4"]
    pad_y1 = max(drain_bus.y1, gate_mcon.y1 + R["met1.5"], pad_y0 + snap_up(-(-R["met1.6"] // pad_width)))
    gate_pad = Box(gate_mcon.x0 - R["met1.4"], pad_y0, gate_mcon.x1 + R["met1.4"], pad_y1)
    if not met2_pins:
        return Wiring(source_bus, drain_bus, gate_mcon, gate_pad)

    # each port's via on the grid column nearest the middle of its met1, which is widened to hold it;
    # the drain's column keeps its landing met1.2 clear of the gate pad beside it
    gate_pad, gate_via = via_on(gate_pad, nearest_column(gate_pad))
    least = -(-(gate_pad.x1 + space + LANDING) // ROUTE_PITCH) * ROUTE_PITCH
    drain_bus, drain_via = via_on(drain_bus, max(nearest_column(drain_bus), least))
    source_bus, source_via = via_on(source_bus, nearest_column(source_bus))
    return Wiring(source_bus, drain_bus, gate_mcon, gate_pad, [("D", drain_via), ("G", gate_via), ("S", source_via)])


def nearest_column(bar):
    return (bar.x0 + bar.x1 + ROUTE_PITCH) // (2 * ROUTE_PITCH) * ROUTE_PITCH


def via_on(bar, x):
    """A via at column x in the middle of a horizontal met1 bar, and the bar widened to land it."""
    half = R["via.1a"] // 2
    assert bar.height >= R["via.1a"] + 2 * R["via.4a"]
    y0 = snap_down((bar.y0 + bar.y1) // 2 - half)
    via = Box(x - half, y0, x + half, y0 + R["via.1a"])
    return bar.union(Box(x - LANDING, bar.y0, x + LANDING, bar.y1)), via


def draw_cell(layout, spec):
    """A standalone device cell: row, S and D buses, gate pin, and a guard ring or a body tap.

    Returns the cell, its row and its rings.
    """
    cell = layout.create_cell(spec.name)
    drawing = Drawing(layout, cell)
    row = plan_row(spec)
    draw_row(drawing, row)
    space = R["met1.2"]
    wiring = plan_wiring(row, spec.met2_pins)
    source_bus, drain_bus, gate_pad = wiring.source_bus, wiring.drain_bus, wiring.gate_pad

    for strip in row.strips:
        if strip.net == "S":
            drawing.add("met1", Box(strip.met1.x0, source_bus.y0, strip.met1.x1, strip.met1.y1))
        else:
            drawing.add("met1", Box(strip.met1.x0, strip.met1.y0, strip.met1.x1, drain_bus.y1))
    drawing.add("met1", source_bus)
    drawing.add("met1", drain_bus)
    drawing.add("mcon", wiring.gate_mcon)
    drawing.add("met1", gate_pad)

    # with met2 pins the ports are labelled on the pins alone, as an array's are
    if not spec.met2_pins:
        drawing.label("met1.label", "D", *drain_bus.centre)
        drawing.label("met1.label", "S", *source_bus.centre)
        drawing.label("met1.label", "G", *gate_pad.centre)
    for _, via in wiring.vias:
        drawing.add("via", via)

    rings = []
    if spec.ring:
        rings.append(draw_ring(drawing, spec.ring.kind, spec.ring.net))
        if spec.met2_pins:
            draw_pins(drawing, rings[0], pin_ends(wiring))
    elif spec.body_tap:
        tap = draw_body_tap(drawing, row, met1_top=source_bus.y0 - space)
        if row.diff.y1 - tap.y1 >= R["LU.2"]:
            draw_body_tap(drawing, row, met1_bottom=max(drain_bus.y1, gate_pad.y1) + space)

    draw_wells(drawing, spec)
    return cell, row, rings


def pin_ends(wiring):
    """Each port's pin as (net, column, side, inner edge of its via): the source's below the ring, the
    drain's and the gate's above it."""
    return [(net, (via.x0 + via.x1) // 2, "bottom", via.y1) if net == "S" else
            (net, (via.x0 + via.x1) // 2, "top", via.y0) for net, via in wiring.vias]


def device_pins(spec, row, rings):
    """The met2 pins of a device cell drawn with them, as (net, side, box), for its record."""
    if not spec.met2_pins:
        return []
    return [(net, side, pin_box(rings[0], x, side, inner)[0])
            for net, x, side, inner in pin_ends(plan_wiring(row, True))]


def pin_box(ring, x, side, inner):
    """A met2 pin on column x from a via whose inner edge is at inner, out across the ring's top or bottom
    side to a grid node, and 0.16 um past the node, as the router's own wires run. Returns it and the
    node's y."""
    half = PIN_WIDTH // 2
    cap = R["via.1a"] // 2 + R["m2.5"]
    if side == "top":
        node = -(-(ring.metal("top").y1 + PIN_REACH) // ROUTE_PITCH) * ROUTE_PITCH
        return Box(x - half, inner - R["m2.5"], x + half, node + cap), node
    node = (ring.metal("bottom").y0 - PIN_REACH) // ROUTE_PITCH * ROUTE_PITCH
    return Box(x - half, node - cap, x + half, inner + R["m2.5"]), node


def draw_pins(drawing, ring, ends):
    """A met2 pin for each (net, column, side, inner edge of its via) of ends, labelled at its end node.

    Returns the pins as (net, side, box).
    """
    pins = []
    for net, x, side, inner in ends:
        box, node = pin_box(ring, x, side, inner)
        drawing.add("met2", box)
        drawing.label("met2.label", net, x, node)
        pins.append((net, side, box))
    return pins


def draw_body_tap(drawing, row, met1_top=None, met1_bottom=None):
    """A tap strip below or above the device, on met1 pin B. Returns the span of its licons."""
    cut = R["licon.1"]
    if met1_top is not None:
        licon_y0 = snap_down(met1_top - R["met1.4"] - cut)
    else:
        licon_y0 = snap_up(met1_bottom + R["met1.4"])
    tap = draw_tap(drawing, row.diff.x0, row.diff.x1, licon_y0, row.spec.polarity, "B")
    assert row.diff.y0 - tap.y1 >= R["difftap.15b"] or tap.y0 - row.diff.y1 >= R["difftap.15b"]
    return tap


def draw_tap(drawing, x0, x1, licon_y0, polarity, net, met1_x1=None):
    """A horizontal tap strip for devices of the given polarity, contacted up to met1 and labelled.

    Returns the span of its licons. met1_x1 stretches the met1 to the right, to meet a strap.
    """
    cut = R["licon.1"]
    tap = Box(x0, licon_y0 - R["licon.5c"], x1, licon_y0 + cut + R["licon.5c"])
    xs = cuts(tap.x0, tap.x1, cut, R["licon.2"], R["licon.7"])
    li = Box(xs[0] - LI_END, licon_y0, xs[-1] + cut + LI_END, licon_y0 + cut)
    mxs = cuts(li.x0, li.x1, R["ct.1"], R["ct.2"], 0)
    met1 = Box(min(li.x0, mxs[0] - R["met1.5"]), licon_y0 - R["met1.4"],
               max(li.x1, mxs[-1] + R["ct.1"] + R["met1.5"], met1_x1 or 0), licon_y0 + cut + R["met1.4"])

    drawing.add("tap", tap)
    for x in xs:
        drawing.add("licon", Box(x, licon_y0, x + cut, licon_y0 + cut))
    drawing.add("li", li)
    for x in mxs:
        drawing.add("mcon", Box(x, licon_y0, x + R["ct.1"], licon_y0 + cut))
    drawing.add("met1", met1)
    drawing.add("psdm" if polarity == "n" else "nsdm", tap.grown(R["nsd.5a"]))
    drawing.label("met1.label", net, *met1.centre)
    return Box(xs[0], licon_y0, xs[-1] + cut, licon_y0 + cut)


def draw_wells(drawing, spec):
    """The n-well of a pFET, and hvi over the whole device."""
    active = drawing.extent("diff", "tap")
    feol = drawing.extent("diff", "tap", "poly", "npc")
    if spec.polarity == "p":
        well = active.grown(max(R["difftap.17"], R["difftap.19"])).union(feol)
        drawing.add("nwell", well)
        drawing.add("hvi", well)
    else:
        # 185 nm, as Magic grows its own hvi
        drawing.add("hvi", active.grown(R["difftap.22"] + 5).union(feol))
