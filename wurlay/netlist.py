from wurlay.mos import plan_row

PORTS = ("D", "G", "S", "B")


def um(nm):
    return f"{nm / 1000:g}"


def um2(nm2):
    return f"{nm2 / 1e6:.6g}"


def finger_terminals(row):
    """The diffusion that each finger owns on its drain and source sides, as {net: (area, perimeter)}.

    A strip between two fingers is shared half and half. Perimeters include the gate edge, as
    the models' permod = 1 takes them and as Magic extracts them.
    """
    edges = [row.diff.x0] + [x for gate in row.gates for x in (gate.x0, gate.x1)] + [row.diff.x1]
    widths = [edges[2 * n + 1] - edges[2 * n] for n in range(len(row.strips))]
    last = len(row.strips) - 1
    w = row.spec.w
    sides = []
    for n in range(len(row.gates)):
        side = {}
        for strip in (n, n + 1):
            area, perimeter = widths[strip] * w, 2 * (widths[strip] + w)
            if strip in (0, last):
                side[row.strips[strip].net] = (area, perimeter)
            else:
                side[row.strips[strip].net] = (area // 2, perimeter // 2)
        sides.append(side)
    return sides


def subcircuit(spec):
    row = plan_row(spec)
    fingers = "finger" if spec.fingers == 1 else "fingers"
    lines = [f"* {spec.name}: {spec.model}, W = {um(spec.w)} um, L = {um(spec.l)} um, {spec.fingers} {fingers}",
             f".subckt {spec.name} {' '.join(PORTS)}"]
    for n, side in enumerate(finger_terminals(row)):
        (ad, pd), (area_s, ps) = side["D"], side["S"]
        lines.append(f"X{n} D G S B {spec.model} w={um(spec.w)} l={um(spec.l)} "
                     f"ad={um2(ad)} as={um2(area_s)} pd={um(pd)} ps={um(ps)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
