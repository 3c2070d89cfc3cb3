import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wurlay.tech import DEVICES, GRID, RULES

KEYS = {"name", "device", "w", "l", "fingers", "body_tap"}


class SpecError(ValueError):
    pass


class Device:
    """The kit device that a spec draws, by its name in DEVICES."""

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    @property
    def model(self):
        return DEVICES[self.device]["model"]


@dataclass(frozen=True)
class MosSpec(Device):
    name: str
    device: str
    w: int
    l: int
    fingers: int
    body_tap: bool = True


def to_nm(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{key}: {value!r} is not a length in um")
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID:
        raise SpecError(f"{key}: {value} um is not on the {GRID} nm grid")
    return round(nm)


def check_range(key, nm, low_rule, high_rule):
    if nm < RULES[low_rule]:
        raise SpecError(f"{key}: {nm / 1000:g} um is below {RULES[low_rule] / 1000:g} um ({low_rule})")
    if nm > RULES[high_rule]:
        raise SpecError(f"{key}: {nm / 1000:g} um is above {RULES[high_rule] / 1000:g} um ({high_rule})")


def check_keys(table, known, required, prefix=""):
    unknown = sorted(set(table) - known)
    if unknown:
        raise SpecError(f"{prefix}{unknown[0]}: unknown key (known: {', '.join(sorted(known))})")
    for key in required:
        if key not in table:
            raise SpecError(f"{prefix}{key}: missing")


def mos_spec(table, default_name="cell"):
    if not isinstance(table, dict):
        raise SpecError("a cell spec is a TOML table")
    check_keys(table, KEYS, ("device", "w", "l", "fingers"))

    name = table.get("name", default_name)
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise SpecError(f"name: {name!r} is not a cell name (a letter, then letters, digits and _)")

    device = table["device"]
    if device not in DEVICES:
        raise SpecError(f"device: {device!r} is not one of {', '.join(DEVICES)}")

    w = to_nm("w", table["w"])
    l = to_nm("l", table["l"])
    check_range("w", w, "difftap.2", "drawer.wmax")
    check_range("l", l, "poly.13", "model.lmax")

    fingers = table["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= 64:
        raise SpecError(f"fingers: {fingers!r} is not a whole number from 1 to 64")

    body_tap = table.get("body_tap", True)
    if not isinstance(body_tap, bool):
        raise SpecError(f"body_tap: {body_tap!r} is not true or false")

    return MosSpec(name, device, w, l, fingers, body_tap)


def read_table(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not TOML ({error})") from None
