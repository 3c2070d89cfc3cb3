import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rails import rail_fault

KEYS = ("run", "vc", "file", "window", "end", "edge", "start", "meas_f", "ibias_low", "ibias_high", "vdd")
COLUMNS = ("time", "v(outp)", "v(outn)", "i(vdd)", "v(xdut.vbn)")
SIZING = Path(__file__).resolve().parent.parent / "vco" / "sizing.toml"

HYSTERESIS = 10e-3
MIN_CYCLES = 5
MIN_SWING = 50e-3
PERIOD_SPREAD = 0.20
BAND_HZ = (16e6, 24e6)
SPAN_MHZ = 8.0
MIN_BAND_RUNS = 5
TARGET_HZ = 20e6
F_CHECK_MAX_PCT = 0.5
SETTLE_FREQUENCY = 0.01
SETTLE_SWING = 0.10
SETTLE_MARGIN = 0.2e-6
TIMED_LEAD = 4e-6

# a limit that passes when met exactly must not fail on the last bit of a division
ROUNDING = 1e-9


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    vc: float
    file: str
    window: float
    end: float
    edge: float | None
    start: bool
    meas_f: float
    ibias_low: float
    ibias_high: float
    vdd: float


@dataclass(frozen=True)
class Cycles:
    start: np.ndarray
    stop: np.ndarray
    swing: np.ndarray

    def __len__(self):
        return len(self.start)

    @property
    def period(self):
        return self.stop - self.start

    @property
    def frequency(self):
        return 1 / self.period

    def between(self, begin, finish):
        keep = (self.start >= begin) & (self.stop <= finish)
        return Cycles(self.start[keep], self.stop[keep], self.swing[keep])


@dataclass
class Result:
    run: Run
    fault: str
    frequency: float = math.nan
    swing: float = math.nan
    current: float = math.nan
    vbn: float = math.nan
    settle: float | None = None
    drift: float | None = None
    settle_fault: str = ""


def within(value, limit):
    return value <= limit * (1 + ROUNDING)


