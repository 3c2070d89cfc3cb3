import math
import sys
from dataclasses import dataclass

import klayout.db as db

from wurlay.checks import extract
from wurlay.checks.gates import CheckError, load_record, read_top
from wurlay.spec import DUMMY
from wurlay.tech import GRID

# centroids closer than half a grid step coincide on the grid
LIMIT = GRID / 2


@dataclass(frozen=True)
class Unit:
    """One capm rectangle over met3, with the nets of its two plates."""
    x0: int
    y0: int
    x1: int
    y1: int
    top: str
    bottom: str
    shorted: bool
    top_on_met2: bool = False
    bottom_on_met2: bool = False

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)

    @property
    def centre2(self):
        return self.x0 + self.x1, self.y0 + self.y1


@dataclass
class Capacitor:
    top: str
    units: list

    @property
    def area(self):
        return sum(unit.area for unit in self.units)

    @property
    def centroid(self):
        x = sum(unit.area * unit.centre2[0] for unit in self.units) / (2 * self.area)
        y = sum(unit.area * unit.centre2[1] for unit in self.units) / (2 * self.area)
        return x, y


def units(path):
    """Every MiM unit of the top cell, with its plates' nets, from the GDS alone.

    via3 on capm joins the top plate to met4; via3 off capm joins met3 to met4, and via2 joins met3 to met2.
    """
    layout, top = read_top(path)
    if layout.dbu != 0.001:
        raise CheckError(f"{path}: database unit {layout.dbu} um, 0.001 expected")
    l2n, layer = extract.network(layout, top)
    capm, met3, via3, met4 = layer("capm"), layer("met3"), layer("via3"), layer("met4")
    met2, via2 = layer("met2"), layer("via2")
    via3_top, via3_bottom = via3 & capm, via3 - capm
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_bottom, "via3_bottom")
    for region in (capm, met3, met4, via3_top, via3_bottom, met2, via2):
        l2n.connect(region)
    for lower, upper in ((capm, via3_top), (via3_top, met4), (met3, via3_bottom), (via3_bottom, met4),
                         (met2, via2), (via2, met3)):
        l2n.connect(lower, upper)
    l2n.connect(met3, layer("met3.label", text=True))
    l2n.connect(met4, layer("met4.label", text=True))
    l2n.extract_netlist()

    def on_met2(net):
        return not l2n.shapes_of_net(net, met2, True).is_empty()

    plates = capm.merged()
    if plates.is_empty():
        raise CheckError(f"{path}: no capm")
    outside = plates - met3
    if not outside.is_empty():
        box = next(outside.each()).bbox()
        raise CheckError(f"{path}: capm at ({box.left}, {box.bottom}) nm is not over met3")

    found = []
    for polygon in plates.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"{path}: capm at ({box.left}, {box.bottom}) nm is not a rectangle")
        point = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        top_net = l2n.probe_net(capm, point)
        bottom_net = l2n.probe_net(met3, point)
        if top_net is None or bottom_net is None:
            raise CheckError(f"{path}: no net found at the unit at ({box.left}, {box.bottom}) nm")
        if not top_net.name or not bottom_net.name:
            raise CheckError(f"{path}: the unit at ({box.left}, {box.bottom}) nm has a plate on no labelled net "
                             f"(top {top_net.expanded_name()}, bottom {bottom_net.expanded_name()})")
        found.append(Unit(box.left, box.bottom, box.right, box.top, top_net.name, bottom_net.name,
                          top_net.cluster_id == bottom_net.cluster_id, on_met2(top_net), on_met2(bottom_net)))
    return sorted(found, key=lambda unit: (-unit.y0, unit.x0))


def capacitors(found):
    """Active units joined into capacitors by their top-plate net; a unit with both plates on one net is a dummy."""
    joined = {}
    for unit in found:
        if not unit.shorted:
            joined.setdefault(unit.top, []).append(unit)
    return [Capacitor(top, members) for top, members in sorted(joined.items())]


