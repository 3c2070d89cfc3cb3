import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wurlay.cell import replace
from wurlay.checks.gates import read_layout
from wurlay.router import read_netlist
from wurlay.spec import SpecError
from wurlay.tech import LAYERS

# the LEF name of each metal that the abstract holds, from the bottom up, and its layer of labels
METALS = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
LABELS = {"li1": "li.label", "met1": "met1.label", "met2": "met2.label", "met3": "met3.label", "met4": "met4.label"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
UNITS = 1000


class LefError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    direction: str
    use: str


@dataclass
class Label:
    text: str
    metal: str
    point: db.Point


def port_table(entries):
    """{name: Port} from (name, direction, use) triples, each word checked against LEF's own."""
    table = {}
    for name, direction, use in entries:
        direction, use = direction.upper(), use.upper()
        if direction not in DIRECTIONS:
            raise LefError(f"{name}: direction {direction} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"{name}: use {use} is not one of {', '.join(USES)}")
        if name in table:
            raise LefError(f"{name} is given twice")
        table[name] = Port(direction, use)
    return table


def inner_nets(path, table):
    """The routed nets of a router's net list that are no port, whose labels the abstract leaves out; its ports
    must be exactly the table's."""
    netlist = read_netlist(path)
    ports, given = set(netlist.ports), set(table)
    if ports - given:
        raise LefError(f"{path}: ports {', '.join(sorted(ports - given))} have no entry in the table")
    if given - ports:
        raise LefError(f"{path}: {', '.join(sorted(given - ports))} of the table are no ports of it")
    return set(netlist.nets) - ports


def read_top(path, name=None):
    """The layout and the cell to abstract: the one named, else the file's only top cell."""
    path = Path(path)
    if path.is_file() and path.stat().st_size == 0:
        raise LefError(f"{path}: the file is empty")
    layout = read_layout(path, LefError)
    if name is not None:
        if not layout.has_cell(name):
            raise LefError(f"{path}: no cell {name}")
        cell = layout.cell(name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise LefError(f"{path}: holds no cell")
        if len(tops) > 1:
            raise LefError(f"{path}: {len(tops)} top cells ({', '.join(sorted(top.name for top in tops))}); "
                           "name one with --cell")
        cell = tops[0]
    return layout, cell


def nm_scale(layout):
    """The database unit in nm, which must be whole so that every coordinate lands on the LEF's grid."""
    scale = layout.dbu * UNITS
    if scale < 1 - 1e-9 or abs(scale - round(scale)) > 1e-9:
        raise LefError(f"the database unit is {layout.dbu:g} um, which is no whole number of the LEF's "
                       f"{1 / UNITS:g} um")
    return db.ICplxTrans(round(scale))


def metal_region(layout, cell, metal, scale):
    """A metal of the cell and everything below it, merged, in nm."""
    index = layout.find_layer(*LAYERS[METALS[metal]])
    if index is None:
        return db.Region()
    region = db.Region()
    region.insert(cell.begin_shapes_rec(index), scale)
    return region.merged()


def labels(layout, cell, scale):
    """The top cell's own labels on each metal's label layer, in nm."""
    found = []
    for metal, name in LABELS.items():
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append(Label(shape.text_string, metal, scale * shape.text_pos))
    return found


def outline(layout, cell, scale):
    """The bounding box of every shape of the cell, labels left out, in nm."""
    box = db.Box()
    for index in layout.layer_indexes():
        region = db.Region()
        region.insert(cell.begin_shapes_rec(index), scale)
        box += region.bbox()
    return box


def abstract(layout, cell, table, inner=()):
    """The outline, each port's shapes by metal and the rest of the metal by layer, all in nm."""
    scale = nm_scale(layout)
    box = outline(layout, cell, scale)
    if box.empty():
        raise LefError(f"{cell.name} holds no shape")
    metals = {name: metal_region(layout, cell, name, scale) for name in METALS}

    # each label on its own metal, and the shapes under it
    shapes = {name: {} for name in table}
    owner = {}
    for label in labels(layout, cell, scale):
        where = f"({label.point.x / UNITS:g}, {label.point.y / UNITS:g}) um"
        under = [polygon for polygon in metals[label.metal].each() if polygon.inside(label.point)]
        if not under:
            raise LefError(f"the label {label.text} at {where} lies on no {label.metal} shape")
        if label.text not in table and label.text not in inner:
            raise LefError(f"the label {label.text} at {where} has no entry in the table of ports")
        for polygon in under:
            key = (label.metal, polygon)
            if owner.setdefault(key, label.text) != label.text:
                raise LefError(f"{owner[key]} and {label.text} are labelled on one {label.metal} shape, at {where}")
        if label.text in table:
            shapes[label.text].setdefault(label.metal, db.Region()).insert(under)
    unlabelled = [name for name, found in shapes.items() if not found]
    if unlabelled:
        raise LefError(f"{cell.name} has no label for {', '.join(unlabelled)}")

    # a port's own shapes are left out of the obstructions, so that the level above can reach them
    obstructions = {}
    for name, region in metals.items():
        taken = db.Region()
        for found in shapes.values():
            taken += found.get(name, db.Region())
        obstructions[name] = (region - taken).merged()
    return box, shapes, obstructions


def um(value):
    return f"{value / UNITS:.3f}"


def geometry(metal, region, indent):
    """LAYER and RECT or POLYGON lines; a polygon with holes is cut into convex pieces, which LEF can hold."""
    lines = [f"{indent}LAYER {metal} ;"]
    pieces = []
    for polygon in region.each():
        if polygon.holes():
            pieces += [db.Polygon(piece) for piece in polygon.decompose_convex()]
        else:
            pieces.append(polygon)
    for polygon in pieces:
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}  RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}  POLYGON {points} ;")
    return lines


def text(name, box, table, shapes, obstructions):
    """The LEF of one macro, its shapes in the layout's own coordinates and ORIGIN taking its lower left corner
    to the placement point."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", f"  DATABASE MICRONS {UNITS} ;",
             "END UNITS", "", f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;", f"  SIZE {um(box.width())} BY {um(box.height())} ;"]
    for pin, port in table.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;", "    PORT"]
        for metal in METALS:
            if metal in shapes[pin]:
                lines += geometry(metal, shapes[pin][metal].merged(), "      ")
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for metal, region in obstructions.items():
        if not region.is_empty():
            lines += geometry(metal, region, "    ")
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, out, table, cell=None, nets=None):
    """Writes the LEF of a cell of the GDS to out; returns the macro's name."""
    if not table:
        raise LefError("the table of ports is empty")
    inner = inner_nets(nets, table) if nets else set()
    layout, top = read_top(gds, cell)
    box, shapes, obstructions = abstract(layout, top, table, inner)
    body = text(top.name, box, table, shapes, obstructions)
    replace(Path(out), lambda path: Path(path).write_text(body))
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurlay.lef",
                                     description="write the LEF abstract of a cell from its GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--cell", help="the cell to abstract (default: the file's only top cell)")
    parser.add_argument("--pin", nargs=3, action="append", default=[], metavar=("NAME", "DIRECTION", "USE"),
                        help="a port of the cell, labelled in its top cell (INPUT SIGNAL, INOUT POWER)")
    parser.add_argument("--nets", type=Path, help="the router's net list of the cell, whose other nets are "
                                                  "labelled too and left to the obstructions")
    args = parser.parse_args(argv)
    try:
        table = port_table(args.pin)
        write(args.gds, args.out, table, args.cell, args.nets)
    except OSError as error:
        print(f"lef: {error.filename or args.out}: {error.strerror}", file=sys.stderr)
        return 2
    except (LefError, SpecError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
