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
from wurlay.router import Pad, Placement, Strap, ring_metal, strap_via  # noqa: E402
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
# VREF's pad above the replica amplifier's middle and EN's below the sequence's, this many pitches, apart from VC's
INPUT_STEP = 20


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

    def outline(self, name):
        box = self.layout(CELLS[name]).top_cell().bbox()
        return box.left, box.bottom, box.right, box.top

    def place(self, name, left=None, top=None, x=None, y=None):
        """Places an instance by the left and top of its outline, or at an origin."""
        x0, _, _, y1 = self.outline(name)
        x = snap_up(left - x0) if x is None else x
        y = snap_down(top - y1) if y is None else y
        self.placed[name] = Placement(name, CELLS[name], x, y)
        return self.box(name)

    def box(self, name):
        placement = self.placed[name]
        x0, y0, x1, y1 = self.outline(name)
        return placement.x + x0, placement.y + y0, placement.x + x1, placement.y + y1

    def row(self, names, left, top):
        """Instances side by side from left, their outlines' tops at top; returns the next free left."""
        for name in names:
            left = self.place(name, left=left, top=top)[2] + GAP * P
        return left

    def ring(self, name, side):
        placement = self.placed[name]
        x0, y0, x1, y1 = ring_metal(self.build_dir, CELLS[name], side)
        return placement.x + x0, placement.y + y0, placement.x + x1, placement.y + y1

    def pin(self, name, label):
        """The lowest point of a placed cell's met2 label, the leftmost of those."""
        placement = self.placed[name]
        layout = self.layout(CELLS[name])
        points = [point for text, point in router.texts(layout, layout.top_cell(), "met2.label") if text == label]
        if not points:
            raise LayoutError(f"{name} has no met2 label {label}")
        point = min(points, key=lambda point: (point.y, point.x))
        return placement.x + point.x, placement.y + point.y


def placements(build_dir):
    """The cells, the straps of VDD and VSS and the block's pads, for the router."""
    floor = Floor(build_dir)

    # pMOS row: the three stage pairs, then the tail mirror
    row_p = ("pair1", "pair2", "pair3", "mirror")
    floor.row(row_p, 0, 0)
    row_p_bottom = min(floor.box(name)[1] for name in row_p)
    row_p_top = max(floor.box(name)[3] for name in row_p)

    # cd_array over the pairs, its pin stubs above the row
    floor.place("cd", x=snap_up(floor.box("pair1")[0] - floor.outline("cd")[0]),
                y=snap_up(row_p_top + CD_CLEAR - stub_bottom(floor)))

    # first nMOS row: the loads and the park switches under the pairs, the V-to-I converter, and the cascodes
    # under the mirror's pins
    row_1_top = row_p_bottom - CHANNEL_A * P
    left = floor.row(("loads", "park", "vtoi"), floor.box("pair1")[0], row_1_top)
    width = floor.outline("cascodes")[2] - floor.outline("cascodes")[0]
    floor.place("cascodes", left=max(left, floor.box("mirror")[2] - width), top=row_1_top)
    row_1_bottom = min(floor.box(name)[1] for name in ("loads", "park", "vtoi", "cascodes"))

    # second nMOS row
    floor.row(("amp", "seq", "switches", "bias"), floor.box("pair1")[0], row_1_bottom - CHANNEL_B * P)

    straps, spines = supplies(floor)
    return list(floor.placed.values()) + straps + pads(floor, spines)


def stub_bottom(floor):
    """The lowest point of cd_array's met2, its pin stubs."""
    import klayout.db as db
    from wurlay.tech import LAYERS

    layout = floor.layout(CELLS["cd"])
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS["met2"]))).bbox().bottom


