import argparse
import sys
import tomllib
from pathlib import Path

from wurlay.checks.gates import CheckError
from wurlay.reduce import ReduceError, net_capacitance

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
    """The netlist's subcircuit and each net's capacitance in F to every other net."""
    text = read_text(path, "netlist")
    try:
        return net_capacitance(text)
    except ReduceError as error:
        raise CheckError(f"{path}: {error}") from None


def femto(farads):
    return f"{farads * 1e15:.3f} fF"


def compare(cell, pairs, totals):
    """One line a pair, and whether every pair holds. A net is found in either case, as ngspice reads it, because
    the extraction keeps a label's case only on the cell's ports."""
    by_case = {}
    for net, total in totals.items():
        by_case.setdefault(net.lower(), []).append((net, total))
    lines, passed = [], True
    for first, second in pairs:
        head = f"{cell} {first} {second}"
        found = {net: by_case.get(net.lower(), []) for net in (first, second)}
        missing = [net for net, names in found.items() if not names]
        if missing:
            lines.append(f"{head}: no capacitor names {' or '.join(missing)}, FAIL")
            passed = False
            continue
        twice = [net for net, names in found.items() if len(names) > 1]
        if twice:
            lines.append(f"{head}: {' and '.join(name for name, _ in found[twice[0]])} differ only in case, FAIL")
            passed = False
            continue
        a, b = found[first][0][1], found[second][0][1]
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
