import json
from pathlib import Path

from wurlay.router import Placement
from wurlay.tech import ROUTE_PITCH

# between the pair's pins and the loads' pins, room for the outputs' horizontal runs
GAP = 3000


def bbox(cell, build_dir):
    return json.loads((Path(build_dir) / "cells" / f"{cell}.json").read_text())["bbox_nm"]


def placements(build_dir):
    pair = bbox("input_pair", build_dir)
    loads = bbox("load_pair", build_dir)
    # the loads centred under the pair
    x = round(((pair[0] + pair[2]) - (loads[0] + loads[2])) / 2 / ROUTE_PITCH) * ROUTE_PITCH
    y = (pair[1] - GAP - loads[3]) // ROUTE_PITCH * ROUTE_PITCH
    return [Placement("pair", "input_pair", 0, 0), Placement("loads", "load_pair", x, y)]
