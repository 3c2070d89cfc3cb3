import math
import re
import tomllib
from collections import Counter
from dataclasses import dataclass
from math import gcd
from pathlib import Path

from wurlay.tech import DEVICES, GRID, RULES

KEYS = {"name", "device", "w", "l", "fingers", "body_tap", "ring", "met2_pins"}
DUMMY = "D"
# the tap that ties each polarity's body
BODY_TAP = {"n": "ptap", "p": "ntap"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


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
class RingSpec:
    kind: str
    net: str


@dataclass(frozen=True)
class MosSpec(Device):
    name: str
    device: str
    w: int
    l: int
    fingers: int
    body_tap: bool = True
    ring: RingSpec = None
    met2_pins: bool = False

    @property
    def bulk(self):
        return self.ring.net if self.ring else "B"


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


def net_name(key, value):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise SpecError(f"{key}: {value!r} is not a net name (a letter, then letters, digits and _)")
    return value


def parse_pattern(pattern):
    if not isinstance(pattern, str) or not re.fullmatch(r"[A-Z]+(/[A-Z]+)*", pattern):
        raise SpecError(f"pattern: {pattern!r} is not rows of capital letters separated by /")
    return tuple(pattern.split("/"))


def sizing_entry(path, name):
    """One [device.NAME] table of a sizing file, or None where the file has no such table."""
    try:
        sizing = read_table(path)
    except SpecError as error:
        raise SpecError(f"sizing: {error}") from None
    devices = sizing.get("device")
    entry = devices.get(name) if isinstance(devices, dict) and isinstance(name, str) else None
    return entry if isinstance(entry, dict) else None


def read_pairs(value, nets, kind):
    """[P, N] pairs of nets, each a net of nets, none paired with itself and none in two pairs; kind says
    what the nets are in a refusal."""
    if not isinstance(value, list) or not all(isinstance(pair, list) and len(pair) == 2
                                              and all(isinstance(net, str) for net in pair) for pair in value):
        raise SpecError(f"pairs: {value!r} is not a list of [P, N] pairs of nets")
    seen = set()
    for first, second in value:
        if first == second:
            raise SpecError(f"pairs: {first} is paired with itself")
        for net in (first, second):
            if net not in nets:
                raise SpecError(f"pairs: {net} is not {kind}")
            if net in seen:
                raise SpecError(f"pairs: {net} is in two pairs")
            seen.add(net)
    return tuple((first, second) for first, second in value)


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

    ring = ring_spec(table.get("ring", "none"), DEVICES[device]["polarity"])
    if ring:
        if "body_tap" in table:
            raise SpecError("body_tap: a ringed device has no body tap; give ring or body_tap")
        if ring.net in ("D", "G", "S"):
            raise SpecError(f"ring.net: {ring.net} is a port of the device")
        body_tap = False

    met2_pins = table.get("met2_pins", False)
    if not isinstance(met2_pins, bool):
        raise SpecError(f"met2_pins: {met2_pins!r} is not true or false")
    if met2_pins and not ring:
        raise SpecError("met2_pins: the pins cross a guard ring, so the cell needs a ring")

    return MosSpec(name, device, w, l, fingers, body_tap, ring, met2_pins)


def ring_spec(value, polarity, bulk=None):
    """A guard ring from {kind, net}, or None for "none". Where the bulk is known the net may be left out."""
    if value == "none":
        return None
    if not isinstance(value, dict):
        raise SpecError(f"ring: {value!r} is neither a table of kind and net nor \"none\"")
    check_keys(value, {"kind", "net"}, ("kind",) if bulk else ("kind", "net"), "ring.")
    kind = value["kind"]
    if kind not in BODY_TAP.values():
        raise SpecError(f"ring.kind: {kind!r} is not ptap or ntap")
    if kind != BODY_TAP[polarity]:
        raise SpecError(f"ring.kind: a {kind} ring cannot tie the body of {polarity}FETs, "
                        f"which takes a {BODY_TAP[polarity]} ring")
    net = net_name("ring.net", value.get("net", bulk))
    if bulk and net != bulk:
        raise SpecError(f"ring.net: the ring ties the body, so it is on the bulk {bulk}, not {net}")
    return RingSpec(kind, net)


def read_table(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def check_counts(rows, letters, ratio, words):
    """Counts of each letter in a pattern's rows, which must be equal or follow the declared ratio.

    words names what a letter counts, what it stands for and the table that lists them, such as
    ("finger", "device", "device_map").
    """
    noun, kind, table = words
    if not isinstance(ratio, dict):
        raise SpecError(f"ratio: a table of {kind} letters and whole numbers")
    counts = Counter(letter for row in rows for letter in row if letter != DUMMY)
    unknown = sorted(set(counts) - letters)
    if unknown:
        raise SpecError(f"pattern: letter {unknown[0]} is not in {table}")
    unused = sorted(letters - set(counts))
    if unused:
        raise SpecError(f"pattern: {kind} {unused[0]} has no {noun}")
    if not ratio:
        if len(set(counts.values())) > 1:
            listing = ", ".join(f"{letter} {counts[letter]}" for letter in sorted(counts))
            raise SpecError(f"pattern: unequal {noun} counts ({listing}) and no ratio declared")
        return counts
    if set(ratio) != letters:
        raise SpecError(f"ratio: names {', '.join(sorted(ratio))}, but the {kind}s are {', '.join(sorted(letters))}")
    for letter, part in ratio.items():
        if isinstance(part, bool) or not isinstance(part, int) or part < 1:
            raise SpecError(f"ratio.{letter}: {part!r} is not a whole number of 1 or more")
    whole = 0
    for part in ratio.values():
        whole = gcd(whole, part)
    reduced = {letter: part // whole for letter, part in ratio.items()}
    first = next(iter(reduced))
    scale, left = divmod(counts[first], reduced[first])
    if left or any(counts[letter] != scale * reduced[letter] for letter in reduced):
        declared = " : ".join(str(ratio[letter]) for letter in sorted(ratio))
        drawn = " : ".join(str(counts[letter]) for letter in sorted(ratio))
        raise SpecError(f"pattern: {noun} counts {drawn} do not follow the declared ratio {declared} "
                        f"({' : '.join(sorted(ratio))})")
    return counts
