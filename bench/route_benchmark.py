"""Times the router and reads its peak memory, each case in a process of its own.

The cases are the demonstration stage, routed from the cells in build/, a made-up field of
100 x 100 tracks with 26 nets, four of them two mirrored pairs, among blocks of met1 and met2, and
a made-up field of six pairs of three and four pins a net, placed side by side, with twelve other
nets and two supplies on met1 straps. The figures are for doc/results.rst; nothing here gates CI.
"""
import argparse
import json
import random
import resource
import runpy
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from wurlay import router
from wurlay.cell import write_gds
from wurlay.router import MET2, Placement, Strap
from wurlay.tech import LAYERS, ROUTE_PITCH as P

ROOT = Path(__file__).resolve().parent.parent
TRACKS = 100
NETS = 22
SEED = 20261223
# the pairs field: pairs of three and four pins, other nets, and the rows of the two supplies' straps
PAIRS = (3, 3, 3, 4, 4, 4)
OTHERS = 12
SUPPLY_ROWS = {"VDD": TRACKS - 4, "VSS": 4}
SUPPLY_PINS = 5


def clear(taken, i, j, reach):
    return all((i + di, j + dj) not in taken for di in range(-reach, reach + 1) for dj in range(-reach, reach + 1))


def draw_blocks(rng, layout, cell, taken, count, largest, fits):
    """Blocks of met1 and met2 at random nodes, each kept where fits(i, j, width, height, box, blocks) allows,
    with the nodes around each marked taken."""
    blocks = []
    while len(blocks) < count:
        i, j = rng.randrange(8, TRACKS - 20), rng.randrange(8, TRACKS - 20)
        width, height = rng.randrange(3, largest), rng.randrange(3, largest)
        box = db.Box(i * P + 200, j * P + 200, (i + width) * P - 200, (j + height) * P - 200)
        if not fits(i, j, width, height, box, blocks):
            continue
        blocks.append(box)
        taken.update((a, b) for a in range(i - 1, i + width + 2) for b in range(j - 1, j + height + 2))
    for box in blocks:
        for name in ("met1", "met2"):
            cell.shapes(layout.layer(*LAYERS[name])).insert(box)


