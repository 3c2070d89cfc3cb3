import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from wurlay.checks import extract
from wurlay.checks.gates import CheckError, load_record, read_top, region
from wurlay.spec import DUMMY

LAYERS = ("diff", "poly", "licon", "li", "mcon", "met1", "via")
SIDE_COUNTS = ("licons", "mcons", "vias")


@dataclass(frozen=True)
class Place:
    """A finger as the record gives it, without a name for a dummy."""
    row: int
    position: int
    name: str = None
    gate: str = None
    source_first: bool = True

    def __str__(self):
        owner = "dummy" if self.name is None else f"{self.name}, gate {self.gate}"
        return f"row {self.row + 1} finger {self.position + 1} ({owner})"


def read_record(path):
    """Each finger of the array's record by its gate box (build/cells/NAME.json for build/gds/NAME.gds)."""
    record_path, record = load_record(path, "an array cell")
    try:
        strips = {entry["row"]: entry["nets"] for entry in record["strips"]}
        devices = record["devices"]
        places = {}
        for entry in record["fingers"]:
            row, position, letter = entry["row"], entry["position"], entry["letter"]
            box = tuple(entry["gate_nm"])
            if letter == DUMMY:
                places[box] = Place(row, position)
                continue
            member = devices[letter]
            sides = (strips[row][position], strips[row][position + 1])
            if sorted(sides) != sorted((member["source"], member["drain"])):
                raise CheckError(f"{record_path}: row {row + 1} finger {position + 1} lies between strips "
                                 f"{sides[0]} and {sides[1]}, not on {member['name']}'s source and drain")
            places[box] = Place(row, position, member["name"], member["gate"], sides[0] == member["source"])
    except (KeyError, TypeError, IndexError, AttributeError) as error:
        raise CheckError(f"{record_path}: not an array cell record ({type(error).__name__}: {error})") from None
    return places


class Stack:
    """The cell's diffusion, poly, cuts and the conductors between them, flat and merged."""

    def __init__(self, layout, top):
        self.layers = {name: region(layout, top, name).merged() for name in LAYERS}
        self.strips = self.layers["diff"] - self.layers["poly"]
        self.gates = (self.layers["poly"] & self.layers["diff"]).merged()

    def side(self, edge):
        """Licons on the source/drain strip that the 1 nm box touches, mcons on the li that they land on,
        and vias on the met1 over those mcons."""
        strip = self.strips.overlapping(db.Region(edge))
        if strip.count() != 1:
            raise CheckError(f"{strip.count()} diffusion strips at {edge}, one expected")
        licons = self.layers["licon"].overlapping(strip)
        mcons = self.layers["mcon"].overlapping(self.layers["li"].overlapping(licons))
        vias = self.layers["via"].overlapping(self.layers["met1"].overlapping(mcons))
        return licons.count(), mcons.count(), vias.count()

    def head(self, box):
        """Licons on the poly that holds the gate, and the number of gates that this poly joins."""
        poly = self.layers["poly"].overlapping(db.Region(box))
        return self.layers["licon"].overlapping(poly).count(), self.gates.overlapping(poly).count()


def sides(finger):
    """The 1 nm boxes just outside the gate on its two diffusion sides, left then right for an upright finger."""
    x0, y0, x1, y1 = finger.x0, finger.y0, finger.x1, finger.y1
    if finger.vertical:
        return db.Box(x0 - 1, y0, x0, y1), db.Box(x1, y0, x1 + 1, y1)
    return db.Box(x0, y0 - 1, x1, y0), db.Box(x0, y1, x1, y1 + 1)


