from wurlay.router import Placement, stacked

# between the Cd array's pins and the loads' lower pins, room for the outputs' horizontal runs
GAP = 3000


def placements(build_dir):
    x, y = stacked("cd_array", "stage_loads", GAP, build_dir, above=True)
    return [Placement("cd", "cd_array", 0, 0), Placement("loads", "stage_loads", x, y)]
