"""Times the router and reads its peak memory, each case in a process of its own.

The cases are the demonstration stage, routed from the cells in build/, and a made-up field of
100 x 100 tracks with 24 nets, two of them pairs, among blocks of met1 and met2. The figures are
for doc/results.rst; nothing here gates CI.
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
from wurlay.router import MET2, Placement
from wurlay.tech import LAYERS, ROUTE_PITCH as P

ROOT = Path(__file__).resolve().parent.parent
TRACKS = 100
NETS = 22
SEED = 20261223


def field(build):
    """The made-up case: one cell of labelled met2 pins and met1 and met2 blocks, and its net list."""
    rng = random.Random(SEED)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("field_pins")
    taken = set()

    def free(i, j, reach=2):
        return all((i + di, j + dj) not in taken for di in range(-reach, reach + 1) for dj in range(-reach, reach + 1))

    blocks = []
    while len(blocks) < 8:
        i, j = rng.randrange(8, TRACKS - 20), rng.randrange(8, TRACKS - 20)
        width, height = rng.randrange(3, 12), rng.randrange(3, 12)
        box = db.Box(i * P + 200, j * P + 200, (i + width) * P - 200, (j + height) * P - 200)
        if any(box.enlarged(2 * P, 2 * P).overlaps(other) for other in blocks):
            continue
        blocks.append(box)
        taken.update((a, b) for a in range(i - 1, i + width + 2) for b in range(j - 1, j + height + 2))
    for box in blocks:
        for name in ("met1", "met2"):
            cell.shapes(layout.layer(*LAYERS[name])).insert(box)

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
    else:
        placements, netlist = field(build)
    start = time.perf_counter()
    paths = router.build(case, placements, netlist, build)
    seconds = time.perf_counter() - start
    record = json.loads(paths["cells"].read_text())
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    steps = sum(route["steps"] for route in record["routes"].values())
    print(json.dumps({"case": case, "nets": len(record["routes"]), "steps": steps, "seconds": round(seconds, 2),
                      "peak_mib": round(peak, 1)}))


def main():
    parser = argparse.ArgumentParser(prog="bench/route_benchmark.py")
    parser.add_argument("--case", choices=("stage_demo", "field"))
    parser.add_argument("--build", default="build/benchmark")
    args = parser.parse_args()
    if args.case:
        run(args.case, Path(args.build) / args.case)
        return 0
    failed = 0
    for case in ("stage_demo", "field"):
        failed |= subprocess.run([sys.executable, __file__, "--case", case, "--build", args.build]).returncode
    return failed


if __name__ == "__main__":
    sys.exit(main())
