"""Routes input_pair's outputs to two load_pairs at seeded trial placements off its axis and counts how
each pair was routed: as the router routed pairs before it tried other cut prices, flanks and stubs, by
one of those, or refused. The cells come from build/; the figures are for doc/results.rst, and nothing
here gates CI.
"""
import argparse
import collections
import json
import random
import shutil
import sys
import tempfile
from pathlib import Path

from wurlay import router
from wurlay.router import CUT_COST, Placement, RouteError
from wurlay.tech import ROUTE_PITCH as P

ROOT = Path(__file__).resolve().parent.parent
SEED = 20261224
NETS = '''ports = ["OUTP", "OUTN", "INP", "INN", "TAIL", "VDD", "VBNL", "VBNR", "VSSL", "VSSR"]
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = ["pair/OUTP", "left/OUTP", "right/OUTP"]
OUTN = ["pair/OUTN", "left/OUTN", "right/OUTN"]

[exported]
INP = "pair/INP"
INN = "pair/INN"
TAIL = "pair/TAIL"
VDD = "pair/VDD"
VBNL = "left/VBN"
VBNR = "right/VBN"
VSSL = "left/VSS"
VSSR = "right/VSS"
'''


def kind(record):
    (way,) = record["pair_routes"]
    if way["mode"] == "mirror":
        return "as before, mirror images"
    if record["detours"]:
        return "stubs"
    if way["beside"]:
        return "beside its partner"
    if way["cut_prices"] != [CUT_COST, CUT_COST]:
        return "other cut prices"
    return "as before, side by side"


def moved(box, x, y):
    return box[0] + x * P, box[1] + y * P, box[2] + x * P, box[3] + y * P


def near(first, second, gap=3000):
    return not (first[2] + gap <= second[0] or second[2] + gap <= first[0] or
                first[3] + gap <= second[1] or second[3] + gap <= first[1])


def main():
    parser = argparse.ArgumentParser(prog="bench/pair_trials.py")
    parser.add_argument("--count", type=int, default=600)
    parser.add_argument("--build", default="build")
    parser.add_argument("--list", action="store_true", help="print each placement that took stubs")
    args = parser.parse_args()

    work = Path(tempfile.mkdtemp())
    for folder, suffix in (("gds", "gds"), ("spice", "spice"), ("cells", "json")):
        (work / folder).mkdir()
        for cell in ("input_pair", "load_pair"):
            shutil.copy(Path(args.build) / folder / f"{cell}.{suffix}", work / folder)
    netlist = work / "trial.toml"
    netlist.write_text(NETS)

    # each load above or below the pair, its outline at least 3 um from the pair's and the other load's
    outline = {cell: json.loads((work / "cells" / f"{cell}.json").read_text())["bbox_nm"]
               for cell in ("input_pair", "load_pair")}
    rng = random.Random(SEED)
    found = collections.Counter()
    stubbed = []
    tried = 0
    while tried < args.count:
        spots = [(rng.randrange(-60, 60), rng.choice((rng.randrange(-110, -66), rng.randrange(12, 40))))
                 for _ in range(2)]
        boxes = [moved(outline["input_pair"], 0, 0)] + [moved(outline["load_pair"], x, y) for x, y in spots]
        if any(near(a, b) for index, a in enumerate(boxes) for b in boxes[index + 1:]):
            continue
        placements = [Placement("pair", "input_pair", 0, 0)]
        placements += [Placement(name, "load_pair", x * P, y * P) for name, (x, y) in zip(("left", "right"), spots)]
        try:
            record = json.loads(router.build("trial", placements, netlist, work)["cells"].read_text())
        except RouteError as error:
            found["refused, " + ("cut counts" if "cut counts differ" in str(error) else str(error))] += 1
        else:
            found[kind(record)] += 1
            if record["detours"]:
                stubbed.append((spots, record["detours"]))
        tried += 1
    shutil.rmtree(work)

    lengths = collections.Counter(sum(value["steps"] for value in detours.values()) for _, detours in stubbed)
    print(json.dumps({"seed": SEED, "placements": tried, **dict(sorted(found.items())),
                      "stub_steps": dict(sorted(lengths.items()))}))
    if args.list:
        for spots, detours in stubbed:
            print(json.dumps({"loads": spots, "stubs": {net: value["steps"] for net, value in detours.items()}}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
