import math
import os
import re
import sys
from pathlib import Path

from rails import rail_fault

LINE = re.compile(r"^powerdown: ibias=(\S+) vdd=(\S+)\s*$")


class BenchError(RuntimeError):
    pass


def read_rails(path):
    """V(IBIAS) and VDD from the bench's one powerdown line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    found = [line for line in path.read_text(errors="replace").splitlines() if line.startswith("powerdown:")]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} powerdown lines, one expected")
    match = LINE.match(found[0])
    if not match:
        raise BenchError(f"{path}: unreadable line {found[0]!r}")
    try:
        ibias, vdd = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise BenchError(f"{path}: unreadable line {found[0]!r}") from None
    if not (math.isfinite(ibias) and math.isfinite(vdd)) or vdd <= 0:
        raise BenchError(f"{path}: unreadable line {found[0]!r}")
    return ibias, vdd


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        ibias, vdd = read_rails(Path(folder) / "run.log")
    except BenchError as error:
        print(f"powerdown bench fails: {error}")
        return 1
    fault = rail_fault(ibias, vdd)
    if fault:
        print(f"powerdown bench fails: {fault}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
