"""The output load of every deck that runs the ring: 100 fF from OUTP and from OUTN to ground, and no
capacitor on a net inside the ring, since the extracted block carries its own wiring.

    python bench/loads.py bench/*.sp

A deck with no ring_vco instance is not judged. The check exits 1 when a ring deck lacks a load,
carries another value or a capacitor inside the ring, or cannot be read."""
import re
import sys
from pathlib import Path

LOAD = 100e-15
# the load is one plain value; 0.1% allows its printing and nothing more
TOLERANCE = 1e-3
PORTS = ("VDD", "VSS", "EN", "VC", "VREF", "IBIAS", "OUTP", "OUTN")
GROUNDS = {"0", "gnd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?$")


class DeckError(ValueError):
    pass


def spice_value(text, where):
    """A plain SPICE number with its scale letter, in SI units; an expression or a word is refused."""
    match = VALUE.match(text.lower())
    if not match:
        raise DeckError(f"{where}: capacitor value {text!r} is not a plain number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(text):
    """The deck's element lines at its top level, continuations joined, the title, comments and .control
    dropped, each with its first line's number. A subcircuit or control section left open is refused."""
    joined = []
    title = True
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        # the title is the deck's first line, whatever it reads
        if title and raw.strip():
            title = False
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DeckError(f"line {number}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))

    depth, control = 0, None
    kept = []
    for number, line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = number
        elif word == ".endc":
            control = None
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
            if depth < 0:
                raise DeckError(f"line {number}: .ends without its .subckt")
        elif control is None and depth == 0:
            kept.append((number, line))
    if depth:
        raise DeckError("a .subckt is not closed by .ends")
    if control is not None:
        raise DeckError(f"line {control}: .control is not closed by .endc")
    return kept


def rings(kept):
    """(line, instance, OUTP net, OUTN net, VSS net) of every ring_vco instance."""
    found = []
    for number, line in kept:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0][0].lower() != "x" or tokens[-1].lower() != "ring_vco":
            continue
        nodes = [node.lower() for node in tokens[1:-1]]
        if len(nodes) != len(PORTS):
            raise DeckError(f"line {number}: ring_vco has {len(nodes)} nodes, {len(PORTS)} expected "
                            f"({' '.join(PORTS)})")
        ports = dict(zip(PORTS, nodes))
        found.append((number, tokens[0].lower(), ports["OUTP"], ports["OUTN"], ports["VSS"]))
    return found


def to_ground(capacitors, net, grounds):
    return sum(value for a, b, value in capacitors if (a == net and b in grounds) or (b == net and a in grounds))


def load_faults(text):
    """Why the deck's ring outputs do not carry 100 fF each, one reason per output, and each capacitor
    on a net inside a ring; empty when neither or when the deck has no ring. An unreadable deck raises
    DeckError."""
    kept = statements(text)
    instances = rings(kept)
    inside = tuple(f"{instance}." for _, instance, _, _, _ in instances)
    loads, wires = [], []
    for number, line in kept:
        tokens = line.split()
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise DeckError(f"line {number}: capacitor {tokens[0]} has no value")
        value = spice_value(tokens[3], f"line {number}")
        inner = [node for node in tokens[1:3] if inside and node.lower().startswith(inside)]
        if inner:
            wires.append(f"line {number}: {tokens[0]} is on {inner[0]}, inside the ring; the extracted block "
                         "carries its own wiring")
        else:
            loads.append((tokens[1].lower(), tokens[2].lower(), value))

    faults = []
    for number, _, outp, outn, vss in instances:
        grounds = GROUNDS | {vss}
        for port, net in (("OUTP", outp), ("OUTN", outn)):
            if net in grounds:
                faults.append(f"line {number}: ring_vco's {port} is on ground")
                continue
            total = to_ground(loads, net, grounds)
            if abs(total - LOAD) > LOAD * TOLERANCE:
                faults.append(f"line {number}: ring_vco's {port} ({net}) carries {total * 1e15:.4g} fF to ground, "
                              f"{LOAD * 1e15:.0f} fF needed")
    return faults + wires


def has_ring(text):
    return bool(rings(statements(text)))


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("loads: no deck named", file=sys.stderr)
        return 1
    failed = False
    for name in paths:
        path = Path(name)
        try:
            faults = load_faults(path.read_text())
        except (OSError, UnicodeDecodeError, DeckError) as error:
            print(f"{path}: {error}")
            failed = True
            continue
        for fault in faults:
            print(f"{path}: {fault}")
        failed |= bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
