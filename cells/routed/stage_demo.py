from wurlay.router import Placement, stacked

# between the pair's pins and the loads' pins, room for the outputs' horizontal runs
GAP = 3000


def placements(build_dir):
    x, y = stacked("input_pair", "load_pair", GAP, build_dir, above=False)
    return [Placement("pair", "input_pair", 0, 0), Placement("loads", "load_pair", x, y)]
