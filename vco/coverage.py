import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "vco"))

import leaves  # noqa: E402

MOS = (leaves.NFET, leaves.PFET)
PARAM = re.compile(r"(\w+)=(\S+)")


class CoverageError(ValueError):
    pass


def size_key(model, params, where):
    try:
        values = dict(PARAM.findall(params))
        return model, round(float(values["w"]), 4), round(float(values["l"]), 4)
    except (KeyError, ValueError):
        raise CoverageError(f"{where}: no w and l") from None


def flat_schematic(text):
    try:
        return leaves.flatten(text)
    except leaves.BlockError as error:
        raise CoverageError(f"schematic: {error}") from None


def schematic_counts(devices):
    """Fingers and units of every device of the flattened, expanded schematic, by path, each with its
    kind and size."""
    found = {}
    for device in devices:
        multiple = dict(PARAM.findall(device.params)).get("m", "1")
        if not multiple.isdigit() or int(multiple) < 1:
            raise CoverageError(f"schematic: {device.path} has m={multiple}")
        found[device.path] = (size_key(device.model, device.params, device.path), int(multiple))
    return found


def drawn_counts(text, where):
    """Fingers and units of a cell's extracted netlist by kind and size, leaving out dummies, whose
    drain and source (or two plates) are one net."""
    counts = Counter()
    inside = False
    for number, words, head in leaves.statements(text):
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            raise CoverageError(f"{where}, line {number}: outside a .subckt")
        if not head.startswith(("x", "c", "r")):
            raise CoverageError(f"{where}, line {number}: {words[0]} is not a device")
        model = next((word for word in words if word.startswith(leaves.KIT)), None)
        if model is None:
            if head.startswith(("c", "r")):
                continue
            raise CoverageError(f"{where}, line {number}: no kit model")
        position = words.index(model)
        nets = words[1:position]
        if len(nets) != (4 if model in MOS else 2):
            raise CoverageError(f"{where}, line {number}: {model} with {len(nets)} nets")
        if (model in MOS and nets[0] == nets[2]) or (model not in MOS and nets[0] == nets[1]):
            continue
        counts[size_key(model, " ".join(words[position + 1:]), f"{where}, line {number}")] += 1
    if inside:
        raise CoverageError(f"{where}: the netlist ends inside a .subckt")
    return counts


def describe(key):
    model, w, l = key
    return f"{model.removeprefix(leaves.KIT)} W {w:g} L {l:g}"


def check(schematic_text, extracted):
    """The report's lines and whether every device is drawn exactly once. extracted maps each cell's name
    to its netlist text."""
    devices = flat_schematic(schematic_text)
    paths = schematic_counts(devices)
    try:
        owners = leaves.partition(devices)
    except leaves.BlockError as error:
        return False, [f"partition: {error}"]
    copies = {cell: len(listed) for cell, listed in leaves.copies().items()}
    missing = sorted(set(copies) - set(extracted))
    if missing:
        raise CoverageError(f"no extracted netlist of {', '.join(missing)}")
    unknown = sorted(set(extracted) - set(copies))
    if unknown:
        raise CoverageError(f"{', '.join(unknown)} is not a cell of ring_vco")

    each = {cell: [Counter() for _ in range(count)] for cell, count in copies.items()}
    for path, (key, count) in paths.items():
        cell, copy = owners[path]
        each[cell][copy][key] += count
    lines, good = [], True
    wanted = {}
    for cell, found in each.items():
        wanted[cell] = found[0]
        if any(copy != found[0] for copy in found[1:]):
            good = False
            lines.append(f"FAIL  {cell}: its copies in the schematic hold different devices")
    total_wanted, total_drawn = Counter(), Counter()
    for cell in copies:
        drawn = drawn_counts(extracted[cell], cell)
        for key, count in wanted[cell].items():
            total_wanted[key] += count * copies[cell]
        for key, count in drawn.items():
            total_drawn[key] += count * copies[cell]
        differ = sorted(key for key in set(drawn) | set(wanted[cell]) if drawn[key] != wanted[cell][key])
        verdict = "pass" if not differ else "FAIL"
        good &= not differ
        placed = f", placed {copies[cell]} times" if copies[cell] > 1 else ""
        lines.append(f"{verdict}  {cell}: {sum(drawn.values())} fingers and units drawn{placed}")
        lines += [f"    {describe(key)}: schematic {wanted[cell][key]}, drawn {drawn[key]}" for key in differ]
    differ = sorted(key for key in set(total_drawn) | set(total_wanted) if total_drawn[key] != total_wanted[key])
    good &= not differ
    lines.append(f"{'pass' if not differ else 'FAIL'}  ring_vco: {sum(total_drawn.values())} fingers and units "
                 f"drawn, {sum(total_wanted.values())} in the schematic")
    lines += [f"    {describe(key)}: schematic {total_wanted[key]}, drawn {total_drawn[key]}" for key in differ]
    return good, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="every device of ring_vco's schematic is drawn in exactly one of "
                                                 "its layout cells")
    parser.add_argument("extracted", nargs="+", type=Path, help="Magic's netlist of each cell, named CELL.spice")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build" / "spice" / "ring_vco.spice")
    args = parser.parse_args(argv)
    try:
        schematic = args.schematic.read_text()
        extracted = {path.stem: path.read_text() for path in args.extracted}
        good, lines = check(schematic, extracted)
    except (OSError, UnicodeDecodeError, CoverageError) as error:
        print(f"coverage: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"{'pass' if good else 'FAIL'} coverage: every device drawn exactly once")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