def parse_number(key, text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {key} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {key} {text!r} is not a finite number")
    return value


def parse_fields(line, bench, keys, where):
    """The values of one `BENCH:` line of run.log by key, which must come as keys in that order, with a run
    name of letters, digits and _ and a file."""
    fields = line.strip().split(" ")
    pairs = [field.partition("=") for field in fields[1:]]
    if fields[0] != f"{bench}:" or tuple(key for key, _, _ in pairs) != keys or not all(mark for _, mark, _ in pairs):
        raise BenchError(f"{where}: {bench} line does not read as {' '.join(keys)} in that order")
    text = {key: value for key, _, value in pairs}
    if not re.fullmatch(r"[A-Za-z0-9_]+", text["run"]) or not text["file"]:
        raise BenchError(f"{where}: run {text['run']!r} has no name of letters, digits and _, or no file")
    return text


def read_lines(path, bench, parse):
    """parse applied to every `BENCH:` line of the file at path, with its place for messages."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    runs = [parse(line, f"{path.name} line {number}")
            for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
            if line.strip().startswith(f"{bench}:")]
    if not runs:
        raise BenchError(f"{path}: no {bench}: lines")
    return runs


def parse_tune_line(line, where="run.log", bench="tune"):
    """The Run that one `tune:` line of run.log describes; the swing and pushing benches write their
    runs in the same form under their own names."""
    fields = line.strip().split(" ")
    pairs = [field.partition("=") for field in fields[1:]]
    if fields[0] != f"{bench}:" or tuple(key for key, _, _ in pairs) != KEYS or not all(mark for _, mark, _ in pairs):
        raise BenchError(f"{where}: {bench} line does not read as {' '.join(KEYS)} in that order")
    text = {key: value for key, _, value in pairs}

    if not re.fullmatch(r"[A-Za-z0-9_]+", text["run"]):
        raise BenchError(f"{where}: run name {text['run']!r} is not letters, digits and _")
    if not text["file"]:
        raise BenchError(f"{where}: run {text['run']} names no file")
    numbers = {key: parse_number(key, text[key], where)
               for key in ("vc", "window", "end", "start", "meas_f", "ibias_low", "ibias_high", "vdd")}
    if numbers["start"] not in (0, 1):
        raise BenchError(f"{where}: start {text['start']!r} is neither 0 nor 1")
    edge = None if text["edge"] == "none" else parse_number("edge", text["edge"], where)

    if not 0 <= numbers["window"] < numbers["end"]:
        raise BenchError(f"{where}: window {text['window']} s does not lie before end {text['end']} s")
    if numbers["meas_f"] < 0:
        raise BenchError(f"{where}: meas_f {text['meas_f']} is negative")
    # the final values of a timed run are only final if the window starts well after EN
    if edge is not None and numbers["window"] - edge < TIMED_LEAD * (1 - ROUNDING):
        raise BenchError(f"{where}: run {text['run']} has its window {(numbers['window'] - edge) * 1e6:.3g} us "
                         f"after EN, {TIMED_LEAD * 1e6:.0f} us needed")

    if numbers["vdd"] <= 0:
        raise BenchError(f"{where}: vdd {text['vdd']} is not a supply")
    return Run(text["run"], numbers["vc"], text["file"], numbers["window"], numbers["end"], edge,
               numbers["start"] == 1, numbers["meas_f"], numbers["ibias_low"], numbers["ibias_high"], numbers["vdd"])


def read_runs(path, bench="tune"):
    """Every run that run.log announces, in the order of the log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    runs = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.strip().startswith(f"{bench}:"):
            runs.append(parse_tune_line(line, f"{path.name} line {number}", bench))
    if not runs:
        raise BenchError(f"{path}: no {bench}: lines")
    names = [run.name for run in runs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError(f"{path}: run names repeated: {', '.join(repeated)}")
    return runs


def read_waveform(path, columns=COLUMNS):
    """The columns of a wrdata file that the bench needs, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    names = [name.lower() for name in lines[0].split()] if lines else []
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} in the header")
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two time points")

    try:
        table = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise BenchError(f"{path}: not a wrdata table ({str(error).splitlines()[0]})") from None
    if table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape[1]} columns of numbers under {len(names)} names")
    if not np.isfinite(table).all():
        row = np.flatnonzero(~np.isfinite(table).all(axis=1))[0]
        raise BenchError(f"{path}: a value that is not finite in data row {row + 1}")

    waveform = {name: table[:, names.index(name)] for name in columns}
    if np.any(np.diff(waveform["time"]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return waveform


def check_end(name, time, end):
    """Fails when run name's waveform stops short of end."""
    if time[-1] < end * (1 - 1e-6):
        raise BenchError(f"run {name}: the waveform ends at {time[-1] * 1e6:.4g} us, short of {end * 1e6:.4g} us")


def rising_crossings(time, d, hysteresis=HYSTERESIS):
    """Times at which d rises through zero, each counted once d has been below -hysteresis and then above +hysteresis."""
    time = np.asarray(time, float)
    d = np.asarray(d, float)
    marks = np.flatnonzero((d < -hysteresis) | (d > hysteresis))
    high = d[marks] > hysteresis
    rises = marks[1:][high[1:] & ~high[:-1]]

    # the zero of a rise is the last upward step through zero before d clears the band
    upward = np.flatnonzero((d[:-1] <= 0) & (d[1:] > 0))
    index = upward[np.searchsorted(upward, rises) - 1]
    return time[index] - d[index] * (time[index + 1] - time[index]) / (d[index + 1] - d[index])


def find_cycles(time, d):
    """Cycles between consecutive rising crossings, with the peak-to-peak of d over each."""
    time = np.asarray(time, float)
    d = np.asarray(d, float)
    crossings = rising_crossings(time, d)
    if len(crossings) < 2:
        empty = np.empty(0)
        return Cycles(empty, empty, empty)

    bounds = np.minimum(np.searchsorted(time, crossings, side="right"), len(d) - 1)
    highest = np.maximum.reduceat(d, bounds)[:-1]
    lowest = np.minimum.reduceat(d, bounds)[:-1]
    swing = np.maximum(highest, 0) - np.minimum(lowest, 0)
    return Cycles(crossings[:-1], crossings[1:], swing)


def oscillation_fault(cycles):
    """Why the cycles of a window do not make an oscillation, or an empty string when they do."""
    if len(cycles) < MIN_CYCLES:
        return f"{len(cycles)} full cycles in the window, {MIN_CYCLES} needed"
    small = cycles.swing <= MIN_SWING
    if small.any():
        return (f"{small.sum()} cycles with a swing of {MIN_SWING * 1e3:.0f} mV or less, "
                f"the least {cycles.swing.min() * 1e3:.1f} mV")
    median = np.median(cycles.period)
    spread = np.abs(cycles.period / median - 1).max()
    if spread > PERIOD_SPREAD:
        return f"irregular crossings, a period {spread * 100:.0f}% from the median"
    return ""


def count_frequency(cycles):
    """Full cycles over the time from the first to the last crossing, in Hz."""
    return len(cycles) / (cycles.stop[-1] - cycles.start[0])


def mean_current(time, current, begin, finish):
    """Time average of current (or of any waveform) from begin to finish, trapezoidal."""
    inside = (time > begin) & (time < finish)
    points = np.concatenate(([begin], time[inside], [finish]))
    return np.trapezoid(np.interp(points, time, current), points) / (finish - begin)


def settling_time(cycles, edge, window, end):
    """Seconds from edge to the start of the earliest cycle after which every cycle up to end holds
    1% of the final frequency and 10% of the final swing, or None when the last cycle does not."""
    final = cycles.between(window, end)
    after = cycles.between(edge, end)
    frequency = final.frequency.mean()
    swing = final.swing.mean()
    settled = (within(np.abs(after.frequency / frequency - 1), SETTLE_FREQUENCY)
               & within(np.abs(after.swing / swing - 1), SETTLE_SWING))
    outside = np.flatnonzero(~settled)
    first = outside[-1] + 1 if len(outside) else 0
    if first == len(after):
        return None
    return after.start[first] - edge


def settle_drift(final):
    """Difference of the mean frequency of the first and second halves of the window's cycles,
    in percent of the final frequency."""
    half = len(final) // 2
    frequency = final.frequency
    return abs(frequency[:half].mean() - frequency[-half:].mean()) / frequency.mean() * 100


def measure_run(run, waveform):
    """The Result of one run from its waveform columns."""
    time = waveform["time"]
    if time[-1] < run.end * (1 - 1e-6) or time[0] > run.window:
        raise BenchError(f"run {run.name}: the waveform spans {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
                         f"short of the window {run.window * 1e6:.4g} to {run.end * 1e6:.4g} us")
    cycles = find_cycles(time, waveform["v(outp)"] - waveform["v(outn)"])
    final = cycles.between(run.window, run.end)
    result = Result(run, oscillation_fault(final))

    if not result.fault:
        result.frequency = count_frequency(final)
        result.swing = final.swing.mean()
        result.current = mean_current(time, -waveform["i(vdd)"], final.start[0], final.stop[-1])
        result.vbn = mean_current(time, waveform["v(xdut.vbn)"], final.start[0], final.stop[-1])

    # settling
    if run.edge is None:
        return result
    if result.fault:
        result.settle_fault = f"does not oscillate in its window ({result.fault})"
        return result
    result.settle = settling_time(cycles, run.edge, run.window, run.end)
    result.drift = settle_drift(final)
    if result.settle is None:
        result.settle_fault = "never settles, its last cycle is outside 1% or 10% of the final values"
    elif result.settle + run.edge > run.window - SETTLE_MARGIN:
        result.settle_fault = (f"settles {result.settle * 1e6:.4g} us after EN, less than "
                               f"{SETTLE_MARGIN * 1e6:.1f} us before its window {(run.window - run.edge) * 1e6:.4g} us after EN")
    return result


def measure_folder(folder, bench="tune", check=None):
    """The Result of every run that the bench's run.log in folder announces; check, where given, is
    called on the runs before their waveforms are read."""
    runs = read_runs(Path(folder) / "run.log", bench)
    if check:
        check(runs)
    return [measure_run(run, read_waveform(Path(folder) / run.file)) for run in runs]


def rail_faults(results):
    """A line for each run whose reference pin left the rails while EN was low."""
    faults = []
    for result in results:
        for level in (result.run.ibias_low, result.run.ibias_high):
            fault = rail_fault(level, result.run.vdd)
            if fault:
                faults.append(f"run {result.run.name}: {fault}")
                break
    return faults


def line_inl(vc, f_mhz):
    """Largest residual of f from its least-squares line against vc, in percent of the 8 MHz span."""
    vc = np.asarray(vc, float)
    f_mhz = np.asarray(f_mhz, float)
    if len(vc) < MIN_BAND_RUNS:
        raise BenchError(f"{len(vc)} in-band runs, {MIN_BAND_RUNS} needed for the line fit")
    if np.ptp(vc) == 0:
        raise BenchError("every in-band run is at the same vc")
    slope, offset = np.polyfit(vc, f_mhz, 1)
    return np.abs(f_mhz - (slope * vc + offset)).max() / SPAN_MHZ * 100


def current_at(points, target=TARGET_HZ):
    """Current at target, interpolated in frequency between the closest (frequency, current) points
    on either side."""
    below = [point for point in points if point[0] <= target]
    above = [point for point in points if point[0] >= target]
    if not below or not above:
        raise BenchError(f"{target / 1e6:g} MHz is not bracketed by the oscillating runs")
    low = max(below, key=lambda point: point[0])
    high = min(above, key=lambda point: point[0])
    if high[0] == low[0]:
        return low[1]
    return low[1] + (high[1] - low[1]) * (target - low[0]) / (high[0] - low[0])


def f_check(f_count, meas_f):
    return abs(f_count - meas_f) / meas_f * 100


FIGURES = ("f_low_mhz", "f_high_mhz", "n_band", "swing_min_mv", "swing_max_mv", "inl_pct", "idd_20mhz_ua",
           "f_check_pct", "t_settle_us", "settle_drift_pct", "vbn_headroom_mv")
FREQUENCIES = ("f_low_mhz", "f_high_mhz")


@dataclass(frozen=True)
class Miss:
    """A condition of the bench that the circuit misses, and the figures that depend on it."""
    reason: str
    leaves_out: tuple

    def line(self):
        return f"tune bench leaves out {', '.join(self.leaves_out) or 'nothing'}: {self.reason}"


def read_ceiling(corner, path=SIZING):
    """The chain's ceiling for VBN at a corner, from the sizing's hand analysis, or None where the
    sizing has none for that corner."""
    try:
        value = tomllib.loads(Path(path).read_text())["ceiling"][corner]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from None
    except (KeyError, TypeError):
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{path}: the ceiling at {corner} is {value!r}, not a voltage")
    return float(value)


def evaluate(results, ceiling=None):
    """The figures in print order, the misses (each leaving out the figures that depend on it), and the
    faults, for which the bench fails. Only a rail fault is a fault: a missed condition of the circuit
    leaves its figures out, and signoff fails the rows that miss a figure. ceiling is the corner's
    highest VBN, against which the highest in-band run's VBN is read."""
    figures = {}
    misses = []
    faults = []
    oscillating = [result for result in results if not result.fault]
    band = [result for result in oscillating if BAND_HZ[0] <= result.frequency <= BAND_HZ[1]]

    faults += rail_faults(results)

    # range; with nothing oscillating f_high_mhz is 0, so that both tuning rows fail
    if oscillating:
        figures["f_low_mhz"] = min(result.frequency for result in oscillating) / 1e6
        figures["f_high_mhz"] = max(result.frequency for result in oscillating) / 1e6
    else:
        figures["f_high_mhz"] = 0.0
        misses.append(Miss("no run oscillates", ("f_low_mhz",)))
    figures["n_band"] = len(band)

    # start-up of the coarse ends: a dead end leaves out the range figure of its side
    starts = [result for result in results if result.run.start]
    if oscillating and starts:
        low = min(result.run.vc for result in starts)
        high = max(result.run.vc for result in starts)
        for result in starts:
            if result.fault:
                ends = tuple(name for name, vc in (("f_low_mhz", low), ("f_high_mhz", high)) if result.run.vc == vc)
                misses.append(Miss(f"run {result.run.name} at vc {result.run.vc:g} V must start and does not "
                                   f"({result.fault})", ends))

    # in-band swing and linearity
    if band:
        figures["swing_min_mv"] = min(result.swing for result in band) * 1e3
        figures["swing_max_mv"] = max(result.swing for result in band) * 1e3
    try:
        figures["inl_pct"] = line_inl([result.run.vc for result in band], [result.frequency / 1e6 for result in band])
    except BenchError as error:
        misses.append(Miss(str(error), ("inl_pct",)))

    # supply current
    if oscillating:
        try:
            figures["idd_20mhz_ua"] = current_at([(result.frequency, result.current) for result in oscillating]) * 1e6
        except BenchError as error:
            misses.append(Miss(str(error), ("idd_20mhz_ua",)))
    else:
        misses.append(Miss("no run oscillates, so no current is read at 20 MHz", ("idd_20mhz_ua",)))

    # count against .meas
    checks = []
    for result in oscillating:
        if result.run.meas_f == 0:
            misses.append(Miss(f"run {result.run.name} oscillates at {result.frequency / 1e6:.4g} MHz "
                               f"and its .meas found no frequency", FREQUENCIES))
        else:
            checks.append(f_check(result.frequency, result.run.meas_f))
    if checks:
        figures["f_check_pct"] = max(checks)
        if not within(figures["f_check_pct"], F_CHECK_MAX_PCT):
            misses.append(Miss(f"the crossing count and .meas differ by {figures['f_check_pct']:.3g}%, "
                               f"{F_CHECK_MAX_PCT}% allowed", FREQUENCIES))

    # start-up timing
    timed = [result for result in results if result.run.edge is not None]
    if not timed:
        misses.append(Miss("no timed run", ("t_settle_us",)))
    misses += [Miss(f"run {result.run.name} {result.settle_fault}", ("t_settle_us",))
               for result in timed if result.settle_fault]
    if timed and all(result.settle is not None for result in timed):
        figures["t_settle_us"] = max(result.settle for result in timed) * 1e6
    drifts = [result.drift for result in timed if result.drift is not None]
    if drifts:
        figures["settle_drift_pct"] = max(drifts)

    # vbn's headroom at the highest in-band run
    if ceiling is None:
        misses.append(Miss("the sizing gives no ceiling at this corner", ("vbn_headroom_mv",)))
    elif band:
        figures["vbn_headroom_mv"] = (ceiling - max(band, key=lambda result: result.frequency).vbn) * 1e3
    else:
        misses.append(Miss("no run lies in the band", ("vbn_headroom_mv",)))

    left_out = {name for miss in misses for name in miss.leaves_out}
    figures = {name: figures[name] for name in FIGURES if name in figures and name not in left_out}
    return figures, misses, faults


def describe(result):
    run = result.run
    if result.fault:
        return f"{run.name}: vc {run.vc:g} V, no oscillation, {result.fault}"
    text = (f"{run.name}: vc {run.vc:g} V, {result.frequency / 1e6:.5g} MHz, {result.swing * 1e3:.4g} mV, "
            f"{result.current * 1e6:.4g} uA, vbn {result.vbn:.4g} V")
    if result.settle is not None:
        text += f", settles in {result.settle * 1e6:.4g} us"
    return text


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tune bench fails: SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder)

    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("tune bench fails: SIGNOFF_CORNER is not set")
        return 1
    try:
        results = measure_folder(folder)
        ceiling = read_ceiling(corner)
    except BenchError as error:
        print(f"tune bench fails: {error}")
        return 1

    # per-run detail goes to stderr so that only figures reach the judge
    for result in results:
        print(describe(result), file=sys.stderr)
    figures, misses, faults = evaluate(results, ceiling)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for miss in misses:
        print(miss.line(), file=sys.stderr)
    if faults:
        print(f"tune bench fails: {'; '.join(faults)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
