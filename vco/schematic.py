import argparse
import re
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

from wurlay.array import array_spec, member_diffusion
from wurlay.netlist import diffusion_fields, row_diffusion
from wurlay.spec import MosSpec, SpecError, to_nm
from wurlay.tech import DEVICES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "vco"))

from leaves import BlockError, leaf_tables  # noqa: E402

REPEAT = re.compile(r"^(X\w+)\[(\d+)\](\s.*)$")
MOS = re.compile(r"^X\S*\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_g5v0d10v5)\s")
SIZE = re.compile(r"\sw=\{(\w+)\.w\}")
MODELS = {entry["model"]: name for name, entry in DEVICES.items()}


class SchematicError(ValueError):
    pass


def devices(sizing):
    table = sizing.get("device")
    if not isinstance(table, dict) or not table:
        raise SchematicError("sizing: no [device] tables")
    return {name: SimpleNamespace(**entry) for name, entry in table.items()}


def arrays(cells, sizing_path, leaves=True):
    """Each size that an array draws, with its fingers' mean diffusion there, from every cell spec in
    the folder that takes its sizes from sizing_path and from the sub-blocks' leaves. In an array every
    finger of a device sits between neighbours, so it shares both its strips."""
    tables = []
    for path in sorted(Path(cells).glob("*.toml")):
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise SchematicError(f"{path.name}: {error}") from None
        if "pattern" not in table or "capacitors" in table or "sizing" not in table:
            continue
        if (ROOT / table["sizing"]).resolve() != Path(sizing_path).resolve():
            continue
        tables.append((path.stem, {**table, "sizing": str(ROOT / table["sizing"])}))
    if leaves:
        try:
            drawn = leaf_tables(Path(sizing_path).resolve())
        except (OSError, KeyError, tomllib.TOMLDecodeError, BlockError) as error:
            raise SchematicError(f"the sub-blocks' leaves: {error}") from None
        tables += [(name, table) for name, table in drawn.items() if "device_map" in table]

    found = {}
    for name, table in tables:
        try:
            spec = array_spec(table, name)
        except SpecError as error:
            raise SchematicError(f"{name}: {error}") from None
        for letter, diffusion in member_diffusion(spec).items():
            size = spec.member(letter).size
            if found.setdefault(size, (name, diffusion))[1] != diffusion:
                raise SchematicError(f"{size} is drawn with other diffusion in {found[size][0]} than in {name}")
    return {size: diffusion for size, (_, diffusion) in found.items()}


def junctions(line, model, size, count, drawn, number):
    """The line's diffusion fields: from the array where its size is drawn in one, else from a row of
    count fingers."""
    if re.search(r"\s(ad|as|pd|ps)=", line):
        raise SchematicError(f"line {number}: diffusion is written by the expander, not given")
    if size in drawn:
        return diffusion_fields(drawn[size])
    fields = dict(re.findall(r"\s(w|l)=(\S+)", line))
    try:
        w, l = (to_nm(key, float(fields[key])) for key in ("w", "l"))
    except (KeyError, ValueError, SpecError):
        raise SchematicError(f"line {number}: a transistor without a w and l in um") from None
    return diffusion_fields(row_diffusion(MosSpec("row", MODELS[model], w, l, count)))


def expand(template, sizing, drawn=None):
    """The netlist with every size filled in; NAME[N] becomes one kit instance with m=N and mult=N.
    Every transistor carries its fingers' mean drain and source areas and perimeters."""
    drawn = drawn or {}
    table = devices(sizing)
    lines = []
    for number, raw in enumerate(template.splitlines(), 1):
        try:
            line = raw.format_map(table)
        except (KeyError, AttributeError) as error:
            raise SchematicError(f"template field {error} is not in the sizing") from None
        except (ValueError, IndexError) as error:
            raise SchematicError(f"template: {error}") from None

        match = REPEAT.match(line)
        if not match and re.match(r"^X\S*\[", line):
            raise SchematicError(f"line {number}: {line.split()[0]} is not NAME[count]")
        name, count, rest = (match.group(1), int(match.group(2)), match.group(3)) if match else (None, 1, None)
        if count < 1:
            raise SchematicError(f"line {number}: {name} has {count} instances")
        if match:
            line = f"{name}{rest}"
        mos = MOS.match(line)
        if mos:
            size = SIZE.search(raw)
            line = f"{line} {junctions(line, mos.group(1), size.group(1) if size else None, count, drawn, number)}"
        lines.append(f"{line} m={count} mult={count}" if count > 1 else line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the ring VCO netlist from its template and sizing")
    parser.add_argument("--template", default=ROOT / "vco" / "ring_vco.spice", type=Path)
    parser.add_argument("--sizing", default=ROOT / "vco" / "sizing.toml", type=Path)
    parser.add_argument("--cells", default=ROOT / "cells", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "spice" / "ring_vco.spice", type=Path)
    args = parser.parse_args(argv)
    try:
        sizing = tomllib.loads(args.sizing.read_text())
        netlist = expand(args.template.read_text(), sizing, arrays(args.cells, args.sizing))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
