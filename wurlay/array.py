import re
from collections import Counter
from dataclasses import dataclass

from wurlay.geometry import Box, Drawing, cuts
from wurlay.mos import LI_END, draw_pins, draw_wells, plan_row
from wurlay.netlist import mean_diffusion, strip_shares, um, um2
from wurlay.rings import draw_ring
from wurlay.spec import (BODY_TAP, DUMMY, Device, MosSpec, RingSpec, SpecError, check_counts, check_keys, check_range,
                         net_name, parse_pattern, read_pairs, ring_spec, sizing_entry, to_nm)
from wurlay.tech import DEVICES, ROUTE_PITCH, RULES, snap_down

R = RULES
KEYS = {"name", "device", "w", "l", "sizing", "pattern", "bulk", "device_map", "ratio", "ring", "bulk_pins", "pairs"}
MEMBER_KEYS = {"name", "drain", "gate", "source", "size"}

# channel lines and straps
LINE = R["via.1a"] + 2 * R["m2.4"]
LINE_PITCH = LINE + R["m2.2"]
STRAP = R["via.1a"] + 2 * R["via.4a"]
# from the diffusion edge to the first line, on the bus side and past the gate heads
BUS_MARGIN = 200
GATE_MARGIN = 200
# between the two halves of a shared channel, so that met1 ends facing across it clear met1.2
HALF_GAP = 300
STRAP_CLEARANCE = 500
# from the outermost line to a strap's pin via, so that the via's met2 landing keeps m2.2 from the line
PIN_LANDING = R["m2.2"] + R["m2.5"]


@dataclass(frozen=True)
class Member:
    letter: str
    name: str
    drain: str
    gate: str
    source: str
    size: str = ""


@dataclass(frozen=True)
class ArraySpec(Device):
    name: str
    device: str
    w: int
    l: int
    rows: tuple
    members: tuple
    bulk: str
    ratio: tuple = ()
    ring: RingSpec = None
    bulk_pins: bool = False
    pairs: tuple = ()

    @property
    def fingers(self):
        return sum(len(row) for row in self.rows)

    @property
    def pattern(self):
        return "/".join(self.rows)

    def member(self, letter):
        return next(member for member in self.members if member.letter == letter)

    @property
    def ports(self):
        nets = [member.drain for member in self.members] + [member.gate for member in self.members]
        nets += [member.source for member in self.members] + [self.bulk]
        return tuple(dict.fromkeys(nets))

    def partner(self, net):
        for first, second in self.pairs:
            if net in (first, second):
                return second if net == first else first
        return None


@dataclass
class RowPlan:
    index: int
    letters: str
    strips: list
    source_left: list
    row: object
    offset: int = 0
    y: int = 0
    flipped: bool = False

    def place(self, box):
        box = box.flipped() if self.flipped else box
        return box.moved(self.offset, self.y)


def read_members(table):
    if not isinstance(table, dict) or not table:
        raise SpecError("device_map: a table of letters, each with name, drain, gate and source")
    members = []
    for letter, entry in table.items():
        if not re.fullmatch(r"[A-Z]", letter) or letter == DUMMY:
            raise SpecError(f"device_map.{letter}: a device letter is one capital other than {DUMMY}")
        if not isinstance(entry, dict):
            raise SpecError(f"device_map.{letter}: not a table")
        check_keys(entry, MEMBER_KEYS, ("name", "drain", "gate", "source"), f"device_map.{letter}.")
        fields = {key: net_name(f"device_map.{letter}.{key}", entry[key]) for key in ("name", "drain", "gate", "source")}
        if fields["drain"] == fields["source"]:
            raise SpecError(f"device_map.{letter}: drain and source are both {fields['drain']}")
        size = entry.get("size", "")
        if not isinstance(size, str):
            raise SpecError(f"device_map.{letter}.size: {size!r} is not a name")
        members.append(Member(letter, size=size, **fields))
    names = Counter(member.name for member in members)
    twice = [name for name, count in names.items() if count > 1]
    if twice:
        raise SpecError(f"device_map: {twice[0]} is named twice")
    drains = Counter(member.drain for member in members)
    shared = [net for net, count in drains.items() if count > 1]
    if shared:
        raise SpecError(f"device_map: two devices drain into {shared[0]}; merge them into one letter")
    return tuple(sorted(members, key=lambda member: member.letter))


