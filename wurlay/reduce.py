import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from wurlay.cell import replace

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
COMMENT = re.compile(r"(?:^|\s)[$;]")
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$")
SIZES = ("w", "l")
AREAS = ("ad", "pd", "as", "ps")
MULTIPLIERS = ("m", "mult")


class ReduceError(ValueError):
    pass


@dataclass
class Card:
    """One statement: its physical lines as read, and the comment lines that sit between its continuations."""
    number: int
    lines: list
    comments: list = field(default_factory=list)

    @property
    def text(self):
        parts = [self.lines[0]] + [line.strip()[1:] for line in self.lines[1:] if line.strip().startswith("+")]
        return " ".join(COMMENT.split(part, maxsplit=1)[0].strip() for part in parts)


@dataclass
class Finger:
    card: Card
    name: str
    nodes: list
    model: str
    written: list
    values: dict

    def key(self, scope):
        """Fingers with equal keys are copies of one device. A finger that already has m or mult gets no key
        and stays alone."""
        if any(name in self.values for name in MULTIPLIERS):
            return None
        drain, gate, source, bulk = self.nodes
        get = self.values.get
        sides = sorted([(drain, get("ad"), get("pd")), (source, get("as"), get("ps"))], key=repr)
        others = sorted((name, value) for name, value in self.values.items() if name not in SIZES + AREAS)
        return scope, self.model.lower(), get("w"), get("l"), gate, bulk, tuple(sides), tuple(others)

    def line(self, count):
        parts = [self.name, *self.nodes, self.model] + [f"{name}={value}" for name, value in self.written]
        return " ".join(parts + [f"m={count}", f"mult={count}"])


