import argparse
import csv
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "vco"))

import sizing  # noqa: E402
import tune_post  # noqa: E402

RUN = ROOT / "build" / "signoff" / "vco"
OUT = Path(__file__).resolve().parent / "params.va"

# the fit takes these corners and the coarse pass's VC points from 0.5 V in 0.5 V steps; the model bench
# checks the VC points between them, and fs_cold_high is left to the model bench alone
FIT_CORNERS = ("tt", "ss_hot_low", "ff_cold_high", "sf_hot_low")
FIT_VC = (0.5, 1.0, 1.5, 2.0, 2.5)
KIT = {"dvthn": "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5", "u0n": "sw_u0_sky130_fd_pr__nfet_g5v0d10v5",
       "dvthp": "sw_vth0_sky130_fd_pr__pfet_g5v0d10v5", "u0p": "sw_u0_sky130_fd_pr__pfet_g5v0d10v5"}
NOMINAL_CA = 2e-15
# the reference reaches IBIAS at about 1 V through this resistance
RBIAS = 500e3
# the frequency's excess over its final value that the start-up's fit reads, at least this much
EXCESS = 0.012
FREQUENCY = ("f_off", "at", "kv", "mexp", "vt0", "tcv", "vs", "bp", "wc", "cp", "vq")
START = (9.5e6, 0.0, 20e6, 1.5, 1.0, -2e-3, 0.1, 0.0, 0.78, 0.0, 2.0)
LOWER = (1e6, -0.02, 1e6, 0.0, 0.3, -0.01, 0.02, -20.0, 0.3, -5.0, 0.2)
UPPER = (30e6, 0.02, 100e6, 4.0, 2.0, 0.01, 0.5, 20.0, 1.0, 5.0, 50.0)


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float
    dvthn: float
    u0n: float
    dvthp: float
    u0p: float
    cam: float


def kit_corner(corner, folder=None):
    """The kit's corner parameters that the model reads, at corner_factor = 1."""
    folder = Path(folder or sizing.kit_folder()) / "continuous"
    try:
        fets = (folder / f"parameters_fet_{corner.process}.spice").read_text()
        caps = (folder / f"parameters_cap_{corner.cap}.spice").read_text()
    except OSError as error:
        raise FitError(str(error)) from None
    try:
        values = {key: sizing.kit_parameter(fets, name) for key, name in KIT.items()}
        values["cam"] = sizing.kit_parameter(caps, "sw_cap_mim_ca")
    except sizing.SizingError as error:
        raise FitError(f"{corner.name}: {error}") from None
    return Corner(corner.name, corner.temp, corner.vdd, **values)


def frequency(p, corner, vc):
    """The model's final frequency, as vco.va computes it."""
    f_off, at, kv, mexp, vt0, tcv, vs, bp, wc, cp, vq = p[:11]
    kp = p[11]
    temp = corner.temp
    drive = vs * np.logaddexp(0.0, (vc - (vt0 + corner.dvthn + tcv * (temp - 27.0))) / vs)
    rise = kv * corner.u0n * ((temp + 273.15) / 300.15) ** -mexp * drive / (1.0 + drive / vq)
    return ((f_off * (1.0 + at * (temp - 27.0)) + rise) * (1.0 + bp * corner.dvthp) * (1.0 + cp * (corner.u0p - 1.0))
            * (1.0 + kp * (corner.vdd - 3.3)) / (1.0 + wc * (corner.cam / NOMINAL_CA - 1.0)))


