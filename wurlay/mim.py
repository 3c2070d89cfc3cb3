import re
from collections import Counter
from dataclasses import dataclass
from itertools import product

import klayout.db as db

from wurlay.geometry import Box, Drawing, cuts
from wurlay.netlist import um
from wurlay.spec import (DUMMY, SpecError, check_counts, check_keys, check_range, net_name, parse_pattern,
                         read_pairs, sizing_entry, to_nm)
from wurlay.tech import DBU_UM, MIM_DEVICES, ROUTE_PITCH, RULES, snap_down, snap_up

R = RULES
KEYS = {"name", "device", "w", "l", "sizing", "size", "pattern", "dummy_ring", "bottom", "capacitors", "ratio",
        "met2_pins", "pairs"}
CAPACITOR_KEYS = {"name", "top", "count"}
SIDES = ("top", "bottom")

# unit spacing and cuts
GAP = R["capm.2a"]
CUT = R["via3.1"]
CUT_SPACE = R["via3.2"]
CUT_MARGIN = R["capm.4"]
CUT_OVER = R["met4.3"]

# a dummy's tie reaches from its own plate to a via3 on met3 in the gap to its right
TIE_REACH = GAP // 2 + CUT // 2 + CUT_OVER
STRIP = 500
STRIP_INSET = max(0, snap_up(TIE_REACH + R["met4.2"] - GAP))
MIN_W = STRIP_INSET + STRIP + R["met4.2"] + CUT_MARGIN + CUT + CUT_OVER

# bars that join the strips above and below the array
BAR = 500
BAR_PITCH = BAR + R["met4.2"]
BAR_CLEAR = 500
SHEET_MARGIN = GAP