def spice_number(text):
    match = VALUE.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def words(text):
    """The statement's words, with spaces around '=' dropped and braces and quotes kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    found, word, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif character.isspace() and depth == 0:
            if word:
                found.append(word)
            word = ""
            continue
        word += character
    return found + [word] if word else found


def read_cards(text):
    """Comment and blank lines as strings and statements as Cards, in order. A '+' line continues the
    statement before it, across any comment lines between them."""
    items, waiting, card = [], [], None
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = COMMENT.split(raw, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            waiting.append(raw)
        elif stripped.startswith("+"):
            if card is None:
                raise ReduceError(f"line {number}: a continuation with no line to continue")
            card.lines += waiting + [raw]
            card.comments += waiting
            waiting = []
        else:
            card = Card(number, [raw])
            items += waiting + [card]
            waiting = []
    return items + waiting


def net_capacitance(text):
    """A flat netlist's subcircuit and each net's capacitance in F to every other net, over its C lines.

    Every net that a C line names is in the table, so a net coupled only to itself reads as 0.
    """
    cards = [item for item in read_cards(text) if isinstance(item, Card)]

    cells, inside, totals, count = [], None, {}, 0
    for card in cards:
        tokens = words(card.text)
        where = f"line {card.number}"
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise ReduceError(f"{where}: .subckt inside {inside}")
            if len(tokens) < 2:
                raise ReduceError(f"{where}: .subckt without a name")
            inside = tokens[1]
            cells.append(inside)
        elif keyword == ".ends":
            if inside is None:
                raise ReduceError(f"{where}: .ends closes no subcircuit")
            inside = None
        elif keyword.startswith("c"):
            if inside is None:
                raise ReduceError(f"{where}: {tokens[0]} is outside a .subckt")
            if len(tokens) != 4:
                raise ReduceError(f"{where}: {tokens[0]} has {len(tokens)} fields, a capacitor has 4 (C NET NET VALUE)")
            value = spice_number(tokens[3])
            if value is None or value < 0:
                raise ReduceError(f"{where}: {tokens[0]} value {tokens[3]} is not a capacitance")
            first, second = tokens[1], tokens[2]
            for net in (first, second):
                totals.setdefault(net, 0.0)
            if first != second:
                totals[first] += value
                totals[second] += value
            count += 1

    if inside is not None:
        raise ReduceError(f"the netlist ends inside {inside}")
    if not cells:
        raise ReduceError("no .subckt")
    # a hierarchical netlist keeps each cell's capacitors in its own subcircuit, so only a flat one can be summed
    if len(cells) > 1:
        raise ReduceError(f"{len(cells)} subcircuits ({', '.join(cells)}), one flat cell expected")
    if not count:
        raise ReduceError("no capacitor")
    return cells[0], totals


def instance(card):
    """A Finger for a transistor line and None for any other X line; a garbled X line raises ReduceError."""
    tokens = words(card.text)
    where = f"line {card.number}: {tokens[0]}"
    named = next((n for n, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:named], tokens[named:]
    for token in assignments:
        name, _, value = token.partition("=")
        if not name or not value or ("=" in value and value[0] not in "{'\""):
            raise ReduceError(f"{where}: parameter {token!r} is not key=value")
    if len(positional) < 2:
        raise ReduceError(f"{where}: no subcircuit named")
    model = positional[-1]
    if not TRANSISTOR.match(model):
        return None

    nodes = positional[1:-1]
    if len(nodes) != 4:
        raise ReduceError(f"{where}: {model} has {len(nodes)} nodes, a transistor has 4 (d g s b)")
    written, values = [], {}
    for token in assignments:
        name, _, value = token.partition("=")
        written.append((name, value))
        name = name.lower()
        if name in values:
            raise ReduceError(f"{where}: parameter {name} is given twice")
        values[name] = value
        if name in SIZES + AREAS:
            values[name] = spice_number(value)
            if values[name] is None:
                raise ReduceError(f"{where}: {name}={value} is not a number")
    for name in SIZES:
        if name not in values:
            raise ReduceError(f"{where}: the transistor has no {name}")
    return Finger(card, positional[0], nodes, model, written, values)


def reduce(text, source):
    """The netlist with each group of equal fingers as one instance, and its device counts before and after."""
    items = read_cards(text)

    # fingers by subcircuit
    opened, subcircuits, control = [], 0, None
    fingers = {}
    devices = 0
    for item in items:
        if not isinstance(item, Card):
            continue
        tokens = item.text.split()
        word = tokens[0].lower()
        if control is not None:
            if word == ".endc":
                control = None
            continue
        if word == ".control":
            control = item.number
        elif word == ".subckt":
            if len(tokens) < 2:
                raise ReduceError(f"line {item.number}: .subckt has no name")
            subcircuits += 1
            opened.append((tokens[1], item.number, subcircuits))
        elif word == ".ends":
            if not opened:
                raise ReduceError(f"line {item.number}: .ends with no open .subckt")
            name, number, _ = opened.pop()
            if len(tokens) > 1 and tokens[1].lower() != name.lower():
                raise ReduceError(f"line {item.number}: .ends {tokens[1]} closes .subckt {name} of line {number}")
        elif word.startswith("x"):
            devices += 1
            finger = instance(item)
            if finger:
                fingers[id(item)] = (finger, finger.key(opened[-1][2] if opened else 0))
    if control is not None:
        raise ReduceError(f"line {control}: .control is not closed by .endc")
    if opened:
        name, number, _ = opened[-1]
        raise ReduceError(f"line {number}: .subckt {name} is not closed by .ends")
    if not subcircuits:
        raise ReduceError("no .subckt")

    # groups
    groups = {}
    for finger, key in fingers.values():
        if key is not None:
            groups.setdefault(key, []).append(finger)
    counts = {id(group[0].card): len(group) for group in groups.values() if len(group) > 1}
    merged = {id(finger.card) for group in groups.values() for finger in group[1:]}

    # each group where its first finger was
    lines = []
    for item in items:
        if not isinstance(item, Card):
            lines.append(item)
        elif id(item) in counts:
            lines += [fingers[id(item)][0].line(counts[id(item)])] + item.comments
        elif id(item) in merged:
            lines += item.comments
        else:
            lines += item.lines
    after = devices - len(merged)
    heading = f"* reduced by wurlay.reduce from {source}: {devices} devices before, {after} after"
    return "\n".join([heading] + lines) + "\n", devices, after


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurlay.reduce",
                                     description="merge the equal transistor fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text, _, _ = reduce(args.netlist.read_text(), args.netlist.name)
    except OSError as error:
        print(f"reduce: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 2
    except (UnicodeDecodeError, ReduceError) as error:
        print(f"reduce: {args.netlist}: {error}", file=sys.stderr)
        return 2
    try:
        replace(args.out, lambda path: Path(path).write_text(text))
    except OSError as error:
        print(f"reduce: {args.out}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
