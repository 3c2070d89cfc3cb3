"""The spread of the swing bench over the mismatch samples of a sign-off run.

    python bench/swing_spread.py build/signoff/vco/spec/swing
"""
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from swing_post import BENCH, POINT, check_names, evaluate
from tune_post import BenchError, measure_folder

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "vco.limits.toml"
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


def read_limits(path=LIMITS):
    """The swing rows' limits: the least allowed swing_min_mv and the greatest allowed swing_max_mv."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return float(rows["swing_mc_low"]["min"]), float(rows["swing_mc_high"]["max"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: no swing_mc_low min and swing_mc_high max ({error})") from None


def sample_folders(folder):
    """The sample folders under folder, by sample number."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    found = sorted(((int(match.group(1)), path) for path in folder.iterdir()
                    if (match := SAMPLE.match(path.name)) and path.is_dir()))
    if not found:
        raise BenchError(f"{folder}: no tt_sample_N folders")
    return found


def read_sample(folder):
    """The measured runs of one sample, and its figures."""
    results = measure_folder(folder, BENCH, check_names)
    figures, reasons, faults = evaluate(results)
    if reasons or faults:
        raise BenchError(f"{folder}: {'; '.join(reasons + faults)}")
    return results, figures


def spread(samples):
    """For each point, its swings in mV by sample number; and each sample's figures. samples maps a
    sample number to what read_sample gives."""
    points = {}
    for number, (results, _) in samples.items():
        for result in results:
            if result.run.name.startswith(POINT):
                points.setdefault(result.run.name, {})[number] = result.swing * 1e3
    return points, {number: figures for number, (_, figures) in samples.items()}


def report(points, figures, limits):
    """The lines that main prints."""
    lines = ["point     samples  mean (mV)  sigma (mV)  least (mV)  greatest (mV)"]
    for name in sorted(points, key=lambda name: int(name[len(POINT):])):
        values = np.array(list(points[name].values()))
        sigma = values.std(ddof=1) if len(values) > 1 else float("nan")
        lines.append(f"{name:<9} {len(values):>7}  {values.mean():9.2f}  {sigma:10.2f}  {values.min():10.2f}  "
                     f"{values.max():13.2f}")
    low = min(figures, key=lambda number: figures[number]["swing_min_mv"])
    high = max(figures, key=lambda number: figures[number]["swing_max_mv"])
    lines.append(f"least swing_min_mv {figures[low]['swing_min_mv']:.2f} mV in sample {low}, "
                 f"{figures[low]['swing_min_mv'] - limits[0]:.2f} mV above {limits[0]:g} mV")
    lines.append(f"greatest swing_max_mv {figures[high]['swing_max_mv']:.2f} mV in sample {high}, "
                 f"{limits[1] - figures[high]['swing_max_mv']:.2f} mV below {limits[1]:g} mV")
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: swing_spread.py FOLDER", file=sys.stderr)
        return 2
    try:
        limits = read_limits()
        samples = {number: read_sample(path) for number, path in sample_folders(argv[0])}
    except BenchError as error:
        print(f"swing spread fails: {error}", file=sys.stderr)
        return 1
    points, figures = spread(samples)
    print("\n".join(report(points, figures, limits)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
