import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "vco"))

import blocks  # noqa: E402

from wurlay import router  # noqa: E402
from wurlay.cell import read_any, write_views, build as build_cell  # noqa: E402
from wurlay.router import Pad, Placement, Strap, built_record, ring_metal, strap_via  # noqa: E402
from wurlay.spec import SpecError  # noqa: E402
from wurlay.tech import ROUTE_PITCH as P  # noqa: E402

TOP = "ring_vco"
NETS = ROOT / "vco" / "ring_vco.toml"
PAIR_SPEC = ROOT / "cells" / "input_pair.toml"

# stage 1's pair takes its gates in the other order, which draws the ring's crossover into the cell so that every
# stage pair leaves its P pin left of its N pin; stage 3's pair drives the block's outputs and has a name of its
# own, so that its ring can be told from the others
STAGE_PAIRS = {"crossed_pair": [["OUTP", "OUTN"], ["INN", "INP"]], "output_pair": None}

# the floorplan, in router pitches: between cells in a row, the channels under the pMOS row and between the two
# rows below it, and the room between the outermost cells and the supplies' spines
GAP = 6
CHANNEL_A = 20
CHANNEL_B = 24
SPINE_ROOM = 8
# cd_array's pin stubs start this far above the pMOS row, clear of its rings' strap
CD_CLEAR = 2000
# the straps: a rail's width, how far a ring's strap runs outward from the ring's met1 (short of the pins' outer
# nodes, as in the routed demonstrations), and a spine's width
RAIL = 500
REACH = 300
SPINE = 500
# the block's pins: met2 pads this wide and long, this many pitches beyond the spines and the Cd array's pins
PAD_WIDTH = 260
PAD_LENGTH = 1000
PAD_ROOM = 4
TOP_ROOM = 14


# the cell of each instance
CELLS = {"pair1": "crossed_pair", "pair2": "input_pair", "pair3": "output_pair", "mirror": "tail_mirror",
         "cd": "cd_array", "loads": "stage_loads", "park": "park", "vtoi": "vtoi", "cascodes": "cascodes",
         "amp": "replica_amp", "seq": "sequence", "switches": "replica_switches", "bias": "bias"}


class LayoutError(ValueError):
    pass