def read_record(path):
    """The record that the drawer writes with the GDS (build/cells/<cell>.json for build/gds/<cell>.gds).

    It carries the spec's capacitors with their unit counts, every placed unit's letter and whether the
    spec asks for met2 pins.
    """
    record_path, record = load_record(path, "a MiM cell")
    try:
        expected = {entry["top"]: entry["units"] for entry in record["capacitors"].values()}
        letters = [unit["letter"] for unit in record["units"]]
        bottom = record["bottom"]
        pins = record.get("met2_pins", False)
    except (KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{record_path}: not a MiM cell record ({type(error).__name__}: {error})") from None
    if (not expected or not all(isinstance(top, str) for top in expected)
            or not all(isinstance(count, int) and not isinstance(count, bool) and count > 0
                       for count in expected.values())
            or not isinstance(bottom, str) or not all(isinstance(letter, str) for letter in letters)
            or not isinstance(pins, bool)):
        raise CheckError(f"{record_path}: not a MiM cell record (capacitors, units, bottom or met2_pins garbled)")
    return expected, letters.count(DUMMY), bottom, pins


def spec_misses(path, found, active, bottoms):
    """Where the capacitors, unit counts, dummies, bottom net and met2 pins found differ from the cell's spec."""
    expected, dummies, bottom, pins = read_record(path)
    counts = {capacitor.top: len(capacitor.units) for capacitor in active}
    lines = []
    for top, count in sorted(expected.items()):
        if top not in counts:
            lines.append(f"{top}: {count} units in the spec, none found")
        elif counts[top] != count:
            lines.append(f"{top}: {count} units in the spec, {counts[top]} found")
    for top in sorted(set(counts) - set(expected)):
        lines.append(f"{top}: {counts[top]} units found on a net that the spec does not name")
    found_dummies = len(found) - sum(counts.values())
    if found_dummies != dummies:
        lines.append(f"dummies: {dummies} in the spec, {found_dummies} found")
    if bottoms != [bottom]:
        lines.append(f"bottom plate: {bottom} in the spec, {'/'.join(bottoms) or 'none'} found")
    if pins:
        for capacitor in active:
            if not all(unit.top_on_met2 for unit in capacitor.units):
                lines.append(f"{capacitor.top}: the spec asks for met2 pins, and the top plate reaches no met2")
        if not all(unit.bottom_on_met2 for unit in found):
            lines.append(f"bottom plate: the spec asks for met2 pins, and {'/'.join(bottoms)} reaches no met2")
    return lines


def check(path):
    found = units(path)
    active = capacitors(found)
    if not active:
        raise CheckError(f"{path}: every unit has both plates on one net")
    bottoms = sorted({unit.bottom for unit in found if not unit.shorted})
    misses = spec_misses(path, found, active, bottoms)
    x0 = min(unit.x0 for unit in found)
    y0 = min(unit.y0 for unit in found)
    x1 = max(unit.x1 for unit in found)
    y1 = max(unit.y1 for unit in found)
    centre = ((x0 + x1) / 2, (y0 + y1) / 2)

    lines = [f"    {len(found)} units, {len(found) - sum(len(c.units) for c in active)} dummies, "
             f"bottom plate on {'/'.join(bottoms)}, array centre ({centre[0]:.1f}, {centre[1]:.1f}) nm"]
    offsets = []
    for capacitor in active:
        x, y = capacitor.centroid
        offset = math.dist((x, y), centre)
        offsets.append(offset)
        verdict = "pass" if offset < LIMIT else "FAIL"
        lines.append(f"    {capacitor.top:>8} {len(capacitor.units):3d} units {capacitor.area / 1e6:9.3f} um2  "
                     f"centroid ({x:.1f}, {y:.1f}) nm  offset {offset:.2f} nm  {verdict}")
    lines += [f"    not as the spec: {line}" for line in misses]
    worst = max(range(len(active)), key=lambda n: offsets[n])
    summary = (f"worst offset {offsets[worst]:.2f} nm on {active[worst].top} "
               f"(limit under {LIMIT:g} nm), {len(active)} capacitors, {len(misses)} differences from the spec")
    return offsets[worst] < LIMIT and not misses, summary, lines


def main(argv=None):
    return extract.main("mim_centroid", "unit centroids of every MiM capacitor against the array centre, and the "
                        "capacitors against the spec", check, argv)


if __name__ == "__main__":
    sys.exit(main())
