import sys

from wurlay.checks import extract
from wurlay.checks.gates import CheckError
from wurlay.checks.mim_centroid import units


def pitch(found, along):
    """The smallest step between units that share a band across the axis, or None where no two do."""
    bands = {}
    for unit in found:
        if along == "x":
            bands.setdefault((unit.y0, unit.y1), []).append(unit.x0)
        else:
            bands.setdefault((unit.x0, unit.x1), []).append(unit.y0)
    steps = [b - a for places in bands.values() for a, b in zip(sorted(places), sorted(places)[1:]) if b > a]
    return min(steps) if steps else None


def misses(found):
    """Active units without a unit on each of their four sides at the array pitch, as lines; and the pitches."""
    across, down = pitch(found, "x"), pitch(found, "y")
    taken = {(unit.x0, unit.y0): unit for unit in found}
    lines = []
    for unit in found:
        if unit.shorted:
            continue
        size = (unit.x1 - unit.x0, unit.y1 - unit.y0)
        for side, step, dx, dy in (("left", across, -1, 0), ("right", across, 1, 0),
                                   ("top", down, 0, 1), ("bottom", down, 0, -1)):
            beside = None if step is None else taken.get((unit.x0 + dx * step, unit.y0 + dy * step))
            where = f"{unit.top} unit at ({unit.x0}, {unit.y0}) nm"
            if beside is None:
                lines.append(f"{where} has no unit on its {side}")
            elif (beside.x1 - beside.x0, beside.y1 - beside.y0) != size:
                lines.append(f"{where} has a unit of another size on its {side} "
                             f"({beside.x1 - beside.x0} by {beside.y1 - beside.y0} nm)")
    return lines, (across, down)


def check(path):
    found = units(path)
    active = sum(not unit.shorted for unit in found)
    if not active:
        raise CheckError(f"{path}: every unit has both plates on one net")
    lines, pitches = misses(found)
    shown = " by ".join("none" if step is None else f"{step / 1000:g} um" for step in pitches)
    summary = f"{active} active units of {len(found)}, pitch {shown}, {len(lines)} sides without a unit of its size"
    return not lines, summary, [f"    {line}" for line in lines]


def main(argv=None):
    return extract.main("mim_neighbours", "every active MiM unit has a unit on each of its four sides at the "
                        "array pitch", check, argv)


if __name__ == "__main__":
    sys.exit(main())