def array_spec(table, default_name="array"):
    if not isinstance(table, dict):
        raise SpecError("an array spec is a TOML table")
    check_keys(table, KEYS, ("device", "pattern", "device_map"))

    name = net_name("name", table.get("name", default_name))
    device = table["device"]
    if device not in DEVICES:
        raise SpecError(f"device: {device!r} is not one of {', '.join(DEVICES)}")
    rows = parse_pattern(table["pattern"])
    members = read_members(table["device_map"])
    polarity = DEVICES[device]["polarity"]
    ring = table.get("ring", {"kind": BODY_TAP[polarity]})
    if ring == "none":
        raise SpecError("ring: an array's body is tied only by its ring, so it cannot be none")
    given = ring.get("net") if isinstance(ring, dict) else None
    bulk = net_name("bulk", table.get("bulk", given or ("VDD" if polarity == "p" else "VSS")))
    ring = ring_spec(ring, polarity, bulk)
    ratio = table.get("ratio", {})
    counts = check_counts(rows, {member.letter for member in members}, ratio, ("finger", "device", "device_map"))

    # sizes
    if "sizing" in table:
        if "w" in table or "l" in table:
            raise SpecError("w and l come from the sizing; give one or the other")
        sizes = set()
        for member in members:
            entry = sizing_entry(table["sizing"], member.size)
            if not member.size or entry is None:
                raise SpecError(f"device_map.{member.letter}.size: {member.size!r} is not a device of {table['sizing']}")
            fingers = entry.get("fingers", 1)
            if counts[member.letter] != fingers:
                raise SpecError(f"pattern: {member.name} has {counts[member.letter]} fingers, "
                                f"the sizing gives {member.size} {fingers}")
            sizes.add((to_nm(f"{member.size}.w", entry.get("w")), to_nm(f"{member.size}.l", entry.get("l"))))
        if len(sizes) > 1:
            raise SpecError(f"the sizing gives these devices more than one W and L ({sorted(sizes)}); an array has one")
        w, l = sizes.pop()
    else:
        for key in ("w", "l"):
            if key not in table:
                raise SpecError(f"{key}: missing (or name a sizing)")
        w, l = to_nm("w", table["w"]), to_nm("l", table["l"])
    check_range("w", w, "difftap.2", "drawer.wmax")
    check_range("l", l, "poly.13", "model.lmax")

    bulk_pins = table.get("bulk_pins", False)
    if not isinstance(bulk_pins, bool):
        raise SpecError(f"bulk_pins: {bulk_pins!r} is not true or false")
    nets = [member.drain for member in members] + [member.gate for member in members]
    nets += [member.source for member in members]
    pairs = read_pairs(table.get("pairs", []), set(nets) - {bulk},
                       "a drain, gate or source of the array other than the bulk")
    spec = ArraySpec(name, device, w, l, rows, members, bulk, tuple(sorted(ratio.items())), ring, bulk_pins, pairs)
    for index, letters in enumerate(rows):
        solve_row(spec, index, letters)
    return spec


def strip_nets(spec, letters):
    """Every way to give the row's strips nets, and the furthest failure as (finger, reason) where none works."""
    nets = sorted({net for member in spec.members for net in (member.source, member.drain)})
    solutions = []
    furthest = (-1, "")
    for start in nets:
        strips, source_left = [start], []
        for position, letter in enumerate(letters):
            here = strips[-1]
            if letter == DUMMY:
                strips.append(here)
                source_left.append(None)
                continue
            member = spec.member(letter)
            if here == member.source:
                strips.append(member.drain)
                source_left.append(True)
            elif here == member.drain:
                strips.append(member.source)
                source_left.append(False)
            else:
                if position > furthest[0]:
                    furthest = (position, f"{member.name} at finger {position + 1} would share a strip on {here}, "
                                          f"which is neither its source {member.source} nor its drain {member.drain}")
                break
        else:
            solutions.append((strips, source_left))
    return solutions, furthest