# met2 pins: met3 bars beyond the sheet, each strip on its own track of its column
TRACK_PITCH = STRIP + R["met4.2"]
TIE_EDGE = CUT_MARGIN + CUT + CUT_OVER
# the first bar keeps capm.11 from the units, and the bars, the shield and the sheet keep that gap
LEVEL_CLEAR = R["capm.11"]
BAR_GAP = LEVEL_CLEAR - SHEET_MARGIN
LEVEL_PITCH = BAR + BAR_GAP
RISER = R["met3.1"]
VIA2 = R["via2.1a"]
STUB = VIA2 + 2 * R["via2.4"]
STUB_END = VIA2 // 2 + R["via2.4a"]
# the pin's pad is no smaller than the router's via landing on met2
PAD_END = R["via.1a"] // 2 + R["m2.5"]
PAD = Box(-STUB // 2, -PAD_END, STUB // 2, PAD_END)


@dataclass(frozen=True)
class Capacitor:
    letter: str
    name: str
    top: str


@dataclass(frozen=True)
class MimSpec:
    name: str
    device: str
    w: int
    l: int
    pattern_rows: tuple
    dummy_ring: bool
    bottom: str
    capacitors: tuple
    ratio: tuple = ()
    met2_pins: bool = False
    pairs: tuple = ()

    @property
    def model(self):
        return MIM_DEVICES[self.device]

    @property
    def pattern(self):
        return "/".join(self.pattern_rows)

    @property
    def rows(self):
        """The placed rows, with the dummy ring when it is asked for."""
        if not self.dummy_ring:
            return self.pattern_rows
        edge = DUMMY * (len(self.pattern_rows[0]) + 2)
        return (edge, *(DUMMY + row + DUMMY for row in self.pattern_rows), edge)

    def capacitor(self, letter):
        return next(capacitor for capacitor in self.capacitors if capacitor.letter == letter)

    def letter(self, top):
        return next(capacitor.letter for capacitor in self.capacitors if capacitor.top == top)

    @property
    def groups(self):
        """The capacitors' letters in bar order, outward from the sheet: each pair P then N, in the spec's
        order, then every unpaired capacitor alone, by letter."""
        paired = [tuple(self.letter(top) for top in pair) for pair in self.pairs]
        taken = {letter for pair in paired for letter in pair}
        return paired + [(capacitor.letter,) for capacitor in self.capacitors if capacitor.letter not in taken]

    @property
    def levels(self):
        return {letter: level for level, letter in enumerate(letter for group in self.groups for letter in group)}

    @property
    def ports(self):
        return tuple(capacitor.top for capacitor in self.capacitors) + (self.bottom,)

    @property
    def counts(self):
        return Counter(letter for row in self.rows for letter in row if letter != DUMMY)


@dataclass(frozen=True)
class Strip:
    """The met4 line over one column that joins one capacitor's units there to its bar."""
    column: int
    letter: str
    side: str
    rows: tuple
    track: int = 0
    inset: int = STRIP_INSET
    pitch: int = TRACK_PITCH

    @property
    def left(self):
        """The strip's left edge from its unit's left edge."""
        return self.inset + self.track * self.pitch


@dataclass(frozen=True)
class Met2Pin:
    """A net's met2 pad centred on the router node (x, y), with the metal and cuts that bring it up."""
    net: str
    x: int
    y: int
    shapes: tuple

    @property
    def pad(self):
        return PAD.moved(self.x, self.y)


def parse_rows(pattern):
    rows = parse_pattern(pattern)
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise SpecError(f"pattern: rows of unequal length ({', '.join(str(n) for n in lengths)} units)")
    return rows


def read_capacitors(table, bottom):
    if not isinstance(table, dict) or not table:
        raise SpecError("capacitors: a table of letters, each with name and top")
    capacitors = []
    counts = {}
    for letter, entry in table.items():
        if not re.fullmatch(r"[A-Z]", letter) or letter == DUMMY:
            raise SpecError(f"capacitors.{letter}: a capacitor letter is one capital other than {DUMMY}")
        if not isinstance(entry, dict):
            raise SpecError(f"capacitors.{letter}: not a table")
        check_keys(entry, CAPACITOR_KEYS, ("name", "top"), f"capacitors.{letter}.")
        name = net_name(f"capacitors.{letter}.name", entry["name"])
        top = net_name(f"capacitors.{letter}.top", entry["top"])
        if top == bottom:
            raise SpecError(f"capacitors.{letter}: top plate and bottom plate are both {top}")
        if "count" in entry:
            counts[letter] = entry["count"]
        capacitors.append(Capacitor(letter, name, top))
    for field in ("name", "top"):
        seen = Counter(getattr(capacitor, field) for capacitor in capacitors)
        twice = [value for value, count in seen.items() if count > 1]
        if twice:
            raise SpecError(f"capacitors: {field} {twice[0]} is given twice")
    return tuple(sorted(capacitors, key=lambda capacitor: capacitor.letter)), counts


def check_neighbours(rows):
    """Without a dummy ring, the pattern must carry its own dummies on its edges."""
    last_row, last_column = len(rows) - 1, len(rows[0]) - 1
    for index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter == DUMMY:
                continue
            sides = [side for side, edge in (("top", index == 0), ("bottom", index == last_row),
                                              ("left", column == 0), ("right", column == last_column)) if edge]
            if sides:
                raise SpecError(f"pattern: unit {letter} in row {index + 1}, column {column + 1} has no neighbour "
                                f"on its {sides[0]} side; set dummy_ring = true or put a {DUMMY} there")


def mim_spec(table, default_name="mim"):
    if not isinstance(table, dict):
        raise SpecError("a MiM array spec is a TOML table")
    check_keys(table, KEYS, ("device", "pattern", "capacitors"))

    name = net_name("name", table.get("name", default_name))
    device = table["device"]
    if device not in MIM_DEVICES:
        raise SpecError(f"device: {device!r} is not one of {', '.join(MIM_DEVICES)}")
    rows = parse_rows(table["pattern"])
    bottom = net_name("bottom", table.get("bottom", "VSS"))
    capacitors, count_fields = read_capacitors(table["capacitors"], bottom)
    dummy_ring = table.get("dummy_ring", False)
    if not isinstance(dummy_ring, bool):
        raise SpecError(f"dummy_ring: {dummy_ring!r} is not true or false")
    pins = table.get("met2_pins", False)
    if not isinstance(pins, bool):
        raise SpecError(f"met2_pins: {pins!r} is not true or false")
    pairs = read_pairs(table.get("pairs", []), {capacitor.top for capacitor in capacitors},
                       "a capacitor's top net")
    ratio = table.get("ratio", {})
    letters = {capacitor.letter for capacitor in capacitors}
    counts = check_counts(rows, letters, ratio, ("unit", "capacitor", "capacitors"))
    if not dummy_ring:
        check_neighbours(rows)

    # unit size, given or from the sizing
    if "sizing" in table:
        if "w" in table or "l" in table:
            raise SpecError("w and l come from the sizing; give one or the other")
        if not isinstance(table.get("size"), str):
            raise SpecError("size: name the sizing's device that gives the unit")
        entry = sizing_entry(table["sizing"], table["size"])
        if entry is None:
            raise SpecError(f"size: {table['size']!r} is not a device of {table['sizing']}")
        w, l = to_nm(f"{table['size']}.w", entry.get("w")), to_nm(f"{table['size']}.l", entry.get("l"))
        for capacitor in capacitors:
            field = count_fields.get(capacitor.letter)
            if field is None:
                raise SpecError(f"capacitors.{capacitor.letter}.count: name the sizing's unit count for "
                                f"{capacitor.name}")
            wanted = entry.get(field) if isinstance(field, str) else None
            if isinstance(wanted, bool) or not isinstance(wanted, int):
                raise SpecError(f"capacitors.{capacitor.letter}.count: {field!r} is not a unit count of "
                                f"{table['size']} in {table['sizing']}")
            if counts[capacitor.letter] != wanted:
                raise SpecError(f"pattern: {capacitor.name} has {counts[capacitor.letter]} units, "
                                f"the sizing gives {table['size']}.{field} = {wanted}")
    else:
        if "size" in table:
            raise SpecError("size: names a device of the sizing, and no sizing is given")
        if count_fields:
            raise SpecError(f"capacitors.{next(iter(count_fields))}.count: names a sizing field, and no sizing is given")
        for key in ("w", "l"):
            if key not in table:
                raise SpecError(f"{key}: missing (or name a sizing)")
        w, l = to_nm("w", table["w"]), to_nm("l", table["l"])
    check_range("w", w, "capm.1", "drawer.capmax")
    check_range("l", l, "capm.1", "drawer.capmax")
    if w < MIN_W:
        raise SpecError(f"w: {w / 1000:g} um leaves no room beside the strip for a dummy's tie; "
                        f"the drawer needs {MIN_W / 1000:g} um")

    spec = MimSpec(name, device, w, l, rows, dummy_ring, bottom, capacitors, tuple(sorted(ratio.items())), pins,
                   pairs)
    if pins:
        plan_tracks(spec)
    else:
        plan_strips(spec)
    return spec


def spans(sequence):
    """Each capacitor's first and last position along one side."""
    first, last = {}, {}
    for position, letter in enumerate(sequence):
        first.setdefault(letter, position)
        last[letter] = position
    return first, last


def crossing(sequence):
    """Two capacitors whose strips interleave along one side, which no bars on one layer can join."""
    first, last = spans(sequence)
    for outer in first:
        for letter in sequence[first[outer] + 1:last[outer]]:
            if letter != outer and (first[letter] < first[outer] or last[letter] > last[outer]):
                return outer, letter
    return None


def levels(sequence):
    """Each capacitor's bar level, counted out from the array; a bar lies beyond every bar that it spans."""
    first, last = spans(sequence)
    level = {}
    for letter in sorted(first, key=lambda letter: last[letter] - first[letter]):
        inside = {other for other in sequence[first[letter] + 1:last[letter]] if other != letter}
        level[letter] = 1 + max((level[other] for other in inside), default=-1)
    return level


def plan_strips(spec):
    """Every column's strips, with the side from which each capacitor's bar joins them.

    The top plates are joined on met4 alone, so a column may serve at most two capacitors, one
    reached from the top and one from the bottom, and along each side the capacitors' columns
    must nest rather than interleave.
    """
    rows = spec.rows
    ring = 1 if spec.dummy_ring else 0

    def where(column):
        return f"column {column + 1 - ring} ({''.join(row[column - ring] for row in spec.pattern_rows)})"

    runs = []
    forced = {}
    for column in range(len(rows[0])):
        order = []
        for row in rows:
            if row[column] != DUMMY and (not order or order[-1] != row[column]):
                order.append(row[column])
        runs.append(order)
        if len(order) > 2 or len(set(order)) < len(order):
            raise SpecError(f"pattern: {where(column)} holds {' '.join(order)}; "
                            "a column joins at most two capacitors, one from the top and one from the bottom")
        if len(order) == 2:
            for letter, side in zip(order, SIDES):
                if forced.setdefault(letter, side) != side:
                    raise SpecError(f"pattern: capacitor {letter} must be joined from the top in one column and "
                                    f"from the bottom in another ({where(column)})")

    free = sorted(set(spec.counts) - set(forced))
    if len(free) > 12:
        raise SpecError(f"pattern: {len(free)} capacitors have no side set by a shared column; "
                        "the drawer tries the sides of at most 12")
    first_crossing = None
    for choice in product(SIDES, repeat=len(free)):
        sides = {**forced, **dict(zip(free, choice))}
        sequences = {side: [letter for order in runs for letter in order if sides[letter] == side] for side in SIDES}
        found = next((pair for pair in map(crossing, sequences.values()) if pair), None)
        if not found:
            break
        first_crossing = first_crossing or found
    else:
        outer, inner = first_crossing
        raise SpecError(f"pattern: the columns of {outer} and {inner} interleave, so their top plates can't be "
                        "joined on met4 from either side")
    bar_levels = {side: levels(sequences[side]) for side in SIDES}

    strips = []
    for column, order in enumerate(runs):
        for letter in order:
            rows_here = tuple(index for index, row in enumerate(rows) if row[column] == letter)
            strips.append(Strip(column, letter, sides[letter], rows_here))
    return strips, bar_levels


def track_room(w):
    """How many strips fit side by side on a unit of width w, clear of a dummy's tie on its right."""
    return max(0, (w - TIE_EDGE - R["met4.2"] - STRIP_INSET - STRIP) // TRACK_PITCH + 1)


def nested(spec, letters):
    """A column's capacitors from the left: each pair's P and N mirrored about the column's centre, the outer
    pair first, and every capacitor without its partner in the column in the middle, by bar level."""
    left, middle, right = [], [], []
    for group in spec.groups:
        present = [letter for letter in group if letter in letters]
        if len(group) == 2 and len(present) == 2:
            left.append(group[0])
            right.insert(0, group[1])
        else:
            middle += present
    return left + sorted(middle, key=spec.levels.get) + right


def plan_tracks(spec):
    """Every column's strips under met2 pins, each capacitor on a track of its own, all joined from the top.

    A column's capacitors take its tracks in nested order, and each strip runs the whole height of
    the pattern.
    """
    rows = spec.rows
    ring = 1 if spec.dummy_ring else 0
    room = track_room(spec.w)
    strips = []
    for column in range(len(rows[0])):
        here = nested(spec, {row[column] for row in rows} - {DUMMY})
        if len(here) > room:
            pattern = "".join(row[column - ring] for row in spec.pattern_rows)
            raise SpecError(f"pattern: column {column + 1 - ring} ({pattern}) holds {' '.join(here)}, and a "
                            f"{spec.w / 1000:g} um unit has room for {room} strip{'s' if room > 1 else ''}")
        for track, letter in enumerate(here):
            rows_here = tuple(index for index, row in enumerate(rows) if row[column] == letter)
            pitch = track_pitch(spec.w, len(here))
            strips.append(Strip(column, letter, "top", rows_here, track, track_inset(spec.w, len(here), pitch), pitch))
    return strips


def track_pitch(w, count):
    """The pitch of a column's strips: as wide as the unit has room for, up to the even spread of
    count strips over the column's pitch, so that the strips of one column lie no closer together
    than to their neighbours in the next."""
    if count < 2:
        return TRACK_PITCH
    room = (w - TIE_EDGE - R["met4.2"] - STRIP_INSET - STRIP) // (count - 1)
    return max(TRACK_PITCH, snap_down(min(room, (w + GAP) // count)))


def track_inset(w, count, pitch=TRACK_PITCH):
    """Where a column's first strip starts from the unit's left edge: the strips centred between the tie that
    reaches in from the gap on the left and the unit's own tie on the right, so that the outermost strips
    see their nearest shapes at equal spacing. A lone strip keeps the inset."""
    if count < 2:
        return STRIP_INSET
    group = (count - 1) * pitch + STRIP
    return snap_down((TIE_REACH - GAP + w - TIE_EDGE - group) // 2)


def unit_box(spec, row, column):
    rows = len(spec.rows)
    x0 = column * (spec.w + GAP)
    y0 = (rows - 1 - row) * (spec.l + GAP)
    return Box(x0, y0, x0 + spec.w, y0 + spec.l)


def cut_rows(box):
    return cuts(box.y0, box.y1, CUT, CUT_SPACE, CUT_MARGIN)


def draw_cuts(drawing, x0, starts):
    for y in starts:
        drawing.add("via3", Box(x0, y, x0 + CUT, y + CUT))


def draw_tie(drawing, box, left=False):
    """A dummy's top plate, taken down to the bottom plate through a via3 in the gap to its right (or left)."""
    starts = cut_rows(box)
    if left:
        inner = box.x0 + CUT_MARGIN
        outer = box.x0 - (GAP + CUT) // 2
    else:
        inner = box.x1 - CUT_MARGIN - CUT
        outer = box.x1 + (GAP - CUT) // 2
    draw_cuts(drawing, inner, starts)
    draw_cuts(drawing, outer, starts)
    x0, x1 = min(inner, outer), max(inner, outer)
    drawing.add("met4", Box(x0 - CUT_OVER, starts[0] - CUT_OVER, x1 + CUT + CUT_OVER, starts[-1] + CUT + CUT_OVER))


def strip_x(box):
    return box.x0 + STRIP_INSET, box.x0 + STRIP_INSET + STRIP


def array_box(spec):
    rows = spec.rows
    return unit_box(spec, 0, 0).union(unit_box(spec, len(rows) - 1, len(rows[0]) - 1))


def bars(spec, strips, bar_levels):
    """Each capacitor's bar across its strips, by letter."""
    units = array_box(spec)
    reach = {}
    for strip in strips:
        x0, x1 = strip_x(unit_box(spec, strip.rows[0], strip.column))
        low, high, _ = reach.get(strip.letter, (x0, x1, strip.side))
        reach[strip.letter] = (min(low, x0), max(high, x1), strip.side)
    found = {}
    for letter, (x0, x1, side) in sorted(reach.items()):
        level = bar_levels[side][letter]
        if side == "top":
            y0 = units.y1 + BAR_CLEAR + level * BAR_PITCH
            found[letter] = Box(x0, y0, x1, y0 + BAR)
        else:
            y1 = units.y0 - BAR_CLEAR - level * BAR_PITCH
            found[letter] = Box(x0, y1 - BAR, x1, y1)
    return found


def level_bars(spec):
    """Each capacitor's met3 bar by letter, then the shield on the bottom net, outward from the sheet.

    The bars span the array and stop BAR_GAP short of the risers that join the shield to the sheet.
    """
    units = array_box(spec)
    sheet = units.grown(SHEET_MARGIN)
    x0, x1 = sheet.x0 + RISER + BAR_GAP, sheet.x1 - RISER - BAR_GAP
    found = {}
    for letter, level in spec.levels.items():
        y0 = units.y1 + LEVEL_CLEAR + level * LEVEL_PITCH
        found[letter] = Box(x0, y0, x1, y0 + BAR)
    y0 = units.y1 + LEVEL_CLEAR + len(found) * LEVEL_PITCH
    return found, Box(sheet.x0, y0, sheet.x1, y0 + BAR)


def pin_order(spec):
    """The pins' nets from the left: the bottom net, then each group's capacitors, then the bottom net again."""
    order = [spec.bottom]
    for group in spec.groups:
        order += [spec.capacitor(letter).top for letter in group] + [spec.bottom]
    return order


def pads(spec):
    """Every pin: a via2 on its net's bar and a met2 stub out to one row of router nodes beyond the shield."""
    if not spec.met2_pins:
        return []
    joined, shield = level_bars(spec)
    by_net = {spec.capacitor(letter).top: bar for letter, bar in joined.items()}
    by_net[spec.bottom] = shield
    order = pin_order(spec)
    units = array_box(spec)
    first = ((units.x0 + units.x1) // 2 - (len(order) - 1) * ROUTE_PITCH // 2) // ROUTE_PITCH * ROUTE_PITCH
    y = -(-(shield.y1 + PAD_END) // ROUTE_PITCH) * ROUTE_PITCH
    found = []
    for index, net in enumerate(order):
        x = first + index * ROUTE_PITCH
        middle = (by_net[net].y0 + by_net[net].y1) // 2
        shapes = (
            ("via2", Box(x - VIA2 // 2, middle - VIA2 // 2, x + VIA2 // 2, middle + VIA2 // 2)),
            ("met2", Box(x - STUB // 2, middle - STUB_END, x + STUB // 2, y + PAD_END)),
        )
        found.append(Met2Pin(net, x, y, shapes))
    return found


def draw_units(drawing, spec, left=()):
    for index, row in enumerate(spec.rows):
        for column, letter in enumerate(row):
            box = unit_box(spec, index, column)
            drawing.add("capm", box)
            if letter == DUMMY:
                draw_tie(drawing, box, column in left)
    units = drawing.extent("capm")
    sheet = units.grown(SHEET_MARGIN)
    drawing.add("met3", sheet)
    drawing.label("met3.label", spec.bottom, sheet.x0 + SHEET_MARGIN // 2, sheet.y0 + SHEET_MARGIN // 2)
    return sheet


def draw_pinned(drawing, spec):
    """The met2-pin drawing: full-height strips on tracks, met3 bars and a shield above, met2 stubs to the pins."""
    # a column without strips left of the centre ties its dummies on their left, away from the strips
    strips = plan_tracks(spec)
    carried = {strip.column for strip in strips}
    columns = len(spec.rows[0])
    left = {column for column in range(columns) if column not in carried and 2 * column + 1 < columns}
    sheet = draw_units(drawing, spec, left)
    joined, shield = level_bars(spec)
    low = unit_box(spec, len(spec.rows) - 1 - (1 if spec.dummy_ring else 0), 0).y0
    # where a column holds both strips of a pair, both end on the farther of its two bars, so that each runs
    # beside the other as far
    partners = {letter: group for group in spec.groups for letter in group}
    held = {(strip.column, strip.letter) for strip in strips}
    for strip in strips:
        bar = joined[strip.letter]
        beside = [letter for letter in partners[strip.letter] if (strip.column, letter) in held]
        end = max(joined[letter].y1 for letter in beside)
        x0 = unit_box(spec, 0, strip.column).x0 + strip.left
        via = x0 + (STRIP - CUT) // 2
        for row in strip.rows:
            draw_cuts(drawing, via, cut_rows(unit_box(spec, row, strip.column)))
        drawing.add("met4", Box(x0, low, x0 + STRIP, end))
        draw_cuts(drawing, via, [(bar.y0 + bar.y1 - CUT) // 2])

    for letter, bar in joined.items():
        drawing.add("met3", bar)
        drawing.label("met3.label", spec.capacitor(letter).top, (bar.x0 + bar.x1) // 2, (bar.y0 + bar.y1) // 2)
    drawing.add("met3", shield)
    for x0 in (sheet.x0, sheet.x1 - RISER):
        drawing.add("met3", Box(x0, sheet.y1 - RISER, x0 + RISER, shield.y0))
    for pin in pads(spec):
        for layer, box in pin.shapes:
            drawing.add(layer, box)
        drawing.label("met2.label", pin.net, pin.x, pin.y)


def draw_mim(layout, spec):
    cell = layout.create_cell(spec.name)
    drawing = Drawing(layout, cell)
    if spec.met2_pins:
        draw_pinned(drawing, spec)
        return cell
    strips, bar_levels = plan_strips(spec)
    draw_units(drawing, spec)

    # strips, each from its farthest unit to its bar
    joined = bars(spec, strips, bar_levels)
    for strip in strips:
        bar = joined[strip.letter]
        boxes = [unit_box(spec, row, strip.column) for row in strip.rows]
        x0, x1 = strip_x(boxes[0])
        via = x0 + (STRIP - CUT) // 2
        for box in boxes:
            draw_cuts(drawing, via, cut_rows(box))
        if strip.side == "top":
            far = cut_rows(boxes[-1])[0] - CUT_OVER
            drawing.add("met4", Box(x0, far, x1, bar.y1))
        else:
            far = cut_rows(boxes[0])[-1] + CUT + CUT_OVER
            drawing.add("met4", Box(x0, bar.y0, x1, far))

    # bars
    for letter, bar in joined.items():
        drawing.add("met4", bar)
        drawing.label("met4.label", spec.capacitor(letter).top, (bar.x0 + bar.x1) // 2, (bar.y0 + bar.y1) // 2)
    return cell


def subcircuit(spec):
    """One line a unit; a dummy has both plates on the bottom net, so LVS drops it."""
    counts = spec.counts
    ring = ", dummy ring" if spec.dummy_ring else ""
    lines = [f"* {spec.name}: {spec.model} units, W = {um(spec.w)} um, L = {um(spec.l)} um, "
             f"pattern {spec.pattern}{ring}"]
    for capacitor in spec.capacitors:
        lines.append(f"* {capacitor.letter} {capacitor.name}: {counts[capacitor.letter]} units, "
                     f"top {capacitor.top}, bottom {spec.bottom}")
    lines.append(f".subckt {spec.name} {' '.join(spec.ports)}")
    for capacitor in spec.capacitors:
        for number in range(counts[capacitor.letter]):
            lines.append(f"X{capacitor.name}_{number} {capacitor.top} {spec.bottom} {spec.model} "
                         f"w={um(spec.w)} l={um(spec.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def record(spec, cell):
    box = cell.bbox()
    if spec.met2_pins:
        sides = {capacitor.letter: "top" for capacitor in spec.capacitors}
        bar_levels = {"top": spec.levels}
    else:
        strips, bar_levels = plan_strips(spec)
        sides = {strip.letter: strip.side for strip in strips}
    counts = spec.counts
    units = [{"row": index, "column": column, "letter": letter,
              "capm_nm": list(vars(unit_box(spec, index, column)).values())}
             for index, row in enumerate(spec.rows) for column, letter in enumerate(row)]
    found = {
        "cell": spec.name,
        "device": spec.device,
        "w_um": spec.w / 1000,
        "l_um": spec.l / 1000,
        "pattern": spec.pattern,
        "dummy_ring": spec.dummy_ring,
        "bottom": spec.bottom,
        "ports": list(spec.ports),
        "capacitors": {capacitor.letter: {"name": capacitor.name, "top": capacitor.top,
                                          "units": counts[capacitor.letter], "side": sides[capacitor.letter],
                                          "bar_level": bar_levels[sides[capacitor.letter]][capacitor.letter]}
                       for capacitor in spec.capacitors},
        "ratio": dict(spec.ratio),
        "met2_pins": spec.met2_pins,
        "pairs": [list(pair) for pair in spec.pairs],
        "bbox_nm": [box.left, box.bottom, box.right, box.top],
        "units": units,
    }
    if spec.met2_pins:
        found["pins"] = [{"net": pin.net, "layer": "met2", "box_nm": list(vars(pin.pad).values())}
                         for pin in pads(spec)]
    return found


def build(spec):
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = draw_mim(layout, spec)
    return layout, subcircuit(spec), record(spec, cell)