def counts(stack, finger, place):
    """A finger's cut counts by name, with the number of gates on its poly head."""
    first, second = (stack.side(edge) for edge in sides(finger))
    source, drain = (first, second) if place.source_first else (second, first)
    found = {f"source {name}": value for name, value in zip(SIDE_COUNTS, source)}
    found.update({f"drain {name}": value for name, value in zip(SIDE_COUNTS, drain)})
    licons, joined = stack.head(db.Box(finger.x0, finger.y0, finger.x1, finger.y1))
    found["gate licons"] = licons
    return found, joined


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def usual(values):
    """The commonest value, the larger of two equally common, since a dropped cut is the likelier fault."""
    tally = Counter(values)
    return max(tally, key=lambda value: (tally[value], value)), tally


def differences(members, name, scope):
    """A line for every member whose count differs from the usual one among the members."""
    value, tally = usual(found[name] for _, found in members)
    return [f"{place}: {found[name]} {name}, {value} on {tally[value]} of the {len(members)} fingers{scope}"
            for place, found in members if found[name] != value]


def compare(members):
    """Lines for every count that is not equal on all the group's fingers, each given as (place, counts, gates on
    its head). Gate licons are compared between fingers whose heads join the same number of gates."""
    lines = []
    for name in (f"{side} {count}" for side in ("source", "drain") for count in SIDE_COUNTS):
        lines += differences([(place, found) for place, found, _ in members], name, "")
    for joined in sorted({joined for _, _, joined in members}):
        heads = [(place, found) for place, found, size in members if size == joined]
        lines += differences(heads, "gate licons", f" on heads of {plural(joined, 'gate')}")
    return lines


def describe(members):
    source = "/".join(str(usual(found[f"source {name}"] for _, found, _ in members)[0]) for name in SIDE_COUNTS)
    drain = "/".join(str(usual(found[f"drain {name}"] for _, found, _ in members)[0]) for name in SIDE_COUNTS)
    heads = []
    for joined in sorted({joined for _, _, joined in members}):
        licons = usual(found["gate licons"] for _, found, size in members if size == joined)[0]
        heads.append(f"{licons} on heads of {plural(joined, 'gate')}")
    return f"source {source} and drain {drain} licons/mcons/vias, gate licons {', '.join(heads)}"


def check(path):
    fingers = extract.extract(path)
    if not any(not finger.shorted for finger in fingers):
        raise CheckError(f"{path}: no active transistor found")
    places = read_record(path)
    if len(places) != len(fingers):
        raise CheckError(f"{path}: {len(fingers)} gates drawn, the record has {len(places)} fingers")
    layout, top = read_top(path)
    stack = Stack(layout, top)

    lines = []
    groups = {}
    for finger in fingers:
        place = places.get((finger.x0, finger.y0, finger.x1, finger.y1))
        if place is None:
            raise CheckError(f"{path}: the {finger.kind} gate at ({finger.x0}, {finger.y0}) nm is no finger of "
                             "the record")
        if (place.name is None) != finger.shorted:
            lines.append(f"{place}: its two diffusion sides are {'one net' if finger.shorted else 'two nets'}, "
                         f"against the record's {'active finger' if finger.shorted else 'dummy'}")
        if finger.shorted or place.name is None:
            continue
        try:
            found, joined = counts(stack, finger, place)
        except CheckError as error:
            raise CheckError(f"{path}: {place}: {error}") from None
        groups.setdefault((finger.kind, finger.w, finger.l), []).append((place, found, joined))

    details = []
    for (kind, w, l), members in sorted(groups.items()):
        details.append(f"    {kind} W {w / 1000:g} um L {l / 1000:g} um: {plural(len(members), 'finger')}, "
                       f"{describe(members)}")
        lines += compare(members)
    active = sum(len(members) for members in groups.values())
    summary = (f"{plural(active, 'active finger')} in {plural(len(groups), 'group')}, "
               f"{plural(len(lines), 'difference')}")
    return not lines, summary, details + [f"    {line}" for line in lines]


def main(argv=None):
    return extract.main("cuts", "every active finger of a group has the cuts of every other on source, drain and "
                        "gate", check, argv)


if __name__ == "__main__":
    sys.exit(main())
