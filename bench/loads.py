"""The output load of every deck that runs the ring: 50 fF from OUTP and from OUTN to ground, and
on each stage node the capacitor that stands in for its wiring, of the value in vco/sizing.toml.

    python bench/loads.py bench/*.sp

A deck with no ring_vco instance is not judged. The check exits 1 when a ring deck lacks a load or
a stand-in, carries another value, or cannot be read."""
import re
import sys
import tomllib
from pathlib import Path

LOAD = 50e-15
# the load is one plain value; 0.1% allows its printing and nothing more
TOLERANCE = 1e-3
PORTS = ("VDD", "VSS", "EN", "VC", "VREF", "IBIAS", "OUTP", "OUTN")
SIZING = Path(__file__).resolve().parent.parent / "vco" / "sizing.toml"
# a stand-in is a capacitor whose name starts so; the others on an output are its load
STAND_IN = "cwire"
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


def stand_ins(path=SIZING):
    """The wiring stand-in of each stage node from the sizing, in farads."""
    try:
        table = tomllib.loads(Path(path).read_text())["node"]["stand_in_ff"]
        values = {node: float(value) * 1e-15 for node, value in table.items()}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DeckError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError):
        raise DeckError(f"{path}: no [node.stand_in_ff] table of numbers") from None
    if not values:
        raise DeckError(f"{path}: [node.stand_in_ff] is empty")
    return values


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


def load_faults(text, wiring=None):
    """Why the deck's ring outputs do not carry 50 fF each, or its stage nodes their wiring stand-ins,
    one reason per node; empty when they do or when the deck has no ring. wiring gives each stage
    node's stand-in in farads (the sizing's when None, none at all when empty). An unreadable deck
    raises DeckError."""
    wiring = stand_ins() if wiring is None else wiring
    kept = statements(text)
    instances = rings(kept)
    loads, wires = [], []
    for number, line in kept:
        tokens = line.split()
        if tokens[0][0].lower() != "c":
            continue
        if len(tokens) < 4:
            raise DeckError(f"line {number}: capacitor {tokens[0]} has no value")
        found = (tokens[1].lower(), tokens[2].lower(), spice_value(tokens[3], f"line {number}"))
        (wires if tokens[0].lower().startswith(STAND_IN) else loads).append(found)

    faults = []
    reached = set(GROUNDS)
    for number, instance, outp, outn, vss in instances:
        grounds = GROUNDS | {vss}
        for port, net in (("OUTP", outp), ("OUTN", outn)):
            if net in grounds:
                faults.append(f"line {number}: ring_vco's {port} is on ground")
                continue
            total = to_ground(loads, net, grounds)
            if abs(total - LOAD) > LOAD * TOLERANCE:
                faults.append(f"line {number}: ring_vco's {port} ({net}) carries {total * 1e15:.4g} fF to ground, "
                              f"{LOAD * 1e15:.0f} fF needed")

        # the stand-ins, on the outputs by their nets and inside by the instance's path
        nets = {node: {"OUTP": outp, "OUTN": outn}.get(node, f"{instance}.{node.lower()}") for node in wiring}
        for node, value in wiring.items():
            total = to_ground(wires, nets[node], grounds)
            if abs(total - value) > value * TOLERANCE:
                faults.append(f"line {number}: ring_vco's {node} ({nets[node]}) has a wiring stand-in of "
                              f"{total * 1e15:.4g} fF, {value * 1e15:.4g} fF in the sizing")
        reached |= set(nets.values()) | grounds
    if instances:
        stray = sorted({net for a, b, _ in wires for net in (a, b)} - reached)
        faults += [f"a wiring stand-in on {net}, which is no stage node of a ring_vco" for net in stray]
    return faults


def has_ring(text):
    return bool(rings(statements(text)))


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("loads: no deck named", file=sys.stderr)
        return 1
    try:
        wiring = stand_ins()
    except DeckError as error:
        print(f"loads: {error}")
        return 1
    failed = False
    for name in paths:
        path = Path(name)
        try:
            faults = load_faults(path.read_text(), wiring)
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