def field(build):
    """The made-up case: one cell of labelled met2 pins and met1 and met2 blocks, and its net list."""
    rng = random.Random(SEED)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("field_pins")
    taken = set()

    def free(i, j, reach=2):
        return clear(taken, i, j, reach)

    def apart(i, j, width, height, box, blocks):
        return not any(box.enlarged(2 * P, 2 * P).overlaps(other) for other in blocks)

    draw_blocks(rng, layout, cell, taken, 8, 12, apart)

    def place(label):
        while True:
            i, j = rng.randrange(2, TRACKS - 2), rng.randrange(2, TRACKS - 2)
            if free(i, j):
                taken.add((i, j))
                cell.shapes(layout.layer(*LAYERS["met2"])).insert(router.landing((MET2, i, j)))
                cell.shapes(layout.layer(*LAYERS["met2.label"])).insert(db.Text(label, db.Trans(i * P, j * P)))
                return i, j

    nets = {}
    for number in range(NETS):
        count = 2 + (number % 3 == 0)
        nets[f"N{number}"] = [f"f/N{number}_{pin}" for pin in range(count)]
        for pin in range(count):
            place(f"N{number}_{pin}")
    # two pairs whose pins mirror about the middle column
    for number in range(2):
        for pin in range(2):
            while True:
                i, j = rng.randrange(4, TRACKS // 2 - 3), rng.randrange(4, TRACKS - 4)
                image = TRACKS - i
                if free(i, j) and free(image, j):
                    break
            for label, x in ((f"P{number}_{pin}", i), (f"Q{number}_{pin}", image)):
                taken.add((x, j))
                cell.shapes(layout.layer(*LAYERS["met2"])).insert(router.landing((MET2, x, j)))
                cell.shapes(layout.layer(*LAYERS["met2.label"])).insert(db.Text(label, db.Trans(x * P, j * P)))
        nets[f"P{number}"] = [f"f/P{number}_0", f"f/P{number}_1"]
        nets[f"Q{number}"] = [f"f/Q{number}_0", f"f/Q{number}_1"]

    labels = [pin.split("/")[1] for pins in nets.values() for pin in pins]
    for kind in ("gds", "spice"):
        (build / kind).mkdir(parents=True, exist_ok=True)
    write_gds(layout, build / "gds" / "field_pins.gds")
    (build / "spice" / "field_pins.spice").write_text(f".subckt field_pins {' '.join(labels)}\n.ends\n")
    lines = [f"ports = {json.dumps(list(nets))}", 'pairs = [["P0", "Q0"], ["P1", "Q1"]]', "", "[nets]"]
    lines += [f"{net} = {json.dumps(pins)}" for net, pins in nets.items()]
    netlist = build / "field.toml"
    netlist.write_text("\n".join(lines) + "\n")
    return [Placement("f", "field_pins", 0, 0)], netlist


def pairs_field(build):
    """The made-up case of side-by-side pairs: a pin cell with blocks, pairs whose pins sit on neighbouring
    columns (first net left), other nets and two supplies, each on a met1 strap along one row."""
    rng = random.Random(SEED)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pairs_pins")
    taken = {(i, j) for row in SUPPLY_ROWS.values() for i in range(TRACKS + 1) for j in range(row - 2, row + 3)}

    def free(i, j, reach=2):
        return clear(taken, i, j, reach)

    def open_ground(i, j, width, height, box, blocks):
        return all(free(a, b, 1) for a in range(i, i + width + 1) for b in range(j, j + height + 1))

    draw_blocks(rng, layout, cell, taken, 6, 10, open_ground)

    def pin(label, i, j):
        taken.add((i, j))
        cell.shapes(layout.layer(*LAYERS["met2"])).insert(router.landing((MET2, i, j)))
        cell.shapes(layout.layer(*LAYERS["met2.label"])).insert(db.Text(label, db.Trans(i * P, j * P)))

    def spot(width):
        while True:
            i, j = rng.randrange(3, TRACKS - 3 - width), rng.randrange(3, TRACKS - 3)
            if all(free(i + di, j) for di in range(width)):
                return i, j

    nets, pairs = {}, []
    for number, count in enumerate(PAIRS):
        first, second = f"P{number}", f"Q{number}"
        for index in range(count):
            i, j = spot(2)
            pin(f"{first}_{index}", i, j)
            pin(f"{second}_{index}", i + 1, j)
        nets[first] = [f"f/{first}_{index}" for index in range(count)]
        nets[second] = [f"f/{second}_{index}" for index in range(count)]
        pairs.append([first, second])
    for number in range(OTHERS):
        count = 2 + (number % 3 == 0)
        for index in range(count):
            pin(f"N{number}_{index}", *spot(1))
        nets[f"N{number}"] = [f"f/N{number}_{index}" for index in range(count)]

    # each supply's pins are met1 pads on its row, and its strap runs the row's length over them
    straps = []
    for net, row in SUPPLY_ROWS.items():
        columns = sorted(rng.sample(range(4, TRACKS - 4), SUPPLY_PINS))
        for index, i in enumerate(columns):
            cell.shapes(layout.layer(*LAYERS["met1"])).insert(router.landing((router.MET1, i, row)))
            cell.shapes(layout.layer(*LAYERS["met1.label"])).insert(db.Text(f"{net}_{index}", db.Trans(i * P, row * P)))
        nets[net] = [f"f/{net}_{index}" for index in range(SUPPLY_PINS)]
        straps.append(Strap(net, "met1", (0, row * P - 130, TRACKS * P, row * P + 130)))

    labels = [pin.split("/")[1] for pins in nets.values() for pin in pins]
    for kind in ("gds", "spice"):
        (build / kind).mkdir(parents=True, exist_ok=True)
    write_gds(layout, build / "gds" / "pairs_pins.gds")
    (build / "spice" / "pairs_pins.spice").write_text(f".subckt pairs_pins {' '.join(labels)}\n.ends\n")
    lines = [f"ports = {json.dumps(list(nets))}", f"pairs = {json.dumps(pairs)}",
             'supplies = { VDD = "met1", VSS = "met1" }', "", "[nets]"]
    lines += [f"{net} = {json.dumps(pins)}" for net, pins in nets.items()]
    netlist = build / "pairs.toml"
    netlist.write_text("\n".join(lines) + "\n")
    return [Placement("f", "pairs_pins", 0, 0)] + straps, netlist


def run(case, build):
    build.mkdir(parents=True, exist_ok=True)
    if case == "stage_demo":
        script = ROOT / "cells" / "routed" / "stage_demo.py"
        placements = runpy.run_path(str(script))["placements"](ROOT / "build")
        netlist, source = script.with_suffix(".toml"), ROOT / "build"
        for kind in ("gds", "spice", "cells"):
            (build / kind).mkdir(exist_ok=True)
            for cell in ("input_pair", "load_pair"):
                suffix = {"gds": "gds", "spice": "spice", "cells": "json"}[kind]
                (build / kind / f"{cell}.{suffix}").write_bytes((source / kind / f"{cell}.{suffix}").read_bytes())
    elif case == "field":
        placements, netlist = field(build)
    else:
        placements, netlist = pairs_field(build)
    start = time.perf_counter()
    paths = router.build(case, placements, netlist, build)
    seconds = time.perf_counter() - start
    record = json.loads(paths["cells"].read_text())
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    steps = sum(route["steps"] for route in record["routes"].values())
    stubs = sum(detour["steps"] for detour in record["detours"].values())
    print(json.dumps({"case": case, "nets": len(record["routes"]), "pairs": len(record["pairs"]), "steps": steps,
                      "stub_steps": stubs, "seconds": round(seconds, 2), "peak_mib": round(peak, 1)}))


def main():
    parser = argparse.ArgumentParser(prog="bench/route_benchmark.py")
    parser.add_argument("--case", choices=("stage_demo", "field", "pairs"))
    parser.add_argument("--build", default="build/benchmark")
    args = parser.parse_args()
    if args.case:
        run(args.case, Path(args.build) / args.case)
        return 0
    failed = 0
    for case in ("stage_demo", "field", "pairs"):
        failed |= subprocess.run([sys.executable, __file__, "--case", case, "--build", args.build]).returncode
    return failed


if __name__ == "__main__":
    sys.exit(main())
