import argparse
import sys
import tomllib
from pathlib import Path

from wurlay.checks.gates import CheckError
from wurlay.reduce import Card, ReduceError, read_cards, spice_number, words

LIMIT = 0.02


def read_text(path, kind):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except OSError as error:
        raise CheckError(f"{path}: not a readable {kind} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path}: not a readable {kind} (not text)") from None


def read_pairs(path):
    """The cell's name and its pairs of nets, from the spec's top-level pairs."""
    try:
        table = tomllib.loads(read_text(path, "spec"))
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not a readable spec ({error})") from None
    if "pairs" not in table:
        raise CheckError(f"{path}: no pairs")
    given = table["pairs"]
    if not isinstance(given, list) or not given:
        raise CheckError(f"{path}: pairs is not a list of [NET, NET]")
    pairs = []
    for pair in given:
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) and net for net in pair):
            raise CheckError(f"{path}: pair {pair!r} is not [NET, NET]")
        if pair[0] == pair[1]:
            raise CheckError(f"{path}: {pair[0]} is paired with itself")
        pairs.append(tuple(pair))
    name = table.get("name", Path(path).stem)
    return name, pairs


def read_capacitance(path):
    """The netlist's subcircuit and each net's capacitance in F to every other net, over its C lines.

    Every net that a C line names is in the table, so a net coupled only to itself reads as 0.
    """
    text = read_text(path, "netlist")
    try:
        cards = [item for item in read_cards(text) if isinstance(item, Card)]
    except ReduceError as error:
        raise CheckError(f"{path}: {error}") from None

    cells, inside, totals, count = [], None, {}, 0
    for card in cards:
        tokens = words(card.text)
        where = f"{path}: line {card.number}"
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise CheckError(f"{where}: .subckt inside {inside}")
            if len(tokens) < 2:
                raise CheckError(f"{where}: .subckt without a name")
            inside = tokens[1]
            cells.append(inside)
        elif keyword == ".ends":
            if inside is None:
                raise CheckError(f"{where}: .ends closes no subcircuit")
            inside = None
        elif keyword.startswith("c"):
            if inside is None:
                raise CheckError(f"{where}: {tokens[0]} is outside a .subckt")
            if len(tokens) != 4:
                raise CheckError(f"{where}: {tokens[0]} has {len(tokens)} fields, a capacitor has 4 (C NET NET VALUE)")
            value = spice_number(tokens[3])
            if value is None or value < 0:
                raise CheckError(f"{where}: {tokens[0]} value {tokens[3]} is not a capacitance")
            first, second = tokens[1], tokens[2]
            for net in (first, second):
                totals.setdefault(net, 0.0)
            if first != second:
                totals[first] += value
                totals[second] += value
            count += 1

    if inside is not None:
        raise CheckError(f"{path}: the netlist ends inside {inside}")
    if not cells:
        raise CheckError(f"{path}: no .subckt")
    # a hierarchical netlist keeps each cell's capacitors in its own subcircuit, so only a flat one can be summed
    if len(cells) > 1:
        raise CheckError(f"{path}: {len(cells)} subcircuits ({', '.join(cells)}), one flat cell expected")
    if not count:
        raise CheckError(f"{path}: no capacitor")
    return cells[0], totals


def femto(farads):
    return f"{farads * 1e15:.3f} fF"


def compare(cell, pairs, totals):
    """One line a pair, and whether every pair holds."""
    lines, passed = [], True
    for first, second in pairs:
        head = f"{cell} {first} {second}"
        missing = [net for net in (first, second) if net not in totals]
        if missing:
            lines.append(f"{head}: no capacitor names {' or '.join(missing)}, FAIL")
            passed = False
            continue
        a, b = totals[first], totals[second]
        larger = max(a, b)
        if not larger:
            lines.append(f"{head}: no capacitance on either net, FAIL")
            passed = False
            continue
        apart = abs(a - b) / larger
        good = abs(a - b) <= LIMIT * larger
        passed &= good
        lines.append(f"{head}: {femto(a)}, {femto(b)}, {100 * apart:.2f}% apart, {'OK' if good else 'FAIL'}")
    return passed, lines


def check(argument):
    spec, colon, netlist = argument.rpartition(":")
    if not colon or not spec or not netlist:
        raise CheckError(f"{argument}: not SPEC:NETLIST")
    name, pairs = read_pairs(spec)
    cell, totals = read_capacitance(netlist)
    if cell != name:
        raise CheckError(f"{netlist}: the netlist of {cell}, not of {name}")
    return compare(cell, pairs, totals)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wurlay.checks.pair_caps",
                                     description="extracted capacitance of each pair of nets, within 2% of each other")
    parser.add_argument("cells", nargs="+", metavar="SPEC:NETLIST")
    args = parser.parse_args(argv)

    failed = False
    for argument in args.cells:
        try:
            passed, lines = check(argument)
        except CheckError as error:
            passed, lines = False, [f"{error}, FAIL"]
        failed |= not passed
        for line in lines:
            print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
