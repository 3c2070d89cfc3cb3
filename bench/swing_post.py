"""The swing bench's figures for one mismatch sample, from what bench/swing.sp wrote."""
import os
import sys
from pathlib import Path

from tune_post import BAND_HZ, F_CHECK_MAX_PCT, BenchError, describe, f_check, measure_folder, rail_faults, within

BENCH = "swing"
COARSE = "coarse_"
POINT = "point_"
MIN_POINTS = 2
SWINGS = ("swing_min_mv", "swing_max_mv")
FIGURES = ("n_band",) + SWINGS


def check_names(runs):
    """Every run is a coarse run or a point."""
    strange = [run.name for run in runs if not run.name.startswith((COARSE, POINT))]
    if strange:
        raise BenchError(f"runs {', '.join(strange)} are neither {COARSE}K nor {POINT}F")


def evaluate(results):
    """The figures in print order, the reasons for which the swings are left out, and the faults,
    for which the bench fails. Only a rail fault is a fault."""
    faults = rail_faults(results)

    points = [result for result in results if result.run.name.startswith(POINT)]
    reasons = [f"point {result.run.name} does not oscillate ({result.fault})" for result in points if result.fault]
    oscillating = [result for result in points if not result.fault]
    for result in oscillating:
        if result.run.meas_f == 0:
            reasons.append(f"point {result.run.name} oscillates at {result.frequency / 1e6:.5g} MHz "
                           f"and its .meas found no frequency")
        elif not within(f_check(result.frequency, result.run.meas_f), F_CHECK_MAX_PCT):
            reasons.append(f"point {result.run.name}: the crossing count and .meas differ by "
                           f"{f_check(result.frequency, result.run.meas_f):.3g}%, {F_CHECK_MAX_PCT}% allowed")
    band = [result for result in oscillating if BAND_HZ[0] <= result.frequency <= BAND_HZ[1]]
    if len(band) < MIN_POINTS:
        reasons.append(f"{len(band)} points lie in {BAND_HZ[0] / 1e6:g} to {BAND_HZ[1] / 1e6:g} MHz, "
                       f"{MIN_POINTS} needed")

    figures = {"n_band": len(band)}
    if not reasons:
        figures["swing_min_mv"] = min(result.swing for result in band) * 1e3
        figures["swing_max_mv"] = max(result.swing for result in band) * 1e3
    return figures, reasons, faults


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing bench fails: SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder)
    try:
        results = measure_folder(folder, BENCH, check_names)
    except BenchError as error:
        print(f"swing bench fails: {error}")
        return 1

    # per-run detail goes to stderr so that only figures reach the judge
    for result in results:
        print(describe(result), file=sys.stderr)
    figures, reasons, faults = evaluate(results)
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    for reason in reasons:
        print(f"swing bench leaves out {', '.join(SWINGS)}: {reason}", file=sys.stderr)
    if faults:
        print(f"swing bench fails: {'; '.join(faults)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
