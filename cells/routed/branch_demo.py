from wurlay.router import ROUTE_PITCH as P, Placement, Strap, ring_metal, strap_via

# the two loads off the pair's axis and at different heights, where the outputs' side-by-side routes
# take equal cuts but unequal lengths every way that the router tries
LOADS = {"left": (-17 * P, 33 * P), "right": (42 * P, 18 * P)}
# a strap runs this far outward from its ring's side, short of the pins' outer nodes
REACH = 300


def placements(build_dir):
    found = [Placement("pair", "input_pair", 0, 0)]
    found += [Placement(name, "load_pair", x, y) for name, (x, y) in LOADS.items()]

    top = ring_metal(build_dir, "input_pair", "top")
    found.append(Strap("VDD", "met1", (top[0], top[1], top[2], top[3] + REACH)))

    # each load's strap runs along the top of its ring into the gap between the loads, where met2 joins them
    side = ring_metal(build_dir, "load_pair", "top")
    (lx, ly), (rx, ry) = LOADS.values()
    middle = (lx + side[2] + rx + side[0]) // 2 // P * P
    left = (lx + side[0], ly + side[1], middle + 245, ly + side[3] + REACH)
    right = (middle - 245, ry + side[1], rx + side[2], ry + side[3] + REACH)
    low, high = sorted((strap[1] + strap[3]) // 2 // 5 * 5 for strap in (left, right))
    found += [Strap("VSS", "met1", left), Strap("VSS", "met1", right),
              Strap("VSS", "met2", (middle - 245, low, middle + 245, high))]
    found += strap_via("VSS", middle, low) + strap_via("VSS", middle, high)
    return found
