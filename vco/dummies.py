import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from wurlay.reduce import Card, ReduceError, read_cards

MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
PARAM = re.compile(r"(\w+)=(\S+)")


class DummyError(ValueError):
    pass


def kept(text, where):
    """The kept dummies of a flat netlist: transistors whose drain and source are one net other than the bulk,
    counted by that net, gate, bulk, model, W and L. Net names are compared in lower case, as ngspice and netgen
    read them."""
    try:
        cards = [item for item in read_cards(text) if isinstance(item, Card)]
    except ReduceError as error:
        raise DummyError(f"{where}, {error}") from None
    found = Counter()
    inside = False
    for card in cards:
        number, line = card.number, card.text
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise DummyError(f"{where}, line {number}: a .subckt inside another")
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        model = next((word for word in words if word in MOS), None)
        if model is None:
            continue
        if not inside:
            raise DummyError(f"{where}, line {number}: a transistor outside a .subckt")
        position = words.index(model)
        if position != 5:
            raise DummyError(f"{where}, line {number}: {model} with {position - 1} nets")
        drain, gate, source, bulk = (net.lower() for net in words[1:5])
        if drain != source or drain == bulk:
            continue
        params = dict(PARAM.findall(" ".join(words[6:])))
        try:
            w, l = round(float(params["w"]), 4), round(float(params["l"]), 4)
            count = int(params.get("m", "1"))
        except (KeyError, ValueError):
            raise DummyError(f"{where}, line {number}: no plain w, l and m") from None
        found[drain, gate, bulk, model, w, l] += count
    if inside:
        raise DummyError(f"{where}: the netlist ends inside a .subckt")
    return found


def describe(key):
    net, gate, bulk, model, w, l = key
    return f"{model.split('__')[1]} W {w:g} L {l:g} on {net}, gate {gate}, bulk {bulk}"


def compare(extracted, listed):
    """The report's lines and whether the extraction keeps exactly the listed dummies."""
    lines = []
    for key in sorted(set(extracted) | set(listed)):
        if extracted[key] != listed[key]:
            lines.append(f"    {describe(key)}: listed {listed[key]}, extracted {extracted[key]}")
    total = sum(extracted.values())
    if lines:
        return False, [f"FAIL  kept dummies: {total} extracted, {sum(listed.values())} listed"] + lines
    return True, [f"pass  kept dummies: the {total} that extraction keeps are the {sum(listed.values())} listed"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="the dummies that Magic's extraction of a block keeps, against its "
                                                 "netlist for LVS")
    parser.add_argument("extracted", type=Path, help="Magic's netlist of the block")
    parser.add_argument("listed", type=Path, help="the block's netlist for LVS, with the dummy lines of its cells")
    args = parser.parse_args(argv)
    try:
        good, lines = compare(kept(args.extracted.read_text(), args.extracted),
                              kept(args.listed.read_text(), args.listed))
    except (OSError, UnicodeDecodeError, DummyError) as error:
        print(f"dummies: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
