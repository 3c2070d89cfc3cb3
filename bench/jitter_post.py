"""Period jitter of the jitter bench's transients, from the differential zero crossings of their written
waveforms, by the crossing code of the tune bench.

    python bench/jitter_post.py [FOLDER]

FOLDER (by default $SIGNOFF_DIR) holds run.log, whose `jitter:` lines bench/jitter.py writes, one for
each transient: the run with the noise sources at their densities (scale 1) and, where the bench ran
them, the same sources doubled (scale 2) and switched off (scale 0). The script prints the period
jitter of each run and, where the three were run, the ratio of the doubled run's jitter to the first
and of the run without sources to the first. It exits 1 when a file is missing or garbled, a run does
not oscillate regularly, has fewer than 200 periods after its settling time or lies off 20 MHz, or a
ratio lies outside its window.
"""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tune_post import BenchError, check_end, find_cycles, oscillation_fault, parse_fields, parse_number, read_lines, read_waveform

KEYS = ("run", "file", "vc", "scale", "settle", "end")
COLUMNS = ("time", "v(outp)", "v(outn)")
NAMES = {1.0: "noise", 2.0: "double", 0.0: "off"}

PERIODS = 200
TARGET_HZ = 20e6
# the jitter is taken at 20 MHz; the bench's search for VC stops within 1%, and the long run may drift
# a little from the short run that found it
F_TOLERANCE = 0.02
# doubling every source must raise the jitter by about 2, and the sources off must leave at most a fifth
DOUBLING = (1.5, 2.7)
FLOOR = 0.2


@dataclass(frozen=True)
class Run:
    name: str
    file: str
    vc: float
    scale: float
    settle: float
    end: float


def parse_line(line, where):
    """The Run that one `jitter:` line of run.log describes."""
    text = parse_fields(line, "jitter", KEYS, where)
    numbers = {key: parse_number(key, text[key], where) for key in ("vc", "scale", "settle", "end")}
    if numbers["scale"] not in NAMES or NAMES[numbers["scale"]] != text["run"]:
        raise BenchError(f"{where}: run {text['run']} has scale {text['scale']}; the runs are "
                         + ", ".join(f"{name} at {scale:g}" for scale, name in NAMES.items()))
    if not 0 < numbers["settle"] < numbers["end"]:
        raise BenchError(f"{where}: settling time {text['settle']} s does not lie before the end {text['end']} s")
    return Run(text["run"], text["file"], numbers["vc"], numbers["scale"], numbers["settle"], numbers["end"])


def read_runs(path):
    runs = read_lines(path, "jitter", parse_line)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a run is named twice")
    if "noise" not in names:
        raise BenchError(f"{path}: no run with the sources at their densities")
    if "double" in names and "off" not in names or "off" in names and "double" not in names:
        raise BenchError(f"{path}: the doubled run and the run without sources come together")
    return runs


def periods(run, waveform):
    """The periods between consecutive rising differential zero crossings after the run's settling time.
    A window that does not hold a regular oscillation of at least PERIODS periods fails."""
    time = waveform["time"]
    check_end(run.name, time, run.end)
    cycles = find_cycles(time, waveform["v(outp)"] - waveform["v(outn)"]).between(run.settle, run.end)
    fault = oscillation_fault(cycles)
    if fault:
        raise BenchError(f"run {run.name}: no regular oscillation after {run.settle * 1e6:.4g} us ({fault})")
    if len(cycles) < PERIODS:
        raise BenchError(f"run {run.name}: {len(cycles)} periods after {run.settle * 1e6:.4g} us, {PERIODS} needed")
    return cycles.period


def period_jitter(period):
    """The rms deviation of the periods from their mean, in seconds."""
    return float(np.std(period, ddof=1))


def evaluate(jitters, frequencies):
    """The figures to print and the faults, from each run's jitter and mean frequency by run name."""
    figures = {"period_jitter_ps": jitters["noise"] * 1e12, "jitter_f_mhz": frequencies["noise"] / 1e6}
    faults = [f"run {name} at {frequency / 1e6:.4f} MHz, more than {F_TOLERANCE * 100:g}% from 20 MHz"
              for name, frequency in frequencies.items() if abs(frequency / TARGET_HZ - 1) > F_TOLERANCE]
    if "double" in jitters:
        doubling = jitters["double"] / jitters["noise"]
        floor = jitters["off"] / jitters["noise"]
        figures.update(double_jitter_ps=jitters["double"] * 1e12, off_jitter_ps=jitters["off"] * 1e12,
                       doubling_ratio=doubling, floor_ratio=floor)
        if not DOUBLING[0] <= doubling <= DOUBLING[1]:
            faults.append(f"the doubled sources raise the jitter {doubling:.3f} times, outside {DOUBLING[0]} to {DOUBLING[1]}")
        if floor > FLOOR:
            faults.append(f"without sources the jitter is {floor:.3f} of the figure, more than {FLOOR}")
    return figures, faults


def measure(folder):
    folder = Path(folder)
    jitters, frequencies = {}, {}
    for run in read_runs(folder / "run.log"):
        period = periods(run, read_waveform(folder / run.file, COLUMNS))
        jitters[run.name] = period_jitter(period)
        frequencies[run.name] = 1 / period.mean()
        print(f"jitter {run.name}: {len(period)} periods from {run.settle * 1e6:.4g} us, "
              f"{frequencies[run.name] / 1e6:.4f} MHz, {jitters[run.name] * 1e12:.3f} ps rms")
    return evaluate(jitters, frequencies)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("jitter_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, faults = measure(folder)
    except BenchError as error:
        print(f"jitter_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for fault in faults:
        print(f"jitter_post: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
