import sys

from wurlay.checks import extract
from wurlay.checks.gates import CheckError


def rows(fingers):
    """Fingers of one kind and orientation that span the same band across the fingers form a row.

    Positions are twice the centre along the row, in nm.
    """
    found = {}
    for finger in fingers:
        if finger.vertical:
            key, along = (finger.kind, "x", finger.y0, finger.y1), finger.centre2[0]
        else:
            key, along = (finger.kind, "y", finger.x0, finger.x1), finger.centre2[1]
        found.setdefault(key, []).append((along, finger))
    return {key: sorted(members, key=lambda item: item[0]) for key, members in found.items()}


def misses(fingers):
    """Active fingers without a finger on each side at their row's pitch, as lines; and the rows' pitches."""
    lines = []
    pitches = []
    for key, members in rows(fingers).items():
        places = [along for along, _ in members]
        steps = [b - a for a, b in zip(places, places[1:])]
        pitch = min(steps) if steps else None
        pitches.append((key, pitch, len(members)))
        taken = set(places)
        for along, finger in members:
            if finger.shorted:
                continue
            where = f"{finger.kind} finger at ({finger.x0}, {finger.y0}) nm, gate {finger.gate}"
            if pitch is None:
                lines.append(f"{where} is alone in its row")
                continue
            for side, place in (("below" if key[1] == "y" else "left", along - pitch),
                                ("above" if key[1] == "y" else "right", along + pitch)):
                if place not in taken:
                    lines.append(f"{where} has no finger on its {side} at the row pitch of {pitch / 2:g} nm")
    return lines, pitches


def check(path):
    fingers = extract.extract(path)
    if not any(not finger.shorted for finger in fingers):
        raise CheckError(f"{path}: no active transistor found")
    lines, pitches = misses(fingers)
    active = sum(not finger.shorted for finger in fingers)
    summary = (f"{active} active fingers in {len(pitches)} rows, {len(lines)} without a neighbour on both sides")
    details = [f"    row of {kind} at {'y' if axis == 'x' else 'x'} {low}..{high} nm: {count} fingers, pitch "
               f"{'none' if pitch is None else f'{pitch / 2:g} nm'}" for (kind, axis, low, high), pitch, count in pitches]
    return not lines, summary, details + [f"    {line}" for line in lines]


def main(argv=None):
    return extract.main("neighbours", "every active finger has a finger on both sides at the row pitch", check, argv)


if __name__ == "__main__":
    sys.exit(main())
