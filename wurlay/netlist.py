from wurlay.mos import plan_row
from wurlay.spec import MosSpec


def ports(spec):
    return ("D", "G", "S", spec.bulk)


def um(nm):
    return f"{nm / 1000:g}"


def um2(nm2):
    return f"{nm2 / 1e6:.6g}"


def strip_shares(row):
    """The diffusion that a finger takes from each strip of a row, as (area, perimeter) in nm.

    A strip between two fingers is shared half and half. Perimeters include the gate edge, as
    the models' permod = 1 takes them and as Magic extracts them.
    """
    edges = [row.diff.x0] + [x for gate in row.gates for x in (gate.x0, gate.x1)] + [row.diff.x1]
    widths = [edges[2 * n + 1] - edges[2 * n] for n in range(len(row.strips))]
    last = len(row.strips) - 1
    w = row.spec.w
    shares = []
    for n, width in enumerate(widths):
        area, perimeter = width * w, 2 * (width + w)
        shares.append((area, perimeter) if n in (0, last) else (area // 2, perimeter // 2))
    return shares


def finger_terminals(row):
    """The diffusion that each finger owns on its drain and source sides, as {net: (area, perimeter)}."""
    shares = strip_shares(row)
    return [{row.strips[strip].net: shares[strip] for strip in (n, n + 1)} for n in range(len(row.gates))]


def mean_diffusion(fingers):
    """The mean drain and source diffusion of a device's fingers, each given as {"D": share, "S": share},
    as ((ad, pd), (as, ps)) in nm."""
    count = len(fingers)
    if not count:
        raise ValueError("a device has at least one finger")
    return tuple(tuple(sum(finger[side][k] for finger in fingers) / count for k in (0, 1)) for side in ("D", "S"))


def row_diffusion(spec):
    """Drain and source diffusion a finger, on average, for a device drawn in a row of its own:
    the end strips are whole and the inner strips shared."""
    return mean_diffusion(finger_terminals(plan_row(spec)))


def inner_diffusion(spec):
    """Drain and source diffusion of a finger that shares both its strips, as every finger of an array
    does, having a neighbour or a dummy on each side."""
    inner = MosSpec(spec.name, spec.device, spec.w, spec.l, 3, body_tap=False)
    return mean_diffusion(finger_terminals(plan_row(inner))[1:2])


def diffusion_fields(diffusion):
    """The ad, as, pd and ps fields of an instance line, in um."""
    (ad, pd), (area_s, ps) = diffusion
    return f"ad={um2(ad)} as={um2(area_s)} pd={um(pd)} ps={um(ps)}"


def subcircuit(spec):
    row = plan_row(spec)
    fingers = "finger" if spec.fingers == 1 else "fingers"
    lines = [f"* {spec.name}: {spec.model}, W = {um(spec.w)} um, L = {um(spec.l)} um, {spec.fingers} {fingers}",
             f".subckt {spec.name} {' '.join(ports(spec))}"]
    for n, side in enumerate(finger_terminals(row)):
        (ad, pd), (area_s, ps) = side["D"], side["S"]
        lines.append(f"X{n} D G S {spec.bulk} {spec.model} w={um(spec.w)} l={um(spec.l)} "
                     f"ad={um2(ad)} as={um2(area_s)} pd={um(pd)} ps={um(ps)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