def snap_up(value):
    return -(-value // P) * P


def snap_down(value):
    return value // P * P


def pair_tables():
    """The specs of stage 1's and stage 3's pairs, each drawn from input_pair's."""
    base = tomllib.loads(PAIR_SPEC.read_text())
    tables = {}
    for name, pairs in STAGE_PAIRS.items():
        table = {"name": name, **{key: value for key, value in base.items() if key != "name"}}
        table["sizing"] = str(ROOT / base["sizing"])
        if pairs:
            table["pairs"] = pairs
        tables[name] = table
    return tables


def build_pairs(build_dir):
    scratch = Path(build_dir) / "blocks" / TOP
    scratch.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, table in pair_tables().items():
        path = scratch / f"{name}.toml"
        path.write_text(blocks.toml_text(table).replace("vco/blocks.py", "vco/layout.py"))
        spec = read_any(path)
        layout, netlist, record = build_cell(spec)
        paths[name] = write_views(spec.name, layout, netlist, record, build_dir)
    return paths


class Floor:
    """Built cells placed by their outlines, in nm of the block."""

    def __init__(self, build_dir):
        self.build_dir = build_dir
        self.placed = {}
        self.layouts = {}

    def layout(self, cell):
        import klayout.db as db

        if cell not in self.layouts:
            path = Path(self.build_dir) / "gds" / f"{cell}.gds"
            if not path.is_file():
                raise LayoutError(f"{path}: no such file; build {cell} first")
            layout = db.Layout()
            layout.read(str(path))
            self.layouts[cell] = layout
        return self.layouts[cell]

    def outline(self, cell):
        box = self.layout(cell).top_cell().bbox()
        return box.left, box.bottom, box.right, box.top

    def place(self, name, cell, left=None, top=None, right=None, x=None, y=None):
        x0, y0, x1, y1 = self.outline(cell)
        if x is None:
            x = snap_up(left - x0) if right is None else snap_down(right - x1)
        if y is None:
            y = snap_down(top - y1)
        self.placed[name] = Placement(name, cell, x, y)
        return self.box(name)

    def box(self, name):
        placement = self.placed[name]
        x0, y0, x1, y1 = self.outline(placement.cell)
        return placement.x + x0, placement.y + y0, placement.x + x1, placement.y + y1

    def row(self, names, left, top):
        for name, cell in names:
            left = self.place(name, cell, left=left, top=top)[2] + GAP * P
        return left

    def ring(self, name, side):
        placement = self.placed[name]
        x0, y0, x1, y1 = ring_metal(self.build_dir, placement.cell, side)
        return placement.x + x0, placement.y + y0, placement.x + x1, placement.y + y1

    def pin(self, name, label, lowest=True):
        """The point of a placed cell's met2 label, the lowest one or the highest."""
        placement = self.placed[name]
        layout = self.layout(placement.cell)
        points = [point for text, point in router.texts(layout, layout.top_cell(), "met2.label") if text == label]
        if not points:
            raise LayoutError(f"{name} has no met2 label {label}")
        point = min(points, key=lambda point: (point.y, point.x)) if lowest else \
            max(points, key=lambda point: (point.y, -point.x))
        return placement.x + point.x, placement.y + point.y


def placements(build_dir):
    floor = Floor(build_dir)

    # pMOS row: the three stage pairs, then the tail mirror
    right = floor.row([(name, CELLS[name]) for name in ("pair1", "pair2", "pair3", "mirror")], 0, 0)
    row_p_bottom = min(floor.box(name)[1] for name in ("pair1", "pair2", "pair3", "mirror"))
    row_p_top = max(floor.box(name)[3] for name in ("pair1", "pair2", "pair3", "mirror"))

    # cd_array over the pairs, its pin stubs above the row
    cd_x0 = floor.outline("cd_array")[0]
    floor.place("cd", CELLS["cd"], x=snap_up(floor.box("pair1")[0] - cd_x0),
                y=snap_up(row_p_top + CD_CLEAR - stub_bottom(floor)))

    # first nMOS row: the loads and the park switches under the pairs, the V-to-I, and the cascodes under the
    # mirror's pins
    row_1_top = row_p_bottom - CHANNEL_A * P
    left = floor.row([(name, CELLS[name]) for name in ("loads", "park", "vtoi")], floor.box("pair1")[0], row_1_top)
    floor.place("cascodes", CELLS["cascodes"], left=max(left, floor.box("mirror")[2] - (floor.outline("cascodes")[2]
                                                                               - floor.outline("cascodes")[0])),
                top=row_1_top)
    row_1_bottom = min(floor.box(name)[1] for name in ("loads", "park", "vtoi", "cascodes"))

    # second nMOS row
    row_2_top = row_1_bottom - CHANNEL_B * P
    floor.row([(name, CELLS[name]) for name in ("amp", "seq", "switches", "bias")], floor.box("pair1")[0], row_2_top)

    found = list(floor.placed.values())
    straps, spines = supplies(floor, row_p_top, row_1_top, row_2_top)
    return found + straps + pads(floor, spines)


def pad(net, x, y, vertical=True):
    """A met2 pad centred on the grid node nearest (x, y)."""
    i, j = round(x / P) * P, round(y / P) * P
    if vertical:
        return Pad(net, "met2", (i - PAD_WIDTH // 2, j - PAD_LENGTH // 2, i + PAD_WIDTH // 2, j + PAD_LENGTH // 2))
    return Pad(net, "met2", (i - PAD_LENGTH // 2, j - PAD_WIDTH // 2, i + PAD_LENGTH // 2, j + PAD_WIDTH // 2))


def pads(floor, spines):
    """The block's pins at its edges: the supplies at the ends of their spines, the outputs above the Cd array's
    output pins, the inputs beside the cells that take them."""
    (vss_x, vss_bottom), (vdd_x, vdd_top) = spines
    found = [Pad("VDD", "met2", (vdd_x - SPINE // 2, vdd_top, vdd_x + SPINE // 2, vdd_top + PAD_LENGTH)),
             Pad("VSS", "met2", (vss_x - SPINE // 2, vss_bottom - PAD_LENGTH, vss_x + SPINE // 2, vss_bottom))]
    top = max(floor.box(name)[3] for name in floor.placed) + TOP_ROOM * P
    for net in ("OUTP", "OUTN"):
        x, _ = floor.pin("cd", net)
        found.append(pad(net, x, top))
    left = vss_x - SPINE // 2 - PAD_ROOM * P
    right = vdd_x + SPINE // 2 + PAD_ROOM * P
    middle = {name: (floor.box(name)[1] + floor.box(name)[3]) // 2 for name in ("vtoi", "seq", "bias", "amp")}
    found += [pad("VC", left, middle["vtoi"]), pad("VREF", left, middle["amp"] + 20 * P),
              pad("EN", left, middle["seq"] - 20 * P), pad("IBIAS", right, middle["bias"])]
    return found


def stub_bottom(floor):
    """The lowest point of cd_array's met2, its pin stubs."""
    import klayout.db as db
    from wurlay.tech import LAYERS

    layout = floor.layout("cd_array")
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS["met2"]))).bbox().bottom


def supplies(floor, row_p_top, row_1_top, row_2_top):
    boxes = [floor.box(name) for name in floor.placed]
    left = min(box[0] for box in boxes)
    right = max(box[2] for box in boxes)
    bottom = min(box[1] for box in boxes)
    top = max(box[3] for box in boxes)
    vss_x = snap_down(left - SPINE_ROOM * P)
    vdd_x = snap_up(right + SPINE_ROOM * P)
    straps = []

    # VDD: the pMOS rings' top sides, the bars of the blocks, one spine on the right
    rail_top = 0
    pieces = []
    for name in ("pair1", "pair2", "pair3", "mirror"):
        x0, y0, x1, y1 = floor.ring(name, "top")
        pieces.append((x0, y0, x1, y1 + REACH))
        rail_top = max(rail_top, y1 + REACH)
    for (x0, y0, x1, y1), (u0, v0, u1, v1) in zip(pieces, pieces[1:]):
        straps.append(Strap("VDD", "met1", (x1 - 100, max(y0, v0), u0 + 100, min(y1, v1))))
    straps += [Strap("VDD", "met1", piece) for piece in pieces]
    last = pieces[-1]
    straps.append(Strap("VDD", "met1", (last[2] - 100, last[1], vdd_x + SPINE // 2, last[3])))
    spine_top = max(last[3], top)
    straps += strap_via("VDD", vdd_x, (last[1] + last[3]) // 2 // 5 * 5)

    for names in (("vtoi", "cascodes"), ("amp", "seq", "switches", "bias")):
        # every bar's top edge lies half a bar above a grid row, so the bars of one row meet one rail
        tops = {floor.box(name)[3] for name in names}
        if len(tops) != 1:
            raise LayoutError(f"the VDD bars of {', '.join(names)} are not in line")
        x0, row_top = min(floor.box(name)[0] for name in names), tops.pop()
        rail = (x0, row_top, vdd_x + SPINE // 2, row_top + RAIL)
        straps.append(Strap("VDD", "met1", rail))
        straps += strap_via("VDD", vdd_x, (rail[1] + rail[3]) // 2 // 5 * 5)
    straps.append(Strap("VDD", "met2", (vdd_x - SPINE // 2, rail[1], vdd_x + SPINE // 2, spine_top)))

    # VSS: the bars and met2 pins of the nMOS cells down to a rail under each row, one spine on the left
    for row_bottom, bars, pins in ((min(floor.box(name)[1] for name in ("loads", "park", "vtoi")), ("vtoi",),
                                    ("loads", "park")),
                                   (bottom, ("amp", "seq", "switches", "bias"), ())):
        rail_y = row_bottom - RAIL
        straps.append(Strap("VSS", "met1", (vss_x - SPINE // 2, rail_y, max(floor.box(name)[2] for name in bars),
                                            row_bottom)))
        straps += strap_via("VSS", vss_x, rail_y + RAIL // 2)
        for name in bars:
            x0, y0, x1, y1 = floor.box(name)
            if y0 > row_bottom:
                # a riser from the bar's left end down to the rail
                x = snap_up(x0 + 1000)
                straps.append(Strap("VSS", "met2", (x - 130, rail_y, x + 130, y0 + BAR_MIDDLE)))
                straps += strap_via("VSS", x, y0 + BAR_MIDDLE) + strap_via("VSS", x, rail_y + RAIL // 2)
        for name in pins:
            x, y = floor.pin(name, "VSS")
            straps.append(Strap("VSS", "met2", (x - 130, rail_y, x + 130, y)))
            straps += strap_via("VSS", x, rail_y + RAIL // 2)

    # cd_array's VSS from its leftmost pin along its pin row to the spine; the via's met2 is no wider than the
    # pin, which has another pin 0.18 um beside it
    x, y = floor.pin("cd", "VSS")
    straps.append(Strap("VSS", "met1", (vss_x - SPINE // 2, y - 130, x + 160, y + 130)))
    straps += narrow_via("VSS", x, y) + strap_via("VSS", vss_x, y)
    straps.append(Strap("VSS", "met2", (vss_x - SPINE // 2, bottom - RAIL, vss_x + SPINE // 2, y + 245)))
    return straps, ((vss_x, bottom - RAIL), (vdd_x, spine_top))


def narrow_via(net, x, y):
    """A via at (x, y) with the router's own landings, long along met1 and along met2."""
    return [Strap(net, "via", (x - 75, y - 75, x + 75, y + 75)), Strap(net, "met1", (x - 160, y - 130, x + 160, y + 130)),
            Strap(net, "met2", (x - 130, y - 160, x + 130, y + 160))]


# the middle of a block's VSS bar above its outline's bottom edge
BAR_MIDDLE = blocks.BAR_HALF


def cell_netlist(build_dir, cell):
    """The netlist that LVS holds a placed cell to: a sub-block's own (its part of the schematic), else the
    drawer's."""
    folder = "schematic" if cell in blocks.BLOCKS else "spice"
    return Path(build_dir) / folder / f"{cell}.spice"


def kept_dummies(build_dir, netlist):
    """The dummy lines of every placed cell's netlist, each renamed into its instance, with each net that is a
    port of the cell taken to the block's net on that port. A sub-block's inner nets already carry the
    schematic's flattened names."""
    net_of = {pin: net for net, pins in netlist.nets.items() for pin in pins}
    found = []
    placed = {pin.instance: None for pins in netlist.nets.values() for pin in pins}
    for instance in placed:
        cell = CELLS[instance]
        path = cell_netlist(build_dir, cell)
        if not path.is_file():
            raise LayoutError(f"{path}: no such file; build {cell} first")
        text = path.read_text()
        ports = router.subckt_ports(path, cell)
        for line in text.splitlines():
            words = line.split()
            if not words or not re.fullmatch(r"X\w*DUMMY_\d+", words[0]):
                continue
            nets = [net_of.get(router.Pin(instance, net), None) if net in ports else net for net in words[1:5]]
            if None in nets:
                raise LayoutError(f"{instance}: {words[0]} is on a port of {cell} that the net list leaves open")
            found.append(" ".join([f"X{instance}_{words[0][1:]}", *nets, *words[5:]]))
    return found


def lvs_netlist(build_dir="build", sizing_path=ROOT / "vco" / "sizing.toml"):
    """ring_vco's netlist for LVS: the schematic's devices flat, sized by its own expander, and the kept dummies of
    every placed cell."""
    import schematic

    devices = blocks.flatten(blocks.TEMPLATE.read_text())
    sizing = tomllib.loads(Path(sizing_path).read_text())
    drawn = schematic.arrays(ROOT / "cells", sizing_path)
    body = schematic.expand("\n".join(device.template_line() for device in devices), sizing, drawn).rstrip("\n")
    netlist = router.read_netlist(NETS)
    dummies = kept_dummies(build_dir, netlist)
    lines = [f"* {TOP}: the schematic's devices, flattened and sized by vco/layout.py through the schematic's "
             "expander, with the kept dummies of every placed cell",
             f".subckt {TOP} {' '.join(netlist.ports)}", body, *dummies, ".ends"]
    return "\n".join(lines) + "\n"


def build(build_dir="build"):
    build_pairs(build_dir)
    placed = placements(build_dir)
    paths = router.build(TOP, placed, NETS, build_dir, write_netlist=False)
    out = Path(build_dir) / "schematic" / f"{TOP}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lvs_netlist(build_dir))
    return {**paths, "schematic": out}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw ring_vco from its cells")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pairs", action="store_true", help="draw stage 1's and stage 3's pairs only")
    args = parser.parse_args(argv)
    try:
        paths = build_pairs(args.build) if args.pairs else build(args.build)
    except (OSError, LayoutError, SpecError, blocks.BlockError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    for path in (paths.values() if not args.pairs else [p for found in paths.values() for p in found.values()]):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