def paired(letters):
    """The row with every active finger doubled, so that each device's fingers sit in pairs around a drain."""
    return "".join(letter if letter == DUMMY else letter * 2 for letter in letters)


def solve_row(spec, index, letters):
    """Nets of the row's strips, and for each finger whether its source is on its left.

    Fingers share diffusion, so each strip carries one net. An active finger has its source on
    one side and its drain on the other. A dummy has both sides on the net of the strip it shares.
    """
    where = f"row {index + 1} ({letters})"
    for end in (0, len(letters) - 1):
        if letters[end] != DUMMY:
            raise SpecError(f"{where}: finger {end + 1} ({spec.member(letters[end]).name}) has no neighbour "
                            "on one side; end each row with a dummy")

    solutions, furthest = strip_nets(spec, letters)
    if not solutions:
        message = (f"{where}: no way to share diffusion. Fingers of different devices meet only on a source "
                   "that both share, so each device's fingers sit in pairs around a drain")
        if strip_nets(spec, paired(letters))[0]:
            message += f" (the paired form of this row is {paired(letters)})"
        raise SpecError(f"{message}. Here {furthest[1]}")

    sources = {member.source for member in spec.members}
    on_bulk = any(spec.member(letter).source == spec.bulk for letter in letters if letter != DUMMY)

    def ends_on_sources(solution):
        return solution[0][0] in sources and solution[0][-1] in sources

    good = [solution for solution in solutions if ends_on_sources(solution)]
    if on_bulk and not good:
        raise SpecError(f"{where}: the row ends on a drain strip ({solutions[0][0][0]} ... {solutions[0][0][-1]}) "
                        f"while the source is the bulk {spec.bulk}; arrays end on source strips")
    return (good or solutions)[0]