def supplies(floor):
    """The straps: VDD on the pMOS rings' top sides and on a rail over each row of blocks, VSS on a rail under each
    nMOS row and along the Cd array's pin row, each supply's rails joined by a met2 spine beyond the cells, VDD's on
    the right and VSS's on the left. Returns the straps and each spine's x with its outer end."""
    boxes = [floor.box(name) for name in floor.placed]
    left, bottom = min(box[0] for box in boxes), min(box[1] for box in boxes)
    right, top = max(box[2] for box in boxes), max(box[3] for box in boxes)
    vss_x = snap_down(left - SPINE_ROOM * P)
    vdd_x = snap_up(right + SPINE_ROOM * P)
    half = SPINE // 2
    straps = []

    # the pMOS rings' top sides, each run outward and joined to the next across the gap
    sides = []
    for name in ("pair1", "pair2", "pair3", "mirror"):
        x0, y0, x1, y1 = floor.ring(name, "top")
        sides.append((x0, y0, x1, y1 + REACH))
    straps += [Strap("VDD", "met1", side) for side in sides]
    for (_, y0, x1, y1), (u0, v0, _, v1) in zip(sides, sides[1:]):
        straps.append(Strap("VDD", "met1", (x1 - 100, max(y0, v0), u0 + 100, min(y1, v1))))
    last = sides[-1]
    straps.append(Strap("VDD", "met1", (last[2] - 100, last[1], vdd_x + half, last[3])))
    straps += strap_via("VDD", vdd_x, (last[1] + last[3]) // 2 // 5 * 5)

    # a rail on the VDD bars of each row of blocks; every bar's top edge lies half a bar above a grid row, so the
    # bars of a row are in line
    lowest = None
    for names in (("vtoi", "cascodes"), ("amp", "seq", "switches", "bias")):
        tops = {floor.box(name)[3] for name in names}
        if len(tops) != 1:
            raise LayoutError(f"the VDD bars of {', '.join(names)} are not in line")
        lowest = tops.pop()
        straps.append(Strap("VDD", "met1", (min(floor.box(name)[0] for name in names), lowest, vdd_x + half,
                                            lowest + RAIL)))
        straps += strap_via("VDD", vdd_x, (lowest + RAIL // 2) // 5 * 5)
    straps.append(Strap("VDD", "met2", (vdd_x - half, lowest, vdd_x + half, max(last[3], top))))

    # a rail under each nMOS row, on the VSS bar of its tallest block, with a riser from every other bar and from
    # the loads' and the park switches' VSS pins
    for bars, pins in ((("vtoi",), ("loads", "park")), (("amp", "seq", "switches", "bias"), ())):
        row_bottom = min(floor.box(name)[1] for name in bars + pins)
        rail = row_bottom - RAIL
        straps.append(Strap("VSS", "met1", (vss_x - half, rail, max(floor.box(name)[2] for name in bars), row_bottom)))
        straps += strap_via("VSS", vss_x, rail + RAIL // 2)
        for name in bars:
            x0, y0, _, _ = floor.box(name)
            if y0 > row_bottom:
                x, y = snap_up(x0 + 1000), y0 + blocks.BAR_HALF
                straps.append(Strap("VSS", "met2", (x - 130, rail, x + 130, y)))
                straps += strap_via("VSS", x, y) + strap_via("VSS", x, rail + RAIL // 2)
        for name in pins:
            x, y = floor.pin(name, "VSS")
            straps.append(Strap("VSS", "met2", (x - 130, rail, x + 130, y)))
            straps += strap_via("VSS", x, rail + RAIL // 2)

    # cd_array's VSS from its leftmost pin along its pin row to the spine; the via's met2 is no wider than the
    # pin, which has another pin 0.18 um beside it
    x, y = floor.pin("cd", "VSS")
    straps.append(Strap("VSS", "met1", (vss_x - half, y - 130, x + 160, y + 130)))
    straps += narrow_via("VSS", x, y) + strap_via("VSS", vss_x, y)
    straps.append(Strap("VSS", "met2", (vss_x - half, bottom - RAIL, vss_x + half, y + 245)))
    return straps, ((vss_x, bottom - RAIL), (vdd_x, max(last[3], top)))


def narrow_via(net, x, y):
    """A via at (x, y) with the router's own landings, long along met1 and along met2."""
    return [Strap(net, "via", (x - 75, y - 75, x + 75, y + 75)), Strap(net, "met1", (x - 160, y - 130, x + 160, y + 130)),
            Strap(net, "met2", (x - 130, y - 160, x + 130, y + 160))]


def pad(net, x, y):
    """A vertical met2 pad on the grid node nearest (x, y)."""
    i, j = round(x / P) * P, round(y / P) * P
    return Pad(net, "met2", (i - PAD_WIDTH // 2, j - PAD_LENGTH // 2, i + PAD_WIDTH // 2, j + PAD_LENGTH // 2))


def pads(floor, spines):
    """The block's pins at its edges: the supplies at the outer ends of their spines, the outputs above the Cd
    array's output pins, and the inputs beside the cells that take them."""
    (vss_x, vss_end), (vdd_x, vdd_end) = spines
    half = SPINE // 2
    found = [Pad("VDD", "met2", (vdd_x - half, vdd_end, vdd_x + half, vdd_end + PAD_LENGTH)),
             Pad("VSS", "met2", (vss_x - half, vss_end - PAD_LENGTH, vss_x + half, vss_end))]
    top = max(floor.box(name)[3] for name in floor.placed) + TOP_ROOM * P
    found += [pad(net, floor.pin("cd", net)[0], top) for net in ("OUTP", "OUTN")]
    left = vss_x - half - PAD_ROOM * P
    right = vdd_x + half + PAD_ROOM * P
    middle = {name: (floor.box(name)[1] + floor.box(name)[3]) // 2 for name in ("vtoi", "seq", "bias", "amp")}
    found += [pad("VC", left, middle["vtoi"]), pad("VREF", left, middle["amp"] + INPUT_STEP * P),
              pad("EN", left, middle["seq"] - INPUT_STEP * P), pad("IBIAS", right, middle["bias"])]
    return found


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
    for instance in dict.fromkeys(pin.instance for pins in netlist.nets.values() for pin in pins):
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


def cd_study(build_dir="build"):
    """The block's area with cd_array over the rows, as built, and estimates with it beside them: above the pMOS row
    with a channel between, or left of the rows. An estimate is the outline of the cells placed so, grown by the
    built block's own margin beyond its cells (spines, pads and routes)."""
    import klayout.db as db

    floor = Floor(build_dir)
    for item in placements(build_dir):
        if isinstance(item, Placement):
            floor.placed[item.name] = item
    layout = db.Layout()
    layout.read(str(Path(build_dir) / "gds" / f"{TOP}.gds"))
    block = layout.top_cell().bbox()

    def outline(names):
        boxes = [floor.box(name) for name in names]
        return (max(box[2] for box in boxes) - min(box[0] for box in boxes),
                max(box[3] for box in boxes) - min(box[1] for box in boxes))

    width, height = outline(floor.placed)
    x0, y0, x1, y1 = floor.outline("cd")
    above, left = beside(outline([name for name in floor.placed if name != "cd"]), (x1 - x0, y1 - y0),
                         (block.width() - width, block.height() - height))
    return {"over the rows": block.width() * block.height() / 1e6, "above the pMOS row": above / 1e6,
            "left of the rows": left / 1e6}


def beside(rows, cd, margin):
    """The block's area in nm2 with the Cd array above the rows, a channel between, and with it left of them, from
    the rows' outline, the array's and the block's margin beyond its cells, each as (width, height) in nm."""
    above = (max(rows[0], cd[0]) + margin[0]) * (rows[1] + cd[1] + CHANNEL_A * P + margin[1])
    left = (rows[0] + cd[0] + GAP * P + margin[0]) * (max(rows[1], cd[1]) + margin[1])
    return above, left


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
    parser.add_argument("--cd-study", action="store_true", help="print the block's area with cd_array over the "
                                                                 "rows, as built, and estimates with it beside them")
    args = parser.parse_args(argv)
    try:
        if args.cd_study:
            for where, area in cd_study(args.build).items():
                print(f"cd_array {where}: {area:,.0f} um2")
            return 0
        written = ([path for paths in build_pairs(args.build).values() for path in paths.values()] if args.pairs
                   else list(build(args.build).values()))
    except (OSError, LayoutError, SpecError, blocks.BlockError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    print("\n".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
