import json
from pathlib import Path

from wurlay.router import Placement
from wurlay.tech import ROUTE_PITCH

# between the Cd array's pins and the loads' lower pins, room for the outputs' horizontal runs
GAP = 3000


def bbox(cell, build_dir):
    return json.loads((Path(build_dir) / "cells" / f"{cell}.json").read_text())["bbox_nm"]


def placements(build_dir):
    cd = bbox("cd_array", build_dir)
    loads = bbox("stage_loads", build_dir)
    # the loads centred over the Cd array
    x = round(((cd[0] + cd[2]) - (loads[0] + loads[2])) / 2 / ROUTE_PITCH) * ROUTE_PITCH
    y = -(-(cd[3] + GAP - loads[1]) // ROUTE_PITCH) * ROUTE_PITCH
    return [Placement("cd", "cd_array", 0, 0), Placement("loads", "stage_loads", x, y)]
