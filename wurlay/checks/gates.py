import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wurlay.cell import read_any
from wurlay.spec import SpecError
from wurlay.tech import GRID, LAYERS


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    x0: int
    y0: int
    x1: int
    y1: int
    w: int
    l: int

    @property
    def area(self):
        return self.w * self.l


def read_layout(path, error_type=CheckError):
    path = Path(path)
    if not path.is_file():
        raise error_type(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise error_type(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    return layout


def load_record(path, kind):
    """The record that the drawer writes with the GDS (build/cells/NAME.json for build/gds/NAME.gds) and its
    path; kind names the record, with its article, in the refusals."""
    path = Path(path)
    record_path = path.parent.parent / "cells" / f"{path.stem}.json"
    if not record_path.is_file():
        raise CheckError(f"{path}: no record of the cell's spec at {record_path}")
    try:
        return record_path, json.loads(record_path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{record_path}: not {kind} record ({type(error).__name__}: {error})") from None


def read_top(path):
    layout = read_layout(path)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def measure_gates(path):
    """Every gate of the top cell, from poly over diffusion, in nm."""
    layout, cell = read_top(path)
    if layout.dbu != 0.001:
        raise CheckError(f"{path}: database unit {layout.dbu} um, 0.001 expected")
    poly = region(layout, cell, "poly")
    diff = region(layout, cell, "diff")
    channel = (poly & diff).merged()
    source_drain = diff - poly
    gates = []
    for polygon in channel.each():
        if not polygon.is_box():
            raise CheckError(f"{path}: gate at {polygon.bbox()} is not a rectangle")
        box = polygon.bbox()
        left = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top)) & source_drain
        right = db.Region(db.Box(box.right, box.bottom, box.right + 1, box.top)) & source_drain
        across = not left.is_empty() and not right.is_empty()
        w, l = (box.height(), box.width()) if across else (box.width(), box.height())
        gates.append(Gate(box.left, box.bottom, box.right, box.top, w, l))
    return sorted(gates, key=lambda gate: (gate.y0, gate.x0))


def off_grid(path, grid=GRID):
    """Points of the top cell's shapes, instances included, that are off the grid."""
    layout, cell = read_top(path)
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = f"{info.layer}/{info.datatype}"
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            trans = item.trans()
            if shape.is_text():
                points = [trans * shape.text.trans.disp]
            else:
                points = list((trans * shape.polygon).each_point_hull())
            found += [(layer, point.x, point.y) for point in points if point.x % grid or point.y % grid]
    return found


def compare(spec, gates):
    """Where the measured gates differ from the spec, as lines."""
    lines = []
    if len(gates) != spec.fingers:
        lines.append(f"{len(gates)} gates drawn, {spec.fingers} fingers in the spec")
    for gate in gates:
        if (gate.w, gate.l) != (spec.w, spec.l):
            lines.append(f"gate at ({gate.x0}, {gate.y0}) nm is W = {gate.w} nm, L = {gate.l} nm, "
                         f"the spec gives W = {spec.w} nm, L = {spec.l} nm")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurlay.checks.gates",
                                     description="compare each cell's drawn gates with its spec")
    parser.add_argument("specs", nargs="+")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    failed = False
    for spec_path in args.specs:
        try:
            spec = read_any(spec_path)
            gds = Path(args.build, "gds", f"{spec.name}.gds")
            lines = compare(spec, measure_gates(gds))
            lines += [f"vertex ({x}, {y}) nm on layer {layer} is off the {GRID} nm grid" for layer, x, y in off_grid(gds)[:5]]
        except (SpecError, CheckError) as error:
            lines = [str(error)]
        failed |= bool(lines)
        print(f"{'FAIL' if lines else 'pass'} gates {spec_path}")
        for line in lines:
            print(f"    {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
