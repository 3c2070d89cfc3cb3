import argparse
from dataclasses import dataclass

import klayout.db as db

from wurlay.checks.gates import CheckError, Gate, read_top
from wurlay.tech import LAYERS

CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via", "met2")
LABELS = {"li": "li.label", "met1": "met1.label", "met2": "met2.label"}


@dataclass(frozen=True)
class Finger(Gate):
    """One extracted transistor: a single gate polygon and its nets."""
    kind: str
    gate: str
    sides: tuple
    bulk: str
    gate_id: int
    side_ids: tuple

    @property
    def shorted(self):
        return self.side_ids[0] == self.side_ids[1]

    @property
    def vertical(self):
        """Fingers drawn upright, so that neighbours sit left and right."""
        return self.y1 - self.y0 == self.w and self.x1 - self.x0 == self.l

    @property
    def centre2(self):
        """Twice the centre, so that it stays in whole nm."""
        return self.x0 + self.x1, self.y0 + self.y1


def network(layout, top):
    """A single-threaded LayoutToNetlist over the top cell, and a function that makes its layers by name.

    A layer that the layout lacks is made empty, so that a missing layer reads as no shapes.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def layer(name, text=False):
        index = layout.find_layer(*LAYERS[name])
        index = layout.layer() if index is None else index
        return l2n.make_text_layer(index, name) if text else l2n.make_layer(index, name)

    return l2n, layer


def stack(layout, top, names):
    """A LayoutToNetlist that joins the named layers, each to the next, with the li1, met1 and met2 labels.

    Returns it, not yet extracted, with its layers by name.
    """
    l2n, layer = network(layout, top)
    layers = {name: layer(name) for name in names}
    for region in layers.values():
        l2n.connect(region)
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name, label in LABELS.items():
        if name in layers:
            l2n.connect(layers[name], layer(label, text=True))
    return l2n, layers


def extract(path):
    """Every transistor of the top cell, found by klayout's MOS extraction of the GDS."""
    layout, top = read_top(path)
    if layout.dbu != 0.001:
        raise CheckError(f"{path}: database unit {layout.dbu} um, 0.001 expected")
    # the substrate that the nFETs sit in, on a new layer of the layout read
    substrate = layout.layer()
    top.shapes(substrate).insert(top.bbox().enlarged(1000))
    l2n, layer = network(layout, top)
    nwell, diff, tap = layer("nwell"), layer("diff"), layer("tap")
    conductors = [layer(name) for name in CONDUCTORS]
    poly, licon, li, mcon, met1, via, met2 = conductors
    bulk = l2n.make_layer(substrate, "substrate") - nwell
    gate = poly & diff
    pgate, ngate = gate & nwell, gate - nwell
    source_drain = diff - gate
    psd, nsd = source_drain & nwell, source_drain - nwell
    ntap, ptap = tap & nwell, tap - nwell
    for region, name in ((bulk, "bulk"), (pgate, "pgate"), (ngate, "ngate"), (psd, "psd"), (nsd, "nsd"),
                         (ntap, "ntap"), (ptap, "ptap")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly, "W": bulk})

    for region in (nwell, bulk, psd, nsd, ntap, ptap, *conductors):
        l2n.connect(region)
    for lower, upper in ((psd, licon), (nsd, licon), (ntap, licon), (ptap, licon), (poly, licon), (licon, li),
                         (li, mcon), (mcon, met1), (met1, via), (via, met2), (nwell, ntap), (bulk, ptap)):
        l2n.connect(lower, upper)
    for name, label in LABELS.items():
        l2n.connect(conductors[CONDUCTORS.index(name)], layer(label, text=True))
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()

    circuit = netlist.top_circuit()
    if circuit is None:
        raise CheckError(f"{path}: nothing extracted")
    gates = {}
    for region, kind in ((pgate, "PMOS"), (ngate, "NMOS")):
        gates[kind] = list(region.merged().each())

    fingers = []
    for device in circuit.each_device():
        kind = device.device_class().name
        centre = device.trans.disp
        point = db.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))
        box = next((polygon.bbox() for polygon in gates[kind] if polygon.bbox().enlarged(1).contains(point)), None)
        if box is None:
            raise CheckError(f"{path}: no gate shape at the {kind} device at {point}")
        nets = [device.net_for_terminal(name) for name in ("S", "G", "D", "B")]
        if any(net is None for net in nets):
            raise CheckError(f"{path}: {kind} device at {point} has an unconnected terminal")
        source, gate_net, drain, body = nets
        fingers.append(Finger(box.left, box.bottom, box.right, box.top,
                              round(device.parameter("W") * 1000), round(device.parameter("L") * 1000), kind,
                              gate_net.expanded_name(), (source.expanded_name(), drain.expanded_name()),
                              body.expanded_name(), gate_net.cluster_id, (source.cluster_id, drain.cluster_id)))
    return sorted(fingers, key=lambda finger: (finger.kind, -finger.y0, finger.x0))


def main(name, description, check, argv=None):
    """Runs one check on each GDS named on the command line; any failure, or one that can't run, exits 1."""
    parser = argparse.ArgumentParser(prog=f"python -m wurlay.checks.{name}", description=description)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            passed, summary, lines = check(path)
        except CheckError as error:
            passed, summary, lines = False, str(error), []
        failed |= not passed
        print(f"{'pass' if passed else 'FAIL'} {name} {path}: {summary}")
        for line in lines:
            print(line)
    return 1 if failed else 0