def plan(spec):
    """Rows with their strip nets, placed with equal row pitch and centred on one axis."""
    rows = []
    for index, letters in enumerate(spec.rows):
        strips, source_left = solve_row(spec, index, letters)
        mos = MosSpec(spec.name, spec.device, spec.w, spec.l, len(letters), body_tap=False)
        rows.append(RowPlan(index, letters, strips, source_left, plan_row(mos), flipped=index % 2 == 1))
    widest = max(row.row.diff.x1 for row in rows)
    for row in rows:
        row.offset = snap_down((widest - row.row.diff.x1) // 2)
    return rows


def head_runs(spec, row):
    """Runs of neighbouring fingers with one gate net, each drawn as one poly head."""
    runs = []
    for position, letter in enumerate(row.letters):
        net = spec.bulk if letter == DUMMY else spec.member(letter).gate
        if runs and runs[-1][0] == net:
            runs[-1][2] = position
        else:
            runs.append([net, position, position])
    return runs


def heads(spec, row):
    """Poly head, licons, li pad and the mcon under the gate's met1 stub, in the row's own frame."""
    cut = R["licon.1"]
    y0 = spec.w + R["licon.9+psd.5a"]
    found = []
    for net, first, last in head_runs(spec, row):
        bar = Box(row.row.gates[first].x0, y0 - R["licon.8a"], row.row.gates[last].x1, y0 + cut + R["licon.8a"])
        xs = cuts(bar.x0, bar.x1, cut, R["licon.2"], R["licon.8"])
        licons = [Box(x, y0, x + cut, y0 + cut) for x in xs]
        li = Box(licons[0].x0 - LI_END, y0, licons[-1].x1 + LI_END, y0 + cut)
        middle = licons[len(licons) // 2]
        found.append((net, bar, licons, li, middle))
    return found


def channel_nets(spec, row, side):
    """Nets that a row brings to its bus or gate channel, in a fixed order."""
    if side == "gate":
        found = [net for net, _, _ in head_runs(spec, row)]
    else:
        found = list(row.strips)
    # a pair's lines sit side by side, in the other order on odd rows, so that each net of the pair
    # has the same neighbours over the two rows
    order = [net for pair in spec.pairs for net in (pair if row.index % 2 == 0 else pair[::-1])]
    order += [net for net in spec.ports if net not in order]
    return sorted(set(found), key=order.index)


def columns(spec):
    """The straps' nets from left to right, None for a shield on the bulk.

    Each pair sits on neighbouring columns, first net left, with a shield on either side.
    """
    ported = [net for net in spec.ports if net != spec.bulk or spec.bulk_pins]
    paired = [net for pair in spec.pairs for net in pair]
    found = []
    for pair in spec.pairs:
        found += [None, *pair]
    if spec.pairs:
        found.append(None)
    return found + [net for net in ported if net not in paired]


def half_height(count):
    return count * LINE_PITCH - R["m2.2"] if count else 0


def draw_array(layout, spec):
    cell = layout.create_cell(spec.name)
    drawing = Drawing(layout, cell)
    rows = plan(spec)
    cut = R["licon.1"]
    head_top = R["licon.9+psd.5a"] + cut + GATE_MARGIN
    margin = {"gate": head_top, "bus": BUS_MARGIN}
    # even rows have their gates up and their strips down, and odd rows are mirrored
    sides = [("gate", "bus") if row.index % 2 == 0 else ("bus", "gate") for row in rows]

    # every inner channel gets the height of the fullest, so that rows sit at one pitch
    gap = 0
    for upper, lower in zip(rows, rows[1:]):
        side = sides[upper.index][1]
        halves = [half_height(len(channel_nets(spec, row, side))) for row in (upper, lower)]
        gap = max(gap, 2 * margin[side] + halves[0] + HALF_GAP + halves[1])
    pitch = spec.w + gap
    for row in rows:
        top = -row.index * pitch
        row.y = top if row.flipped else top - spec.w

    # met2 lines, each row's half of a channel next to it
    lines = []
    row_lines = {}
    for row in rows:
        top = -row.index * pitch
        for side, upward in zip(sides[row.index], (True, False)):
            found = {}
            for number, net in enumerate(channel_nets(spec, row, side)):
                if upward:
                    y0 = top + margin[side] + number * LINE_PITCH
                else:
                    y0 = top - spec.w - margin[side] - number * LINE_PITCH - LINE
                found[net] = len(lines)
                lines.append((net, y0, y0 + LINE))
            row_lines[row.index, side] = found

    vias = draw_rows(drawing, spec, rows, lines, row_lines)

    # a met1 strap on a grid column for every other net, then the ring, whose right side is the bulk's
    right = max(row.offset + row.row.diff.x1 for row in rows) + STRAP_CLEARANCE
    by_net = {}
    for number, (net, _, _) in enumerate(lines):
        by_net.setdefault(net, []).append(number)
    # the bulk is reached through the ring, and on met2 too where the spec asks for it
    first = -(-(right + STRAP // 2) // ROUTE_PITCH) * ROUTE_PITCH
    top = max(y1 for _, _, y1 in lines) + PIN_LANDING
    bottom = min(y0 for _, y0, _ in lines) - PIN_LANDING
    centres, shields = {}, []
    for index, net in enumerate(columns(spec)):
        centre = first + index * ROUTE_PITCH
        if net is None:
            shields.append(centre)
            continue
        centres[net] = centre
        x = centre - STRAP // 2
        drawing.add("met1", Box(x, bottom - R["via.1a"] - R["via.5a"], x + STRAP, top + R["via.1a"] + R["via.5a"]))
        vias += [(x + (STRAP - R["via.1a"]) // 2, number) for number in by_net[net]]
        for y in (bottom - R["via.1a"], top):
            drawing.add("via", Box(centre - R["via.1a"] // 2, y, centre + R["via.1a"] // 2, y + R["via.1a"]))

    ring = draw_ring(drawing, spec.ring.kind, spec.ring.net)
    side = ring.metal("right")
    vias += [((side.x0 + side.x1 - R["via.1a"]) // 2, number) for number in by_net.get(spec.bulk, [])]

    # where the spec names pairs, every line starts at its channel's first via, so that neighbouring
    # lines run side by side whatever the pattern, and the two lines of a pair end together past each
    # other's straps
    spans = {}
    for number in range(len(lines)):
        xs = sorted(x for x, line in vias if line == number)
        spans[number] = (xs[0] - R["m2.5"], xs[-1] + R["via.1a"] + R["m2.5"])
    for found in row_lines.values():
        if spec.pairs:
            start = min(spans[number][0] for number in found.values())
            for number in found.values():
                spans[number] = (start, spans[number][1])
        for net, number in found.items():
            other = found.get(spec.partner(net))
            if other is not None:
                spans[number] = (min(spans[number][0], spans[other][0]), max(spans[number][1], spans[other][1]))
    for number, (net, y0, y1) in enumerate(lines):
        drawing.add("met2", Box(spans[number][0], y0, spans[number][1], y1))
        for x in sorted(x for x, line in vias if line == number):
            drawing.add("via", Box(x, y0 + R["m2.4"], x + R["via.1a"], y1 - R["m2.4"]))

    # shields join the ring's met1 at both ends
    for centre in shields:
        drawing.add("met1", Box(centre - STRAP // 2, ring.metal("bottom").y0, centre + STRAP // 2,
                                ring.metal("top").y1))
    # a met2 pin from each strap's end vias out across the ring, above and below
    ends = [(net, centre, side, inner) for net, centre in centres.items()
            for side, inner in (("top", top), ("bottom", bottom))]
    pins = draw_pins(drawing, ring, ends)

    draw_implants(drawing, spec)
    return cell, rows, [ring], pins


def draw_rows(drawing, spec, rows, lines, row_lines):
    """Diffusion, gates, heads and strips of every row, each wired to its line; returns the vias."""
    implant = "nsdm" if spec.polarity == "n" else "psdm"
    vias = []

    def via_x(box):
        return (box.x0 + box.x1) // 2 - R["via.1a"] // 2

    for row in rows:
        place = row.place
        drawing.add("diff", place(row.row.diff))
        drawing.add(implant, place(row.row.diff.grown(R["nsd.5a"])))
        head_list = heads(spec, row)
        for gate in row.row.gates:
            drawing.add("poly", place(Box(gate.x0, -R["poly.8"], gate.x1, head_list[0][1].y0)))
        for net, bar, licons, li, middle in head_list:
            drawing.add("poly", place(bar))
            for licon in licons:
                drawing.add("licon", place(licon))
            drawing.add("li", place(li))
            drawing.add("mcon", place(middle))
        every = [licon for head in head_list for licon in head[2]]
        npc = Box(every[0].x0, every[0].y0, every[-1].x1, every[0].y1).grown(R["licon.15"])
        drawing.add("npc", place(npc))

        # gate stubs
        found = row_lines[row.index, "gate"]
        for net, bar, licons, li, middle in head_list:
            number = found[net]
            mcon = place(middle)
            x = via_x(mcon)
            drawing.add("met1", stub_box(mcon, x, lines[number], R["met1.5"]))
            vias.append((x, number))

        # strips and their drops
        found = row_lines[row.index, "bus"]
        for strip, net in zip(row.row.strips, row.strips):
            for licon in strip.licons:
                drawing.add("licon", place(licon))
            drawing.add("li", place(strip.li))
            for mcon in strip.mcons:
                drawing.add("mcon", place(mcon))
            met1 = place(strip.met1)
            drawing.add("met1", met1)
            number = found[net]
            x = via_x(met1)
            drawing.add("met1", stub_box(met1, x, lines[number], 0))
            vias.append((x, number))
    return vias


def stub_box(start, x, line, enclosure):
    """A met1 column from a shape to the via at x on a line, wide enough to enclose the via."""
    _, line_y0, line_y1 = line
    via_y0, via_y1 = line_y0 + R["m2.4"], line_y1 - R["m2.4"]
    x0, x1 = x - R["via.4a"], x + R["via.1a"] + R["via.4a"]
    if via_y0 >= start.y1:
        return Box(x0, start.y0 - enclosure, x1, via_y1 + R["via.5a"])
    return Box(x0, via_y0 - R["via.5a"], x1, start.y1 + enclosure)


def draw_implants(drawing, spec):
    """One hvntm over every nFET row, kept hvntm.4 from the p-taps by the outer channels, then the wells."""
    if spec.polarity == "n":
        drawing.add("hvntm", drawing.extent("diff").grown(R["hvntm.3"]))
    draw_wells(drawing, spec)


def finger_sides(rows):
    """Each finger of the planned rows as (row, position, letter, left share, right share), the shares
    being the (area, perimeter) that it takes from the strips on its two sides."""
    for row in rows:
        shares = strip_shares(row.row)
        for position, letter in enumerate(row.letters):
            yield row, position, letter, shares[position], shares[position + 1]


def member_diffusion(spec):
    """Each member's mean drain and source diffusion a finger, as ((ad, pd), (as, ps)) in nm, by letter."""
    fingers = {member.letter: [] for member in spec.members}
    for row, position, letter, left, right in finger_sides(plan(spec)):
        if letter != DUMMY:
            source, drain = (left, right) if row.source_left[position] else (right, left)
            fingers[letter].append({"D": drain, "S": source})
    return {letter: mean_diffusion(found) for letter, found in fingers.items()}


def subcircuit(spec):
    """One line a finger. A dummy whose gate sits on the net of its strips is shorted, and LVS drops it;
    any other dummy is a real device that loads its strip's net, so it is listed."""
    rows = plan(spec)
    counts = Counter(letter for row in spec.rows for letter in row if letter != DUMMY)
    lines = [f"* {spec.name}: {spec.model}, W = {um(spec.w)} um, L = {um(spec.l)} um, pattern {spec.pattern}"]
    for member in spec.members:
        lines.append(f"* {member.letter} {member.name}: {counts[member.letter]} fingers, "
                     f"D {member.drain}, G {member.gate}, S {member.source}")
    lines.append(f".subckt {spec.name} {' '.join(spec.ports)}")
    number = 0
    for row, position, letter, left, right in finger_sides(rows):
        if letter == DUMMY:
            net = row.strips[position]
            if net == spec.bulk:
                continue
            name, drain, gate, source = "DUMMY", net, spec.bulk, net
            (ad, pd), (area_s, ps) = left, right
        else:
            member = spec.member(letter)
            name, drain, gate, source = member.name, member.drain, member.gate, member.source
            (area_s, ps), (ad, pd) = (left, right) if row.source_left[position] else (right, left)
        lines.append(f"X{name}_{number} {drain} {gate} {source} {spec.bulk} {spec.model} "
                     f"w={um(spec.w)} l={um(spec.l)} ad={um2(ad)} as={um2(area_s)} pd={um(pd)} ps={um(ps)}")
        number += 1
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def record(spec, rows, cell, rings, pins):
    box = cell.bbox()
    fingers = []
    for row in rows:
        for position, (letter, gate) in enumerate(zip(row.letters, row.row.gates)):
            placed = row.place(gate)
            fingers.append({"row": row.index, "position": position, "letter": letter,
                            "gate_nm": [placed.x0, placed.y0, placed.x1, placed.y1]})
    return {
        "cell": spec.name,
        "device": spec.device,
        "w_um": spec.w / 1000,
        "l_um": spec.l / 1000,
        "pattern": spec.pattern,
        "bulk": spec.bulk,
        "ports": list(spec.ports),
        "devices": {member.letter: {"name": member.name, "drain": member.drain, "gate": member.gate,
                                    "source": member.source} for member in spec.members},
        "ratio": dict(spec.ratio),
        "strips": [{"row": row.index, "nets": row.strips} for row in rows],
        "bbox_nm": [box.left, box.bottom, box.right, box.top],
        "fingers": fingers,
        "rings": [ring.record() for ring in rings],
        "pins": [{"net": net, "side": side, "layer": "met2", "box_nm": [box.x0, box.y0, box.x1, box.y1]}
                 for net, side, box in pins],
    }
