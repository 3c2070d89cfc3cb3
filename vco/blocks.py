import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "vco"))

from leaves import (BLOCKS, SIZING, TEMPLATE, TOP, BlockError, flatten, holds, leaf_table,  # noqa: E402
                    partition, read_subcircuits)

SUPPLIES = ("VDD", "VSS")

# placement, in router pitches: between leaves in a shelf, and the routing channel under each shelf;
# SPREAD sets the shelves' width from the leaves' area, and was chosen as the smallest sum of the
# blocks' areas over a sweep of the three
LEAF_GAP = 6
CHANNEL = 8
# the sequence's logic leaves bring about forty lines to their channels, so it is given wider gaps
ROOM = {"sequence": (10, 10)}
SPREAD = 1.2
# each supply's bar lies this many router pitches beyond the leaves, is this tall either side of its track,
# and keeps every other shape this far from its inner edge, in nm
BAR_ROWS = 5
BAR_HALF = 230
BAR_CLEAR = 300
# every other port's pad: its row inside the bar on the cell's pin side, the least number of columns between two
# pads, and its half width and half height in nm (a router's via landing on met1, which a route of the level above
# reaches on met2 from beyond the bar)
PAD_ROWS = 2
PAD_SPACING = 3
PAD_HALF = (170, 140)
# the cells whose port pads lie along their bottom: vtoi's face the row below it, and the sequence's channels
# above its leaves have no room for the pads' routes
PIN_SIDE = {"vtoi": "bottom", "sequence": "bottom"}


# cells

def cell_devices(cell, devices):
    return [device for device in devices if holds(device.path, BLOCKS[cell].paths)]


def reach(leaf_ports):
    """The leaves that reach each net, from each leaf's ports."""
    found = {}
    for leaf_name, nets in leaf_ports.items():
        for net in nets:
            found.setdefault(net, []).append(leaf_name)
    return found


def ports(cell, devices, leaf_ports):
    """The cell's ports: nets that devices of other cells or the top's pins use, and the supplies that its
    leaves reach. The top's order first, then by name, then the supplies."""
    mine = cell_devices(cell, devices)
    inside = {net for device in mine for net in device.nets}
    outside = {net for device in devices if device not in mine for net in device.nets}
    top_ports = [port.upper() for port in read_subcircuits(TEMPLATE.read_text())[TOP][0]]
    reached = reach(leaf_ports)
    wanted = {net for net in inside if net in outside or net in top_ports}
    order = {net: index for index, net in enumerate(top_ports)}
    named = [net for net in wanted if net not in SUPPLIES]
    supplies = [net for net in SUPPLIES if net in reached]
    return sorted(named, key=lambda net: (net not in order, order.get(net, 0), net)) + supplies


def net_list(cell, leaf_ports, cell_ports):
    """The router's net list: every port is routed to its pad at the cell's edge, the supplies to their bars, every
    other net that two leaves share is routed between them, and a net that one leaf alone reaches is left inside
    that leaf."""
    reached = reach(leaf_ports)
    missing = [port for port in cell_ports if port not in reached]
    if missing:
        raise BlockError(f"{cell}: no leaf reaches port {missing[0]}")
    inner = [f"{reached[net][0]}/{net}" for net in sorted(reached)
             if len(reached[net]) == 1 and net not in cell_ports]
    lines = [f"# {cell}: written by vco/blocks.py from the schematic and the leaves' ports",
             f"ports = [{', '.join(json.dumps(port) for port in cell_ports)}]",
             f"pads = [{', '.join(json.dumps(port) for port in cell_ports)}]",
             f"internal = [{', '.join(json.dumps(pin) for pin in inner)}]", "", "[nets]"]
    for net in sorted(reached):
        if len(reached[net]) > 1 or net in cell_ports:
            lines.append(f"{net} = [{', '.join(json.dumps(f'{name}/{net}') for name in reached[net])}]")
    return "\n".join(lines) + "\n"


