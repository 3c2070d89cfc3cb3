import argparse
import re
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
REPEAT = re.compile(r"^(X\w+)\[(\d+)\](\s.*)$")


class SchematicError(ValueError):
    pass


def devices(sizing):
    table = sizing.get("device")
    if not isinstance(table, dict) or not table:
        raise SchematicError("sizing: no [device] tables")
    return {name: SimpleNamespace(**entry) for name, entry in table.items()}


def expand(template, sizing):
    """The netlist with every size filled in; NAME[N] becomes one kit instance with m=N and mult=N."""
    try:
        text = template.format_map(devices(sizing))
    except (KeyError, AttributeError) as error:
        raise SchematicError(f"template field {error} is not in the sizing") from None
    except (ValueError, IndexError) as error:
        raise SchematicError(f"template: {error}") from None

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        match = REPEAT.match(line)
        if not match:
            if re.match(r"^X\S*\[", line):
                raise SchematicError(f"line {number}: {line.split()[0]} is not NAME[count]")
            lines.append(line)
            continue
        name, count, rest = match.group(1), int(match.group(2)), match.group(3)
        if count < 1:
            raise SchematicError(f"line {number}: {name} has {count} instances")
        lines.append(f"{name}{rest} m={count} mult={count}" if count > 1 else f"{name}{rest}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the ring VCO netlist from its template and sizing")
    parser.add_argument("--template", default=ROOT / "vco" / "ring_vco.spice", type=Path)
    parser.add_argument("--sizing", default=ROOT / "vco" / "sizing.toml", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "spice" / "ring_vco.spice", type=Path)
    args = parser.parse_args(argv)
    try:
        sizing = tomllib.loads(args.sizing.read_text())
        netlist = expand(args.template.read_text(), sizing)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, SchematicError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
