import math
import sys
from dataclasses import dataclass

from wurlay.checks import extract
from wurlay.checks.gates import CheckError
from wurlay.geometry import clusters
from wurlay.tech import GRID

# centroids closer than half a grid step coincide on the grid
LIMIT = GRID / 2


@dataclass
class Device:
    fingers: list

    @property
    def first(self):
        return self.fingers[0]

    @property
    def centroid(self):
        area = sum(finger.area for finger in self.fingers)
        x = sum(finger.area * finger.centre2[0] for finger in self.fingers) / (2 * area)
        y = sum(finger.area * finger.centre2[1] for finger in self.fingers) / (2 * area)
        return x, y


@dataclass
class Group:
    devices: list
    common: list

    @property
    def offset(self):
        """The largest distance between two devices' centroids, in nm."""
        points = [device.centroid for device in self.devices]
        return max((math.dist(a, b) for a in points for b in points), default=0.0)


def devices(fingers):
    """Active fingers joined into devices: one kind and size, one gate net, one pair of diffusion nets."""
    found = {}
    for finger in fingers:
        if finger.shorted:
            continue
        key = (finger.kind, finger.w, finger.l, finger.gate_id, frozenset(finger.side_ids))
        found.setdefault(key, []).append(finger)
    return [Device(members) for members in found.values()]


def groups(found):
    """Devices of one kind and size that share a diffusion net form a matched group."""
    def joined(first, second):
        same = (first.first.kind, first.first.w, first.first.l) == (second.first.kind, second.first.w, second.first.l)
        return same and bool(set(first.first.side_ids) & set(second.first.side_ids))

    result = []
    for members in clusters(found, joined):
        shared = set.intersection(*(set(device.first.side_ids) for device in members))
        names = sorted({name for device in members for name, cluster in zip(device.first.sides, device.first.side_ids)
                        if cluster in shared})
        result.append(Group(members, names))
    return sorted(result, key=lambda group: (group.devices[0].first.kind, group.common))


def describe(device, common):
    finger = device.first
    others = [name for name in finger.sides if name not in common] or list(finger.sides)
    x, y = device.centroid
    return (f"{finger.gate:>8} {'/'.join(others):>10} {len(device.fingers):3d} fingers  "
            f"centroid ({x:.1f}, {y:.1f}) nm")


def check(path):
    """Lines of the report and whether every matched group of the cell passes."""
    found = groups(devices(extract.extract(path)))
    matched = [group for group in found if len(group.devices) > 1]
    if not matched:
        raise CheckError(f"{path}: no matched group of two or more devices")
    lines = []
    worst = max(matched, key=lambda group: group.offset)
    for number, group in enumerate(matched, 1):
        first = group.devices[0].first
        verdict = "pass" if group.offset < LIMIT else "FAIL"
        lines.append(f"    group {number}: {first.kind} W {first.w / 1000:g} um L {first.l / 1000:g} um "
                     f"on {'/'.join(group.common)}, offset {group.offset:.2f} nm, {verdict}")
        lines += [f"        {describe(device, group.common)}" for device in group.devices]
    summary = (f"worst offset {worst.offset:.2f} nm in group {matched.index(worst) + 1} "
               f"(limit under {LIMIT:g} nm)")
    return worst.offset < LIMIT, summary, lines


def main(argv=None):
    return extract.main("centroid", "gate-area centroids of every matched group, from the GDS", check, argv)


if __name__ == "__main__":
    sys.exit(main())