def snap(value, pitch):
    return -(-value // pitch) * pitch


def placements(cell, build_dir, kinds):
    """Shelves of leaves, the pMOS arrays first, then the nMOS arrays and the MiM arrays, each kind
    tallest first, and each shelf no wider than the widest leaf or the side of a square of SPREAD times the leaves' area, with a
    routing channel under every shelf."""
    from wurlay.router import Placement, built_record
    from wurlay.tech import ROUTE_PITCH

    pitch = ROUTE_PITCH
    boxes = {part.name: built_record(build_dir, f"{cell}_{part.name}")["bbox_nm"] for part in BLOCKS[cell].leaves}
    sizes = {name: (x1 - x0, y1 - y0) for name, (x0, y0, x1, y1) in boxes.items()}
    tallest = sorted(sizes, key=lambda name: -sizes[name][1])
    order = [name for kind in ("p", "n", "c") for name in tallest if kinds[name] == kind]
    area = sum(w * h for w, h in sizes.values())
    width = max(max(w for w, _ in sizes.values()), math.isqrt(int(SPREAD * area)))
    gap, channel = (pitch * value for value in ROOM.get(cell, (LEAF_GAP, CHANNEL)))

    shelves, x = [[]], 0
    for name in order:
        if shelves[-1] and x + sizes[name][0] > width:
            shelves.append([])
            x = 0
        shelves[-1].append(name)
        x += sizes[name][0] + gap

    found, top = [], 0
    for shelf in shelves:
        x, bottom = 0, top
        for name in shelf:
            x0, y0, x1, y1 = boxes[name]
            origin_x = snap(x - x0, pitch)
            origin_y = (top - y1) // pitch * pitch
            found.append(Placement(name, f"{cell}_{name}", origin_x, origin_y))
            x = origin_x + x1 + gap
            bottom = min(bottom, origin_y + y0)
        top = bottom - channel
    return found


def edges(cell, placed, build_dir, supplies, signals):
    """VDD's bar along the top of the leaves and VSS's along their bottom, each a met1 pad that the cell's route of
    that supply reaches and that a strap of the level above meets from outside, with a keep-out beyond it; and a
    met1 pad for each other port in a row just inside the bar on the cell's pin side, so that the level above
    reaches every port at the cell's edge. A port's pad lies on the free column nearest its leaves' labels."""
    from wurlay.router import Keepout, Pad, texts
    from wurlay.tech import ROUTE_PITCH

    import klayout.db as db

    pitch = ROUTE_PITCH
    boxes, points = [], {}
    for placement in placed:
        layout = db.Layout()
        layout.read(str(Path(build_dir) / "gds" / f"{placement.cell}.gds"))
        box = layout.top_cell().bbox()
        boxes.append((placement.x + box.left, placement.y + box.bottom, placement.x + box.right, placement.y + box.top))
        for text, point in texts(layout, layout.top_cell(), "met2.label"):
            points.setdefault(text, []).append(placement.x + point.x)
    left = min(box[0] for box in boxes) // 5 * 5
    right = -(-max(box[2] for box in boxes) // 5) * 5
    top = -(-max(box[3] for box in boxes) // pitch) + BAR_ROWS
    bottom = min(box[1] for box in boxes) // pitch - BAR_ROWS
    rows = {"VDD": top, "VSS": bottom}
    far = 10 ** 9
    beyond = {"VDD": (-far, top * pitch + pitch // 2, far, far), "VSS": (-far, -far, far, bottom * pitch - pitch // 2)}
    found = [Pad(net, "met1", (left, rows[net] * pitch - BAR_HALF, right, rows[net] * pitch + BAR_HALF))
             for net in supplies]
    found += [Keepout(beyond[net]) for net in supplies]

    side = PIN_SIDE.get(cell, "top")
    row = top - PAD_ROWS if side == "top" else bottom + PAD_ROWS
    first, last = -(-left // pitch) + 1, right // pitch - 1
    taken = set()
    for net in signals:
        if net not in points:
            raise BlockError(f"{cell}: no leaf labels {net} on met2")
        wanted = round(sum(points[net]) / len(points[net]) / pitch)
        free = [column for column in range(first, last + 1)
                if all(abs(column - other) >= PAD_SPACING for other in taken)]
        if not free:
            raise BlockError(f"{cell}: no room for {net}'s pad on the {side} edge")
        column = min(free, key=lambda column: (abs(column - wanted), column))
        taken.add(column)
        x, y = column * pitch, row * pitch
        found.append(Pad(net, "met1", (x - PAD_HALF[0], y - PAD_HALF[1], x + PAD_HALF[0], y + PAD_HALF[1])))
    return found


def check_bars(cell, path, bars):
    """Each supply's bar is the cell's outermost metal on its side, so that a strap meets it from outside and comes
    near nothing else: no other metal or cut lies within BAR_CLEAR of the bar's inner edge or beyond it, but its
    own net's, which touches the bar."""
    import klayout.db as db
    from wurlay.tech import LAYERS

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box = top.bbox()
    for bar in bars:
        x0, y0, x1, y1 = bar.box
        if bar.net == "VDD":
            band, edge = db.Box(box.left, y0 - BAR_CLEAR, box.right, box.top), box.top == y1
        else:
            band, edge = db.Box(box.left, box.bottom, box.right, y1 + BAR_CLEAR), box.bottom == y0
        if not edge:
            raise BlockError(f"{cell}: metal lies beyond the {bar.net} bar")
        own = db.Region(db.Box(x0, y0, x1, y1))
        for name in ("li", "mcon", "met1", "via", "met2"):
            index = layout.find_layer(*LAYERS[name])
            if index is None:
                continue
            near = (db.Region(top.begin_shapes_rec(index)) & db.Region(band)).merged()
            for polygon in near.each():
                if name == "met1" and not own.interacting(db.Region(polygon)).is_empty():
                    continue
                if name in ("via", "met2") and not (db.Region(polygon) & own).is_empty():
                    continue
                raise BlockError(f"{cell}: {name} at {polygon.bbox()} lies within {BAR_CLEAR} nm of the "
                                 f"{bar.net} bar's inner edge or beyond it")


def schematic_netlist(cell, devices, expand, cell_ports, dummies):
    """The cell's netlist for LVS: its devices from the schematic, flat, sized by the schematic's
    expander, and the dummies of its leaves that sit off the bulk."""
    template = "\n".join(device.template_line() for device in cell_devices(cell, devices))
    body = expand(template).rstrip("\n")
    lines = [f"* {cell}: ring_vco's devices {', '.join(BLOCKS[cell].paths)}, flattened and sized by "
             "vco/blocks.py through the schematic's expander, with the leaves' kept dummies",
             f".subckt {cell} {' '.join(cell_ports)}", body, *dummies, ".ends"]
    return "\n".join(lines) + "\n"


def kept_dummies(leaf_name, netlist):
    """The dummy lines of a leaf's netlist, renamed into the cell."""
    return [re.sub(r"^X(\S+)", lambda match: f"X{leaf_name}_{match.group(1)}", line)
            for line in netlist.splitlines() if line.startswith("XDUMMY")]


def build(cell, build_dir="build"):
    """Draws a block's leaves, places and routes them, and writes the cell's netlist for LVS."""
    from wurlay import router
    from wurlay.cell import build as build_leaf, read_any, write_views

    import schematic

    build_dir = Path(build_dir)
    sizing_path = ROOT / SIZING
    sizing = tomllib.loads(sizing_path.read_text())
    devices = flatten(TEMPLATE.read_text())
    partition(devices)
    by_path = {device.path: device for device in devices}

    leaf_ports, kinds, dummies = {}, {}, []
    scratch = build_dir / "blocks" / cell
    scratch.mkdir(parents=True, exist_ok=True)
    for part in BLOCKS[cell].leaves:
        table = leaf_table(cell, part, by_path, str(sizing_path))
        path = scratch / f"{table['name']}.toml"
        path.write_text(toml_text(table))
        spec = read_any(path)
        layout, netlist, record = build_leaf(spec)
        write_views(spec.name, layout, netlist, record, build_dir)
        leaf_ports[part.name] = list(record["ports"])
        kinds[part.name] = "c" if table["device"] == "cap_mim_m3_1" else table["device"][0]
        dummies += kept_dummies(part.name, netlist)

    cell_ports = ports(cell, devices, leaf_ports)
    netlist_path = scratch / f"{cell}.toml"
    netlist_path.write_text(net_list(cell, leaf_ports, cell_ports))
    placed = placements(cell, build_dir, kinds)
    supplies = [net for net in SUPPLIES if net in reach(leaf_ports)]
    sides = edges(cell, placed, build_dir, supplies, [port for port in cell_ports if port not in SUPPLIES])
    paths = router.build(cell, placed + sides, netlist_path, build_dir)
    check_bars(cell, paths["gds"], [pad for pad in sides if isinstance(pad, router.Pad) and pad.net in supplies])

    drawn = schematic.arrays(ROOT / "cells", sizing_path)
    text = schematic_netlist(cell, devices, lambda template: schematic.expand(template, sizing, drawn), cell_ports,
                             dummies)
    out = build_dir / "schematic" / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return {**paths, "schematic": out}


def toml_text(table):
    """A leaf table as TOML, for the drawer's own reader and for the record of what was drawn."""
    def value(item):
        if isinstance(item, dict):
            return "{ " + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + " }"
        if isinstance(item, bool):
            return "true" if item else "false"
        return json.dumps(item)

    simple = [f"{key} = {value(entry)}" for key, entry in table.items() if not isinstance(entry, dict)
              or key == "ring"]
    tables = []
    for key, entry in table.items():
        if isinstance(entry, dict) and key != "ring":
            tables += ["", f"[{key}]"] + [f"{name} = {value(item)}" for name, item in entry.items()]
    return "# written by vco/blocks.py\n" + "\n".join(simple + tables) + "\n"


def leaves(wanted=lambda cell, part: True):
    return [f"{cell}_{part.name}" for cell, block in BLOCKS.items() for part in block.leaves if wanted(cell, part)]


LISTS = {
    "cells": lambda: list(BLOCKS),
    "mos": lambda: leaves(lambda cell, part: not part.mim),
    "matched": lambda: leaves(lambda cell, part: part.matched),
    "mim": lambda: leaves(lambda cell, part: part.mim),
    # as BLOCK/LEAF, the folder of the leaf's spec in the build
    "paired": lambda: [f"{cell}/{cell}_{part.name}" for cell, block in BLOCKS.items() for part in block.leaves
                       if part.paired],
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw and route the VCO's sub-block cells")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every block)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--list", choices=LISTS, help="print the names of the blocks or of their leaves of one "
                                                       "kind, and build nothing")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(LISTS[args.list]()))
        return 0
    from wurlay.spec import SpecError
    try:
        for cell in args.cells or list(BLOCKS):
            if cell not in BLOCKS:
                raise BlockError(f"{cell} is not a block ({', '.join(BLOCKS)})")
            for path in build(cell, args.build).values():
                print(path)
    except (OSError, BlockError, SpecError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