def read_values(path):
    """spec/values.csv of a run as {(row, where): value}."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise FitError(str(error)) from None
    try:
        return {(row["row"], row["where"]): float(row["value"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise FitError(f"{path}: not a table of row, where and value") from None


def coarse_points(results):
    """{vc: result} of the coarse runs that oscillate."""
    return {round(result.run.vc, 6): result for result in results
            if result.run.name.startswith("coarse_") and not result.fault}


def fit_frequency(points, kp):
    """The frequency parameters from {(corner, vc): Hz}, each residual the log of the ratio."""
    def residuals(free):
        return [np.log(frequency([*free, kp], corner, vc) / measured) for (corner, vc), measured in points.items()]

    solution = least_squares(residuals, START, bounds=(LOWER, UPPER))
    if not solution.success:
        raise FitError(f"the frequency fit did not converge: {solution.message}")
    return dict(zip(FREQUENCY, solution.x)), float(np.sqrt(np.mean(np.square(solution.fun))))


def start_up(waveform, final_frequency):
    """The excess of the frequency over its final value and its time constant, from the cycles of one run
    started from EN: ln(f / f_final - 1) against time, over the cycles with more than EXCESS."""
    cycles = tune_post.find_cycles(waveform["time"], waveform["v(outp)"] - waveform["v(outn)"])
    excess = cycles.frequency / final_frequency - 1
    keep = excess > EXCESS
    if keep.sum() < 3:
        raise FitError(f"{keep.sum()} cycles run more than {EXCESS:.1%} fast, 3 needed for the start-up's fit")
    # each cycle's mean frequency belongs to its middle
    middle = (cycles.start + cycles.stop)[keep] / 2
    slope, intercept = np.polyfit(middle, np.log(excess[keep]), 1)
    if slope >= 0:
        raise FitError("the start-up's excess frequency does not decay")
    tau = -1 / slope
    first = cycles.start[keep][0]
    return float(np.exp(intercept - first / tau)), float(tau)


def linear(rows, values):
    """Least-squares coefficients of values against the columns of rows."""
    solution, *_ = np.linalg.lstsq(np.asarray(rows, float), np.asarray(values, float), rcond=None)
    return solution


def fit(run=RUN, limits=sizing.LIMITS):
    corners = {corner.name: corner for corner in sizing.read_corners(limits)}
    missing = [name for name in FIT_CORNERS if name not in corners]
    if missing:
        raise FitError(f"{limits}: no corner {', '.join(missing)}")
    values = read_values(Path(run) / "spec" / "values.csv")
    kit = {name: kit_corner(corners[name]) for name in FIT_CORNERS}

    points, coarse, bands = {}, {}, {}
    for name in FIT_CORNERS:
        folder = Path(run) / "spec" / "tune" / name
        try:
            results = tune_post.measure_folder(folder)
        except tune_post.BenchError as error:
            raise FitError(str(error)) from None
        coarse[name] = coarse_points(results)
        for vc in FIT_VC:
            if vc not in coarse[name]:
                raise FitError(f"{folder}: no oscillating coarse run at VC = {vc} V")
            points[kit[name], vc] = coarse[name][vc].frequency
        bands[name] = [result for result in results if result.run.name in ("band_1", "band_7")]
        if len(bands[name]) != 2 or any(result.settle is None for result in bands[name]):
            raise FitError(f"{folder}: the first and last in-band runs do not both settle")

    pushing = [values.get(("supply_pushing", name)) for name in FIT_CORNERS]
    if None in pushing:
        raise FitError("values.csv has no supply_pushing figure at every fitted corner")
    kp = float(np.mean(pushing)) / 100
    found, rms = fit_frequency(points, kp)
    found["kp"] = kp

    # start-up from tt's last in-band run, the settling time by the corner's kit and temperature
    tt_band = next(result for result in bands["tt"] if result.run.name == "band_7")
    waveform = tune_post.read_waveform(Path(run) / "spec" / "tune" / "tt" / tt_band.run.file)
    found["fa"], found["tau"] = start_up(waveform, tt_band.frequency)
    rows = [[1.0, kit[name].temp - 27.0, kit[name].dvthn, kit[name].dvthp] for name in FIT_CORNERS]
    settles = [np.mean([result.settle for result in bands[name]]) for name in FIT_CORNERS]
    found.update(zip(("ts0", "tst", "tsn", "tsp"), linear(rows, settles)))

    # swing and supply current over the coarse runs in and near the band
    rows, swings, currents, current_rows = [], [], [], []
    for name in FIT_CORNERS:
        corner = kit[name]
        for result in coarse[name].values():
            current_rows.append([1.0, result.frequency, corner.temp - 27.0])
            currents.append(result.current)
            if 12e6 <= result.frequency <= 30e6:
                rows.append([1.0, result.frequency - 20e6, corner.temp - 27.0, corner.dvthn, corner.dvthp])
                swings.append(result.swing)
    found.update(zip(("sw0", "swf", "swt", "swn", "swp"), linear(rows, swings)))
    found.update(zip(("i0", "if1", "it"), linear(current_rows, currents)))

    # common mode over tt's band runs
    centres = []
    for result in bands["tt"]:
        waveform = tune_post.read_waveform(Path(run) / "spec" / "tune" / "tt" / result.run.file)
        window = waveform["time"] >= result.run.window
        centres.append(np.mean((waveform["v(outp)"][window] + waveform["v(outn)"][window]) / 2))
    found["vcm"] = float(np.mean(centres))

    # power-down current: a floor and the nMOS leak
    off = {name: values.get(("powerdown_current", name)) for name in FIT_CORNERS}
    if None in off.values():
        raise FitError("values.csv has no powerdown_current figure at every fitted corner")

    def leak(p):
        floor, scale, slope, heat = p
        return [np.log((floor + scale * np.exp(-kit[name].dvthn / slope + (kit[name].temp - 27.0) / heat))
                       / (off[name] * 1e-9)) for name in FIT_CORNERS]

    solution = least_squares(leak, (1.8e-9, 1e-11, 0.02, 20.0),
                             bounds=((0.0, 0.0, 1e-3, 1.0), (1e-6, 1e-6, 0.2, 200.0)))
    found.update(zip(("ioff0", "ioff1", "nleak", "tleak"), solution.x))
    found["rbias"] = RBIAS
    return found, rms


def commit(folder):
    """The commit of the checkout that holds the run's folder."""
    run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else "unknown"


def render(found, rms, run):
    lines = [f"// generated by vco/model/fit.py from the sign-off run of commit {commit(run)}; run make fit-model",
             f"// fitted at {', '.join(FIT_CORNERS)}, on the tune bench's coarse runs at VC = "
             f"{', '.join(f'{vc:g}' for vc in FIT_VC)} V, frequency rms {rms * 100:.2f}%",
             "// not fitted: fs_cold_high and every other VC point"]
    lines += [f"parameter real {name} = {value:.6g};" for name, value in found.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fits the VCO model's parameters to a sign-off run")
    parser.add_argument("--run", type=Path, default=RUN, help="signoff's folder of the run (build/signoff/vco)")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        found, rms = fit(args.run)
    except (FitError, sizing.SizingError, tune_post.BenchError) as error:
        print(f"fit-model: {error}", file=sys.stderr)
        return 2
    args.out.write_text(render(found, rms, args.run))
    print(f"frequency rms {rms * 100:.2f}% over {len(FIT_CORNERS) * len(FIT_VC)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
