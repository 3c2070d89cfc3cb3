from wurlay.router import ROUTE_PITCH, Placement, Strap, ring_metal, stacked

GAP = 3000
# wide enough for the loads, which are wider than the pairs, with the gap between
STEP = 53 * ROUTE_PITCH
# a strap runs this far outward from its ring's side, short of the pins' outer nodes
REACH = 300


def placements(build_dir):
    x, y = stacked("input_pair", "load_pair", GAP, build_dir, above=False)
    found = []
    for stage in (1, 2, 3):
        offset = (stage - 1) * STEP
        found += [Placement(f"pair{stage}", "input_pair", offset, 0), Placement(f"loads{stage}", "load_pair", x + offset, y)]

    top = ring_metal(build_dir, "input_pair", "top")
    bottom = ring_metal(build_dir, "load_pair", "bottom")
    found.append(Strap("VDD", "met1", (top[0], top[1], top[2] + 2 * STEP, top[3] + REACH)))
    found.append(Strap("VSS", "met1", (x + bottom[0], y + bottom[1] - REACH, x + bottom[2] + 2 * STEP, y + bottom[3])))
    return found
