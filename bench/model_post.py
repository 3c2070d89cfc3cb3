import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tune_post import (BenchError, check_end, count_frequency, find_cycles, oscillation_fault, parse_fields, parse_number, read_lines,
                       read_waveform, settling_time)

KEYS = ("run", "vc", "file", "edge", "window", "end")
COLUMNS = ("time", "v(outp)", "v(outn)", "v(moutp)", "v(moutn)")
SIDES = {"block": ("v(outp)", "v(outn)"), "model": ("v(moutp)", "v(moutn)")}


@dataclass(frozen=True)
class Run:
    name: str
    vc: float
    file: str
    edge: float
    window: float
    end: float


@dataclass(frozen=True)
class Side:
    frequency: float
    settle: float


def parse_line(line, where):
    text = parse_fields(line, "model", KEYS, where)
    numbers = {key: parse_number(key, text[key], where) for key in ("vc", "edge", "window", "end")}
    if not 0 <= numbers["edge"] < numbers["window"] < numbers["end"]:
        raise BenchError(f"{where}: edge, window and end of run {text['run']} are not in that order")
    return Run(text["run"], numbers["vc"], text["file"], numbers["edge"], numbers["window"], numbers["end"])


def read_runs(path):
    return read_lines(path, "model", parse_line)


def measure_side(run, waveform, side):
    """The frequency in the window and the settling time from EN of one side's differential output."""
    positive, negative = SIDES[side]
    cycles = find_cycles(waveform["time"], waveform[positive] - waveform[negative])
    final = cycles.between(run.window, run.end)
    fault = oscillation_fault(final)
    if fault:
        raise BenchError(f"run {run.name}: the {side} does not oscillate in its window ({fault})")
    settle = settling_time(cycles, run.edge, run.window, run.end)
    if settle is None:
        raise BenchError(f"run {run.name}: the {side} never settles")
    return Side(count_frequency(final), settle)


def errors(block, model):
    """Differences of the model from the block in percent of the block's: frequency, then settling time."""
    return (abs(model.frequency / block.frequency - 1) * 100, abs(model.settle / block.settle - 1) * 100)


def measure_folder(folder):
    folder = Path(folder)
    found = []
    for run in read_runs(folder / "run.log"):
        waveform = read_waveform(folder / run.file, COLUMNS)
        check_end(run.name, waveform["time"], run.end)
        found.append((run, measure_side(run, waveform, "block"), measure_side(run, waveform, "model")))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = measure_folder(folder)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    worst = [0.0, 0.0]
    for run, block, model in found:
        f_err, settle_err = errors(block, model)
        worst = [max(worst[0], f_err), max(worst[1], settle_err)]
        print(f"{run.name}: vc {run.vc:.4g} V, block {block.frequency / 1e6:.5g} MHz settles in {block.settle * 1e6:.4g} us, "
              f"model {model.frequency / 1e6:.5g} MHz settles in {model.settle * 1e6:.4g} us")
    if not all(math.isfinite(value) for value in worst):
        print("model bench: an error is not finite", file=sys.stderr)
        return 1
    print(f"model_f_err_pct = {worst[0]:.6g}")
    print(f"model_restart_err_pct = {worst[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
