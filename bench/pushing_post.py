"""The pushing bench's figure at one corner, from what bench/pushing.sp wrote."""
import os
import sys
from pathlib import Path

from tune_post import (F_CHECK_MAX_PCT, ROUNDING, TARGET_HZ, BenchError, describe, f_check, measure_folder,
                       rail_faults, within)

BENCH = "pushing"
SUPPLIES = ("supply_low", "supply_nominal", "supply_high")
COARSE = "coarse_"
SEEK = "seek"
# the run at the corner's supply must lie this close to 20 MHz
TARGET_TOLERANCE = 0.01
STEP = 0.1
RANGE = (2.8, 3.6)
# the printed supplies carry six digits
SUPPLY_DIGITS = 1e-5


def check_runs(runs):
    """The runs are coarse runs, the seek and the three supply runs in order, or the supply runs are
    all missing because the coarse pass did not bracket 20 MHz; the supplies are the corner's and
    0.1 V on either side within the range."""
    names = [run.name for run in runs]
    strange = [name for name in names if not (name.startswith(COARSE) or name in (SEEK,) + SUPPLIES)]
    if strange:
        raise BenchError(f"runs {', '.join(strange)} are none of {COARSE}K, {SEEK} and {', '.join(SUPPLIES)}")
    supplies = [name for name in names if name in SUPPLIES]
    if supplies and tuple(supplies) != SUPPLIES:
        raise BenchError(f"supply runs {', '.join(supplies)}, where {', '.join(SUPPLIES)} were expected in that order")
    if supplies and SEEK not in names:
        raise BenchError("supply runs without a seek run")
    if not supplies:
        return

    by_name = {run.name: run for run in runs}
    low, nominal, high = (by_name[name].vdd for name in SUPPLIES)
    if len({by_name[name].vc for name in SUPPLIES}) != 1:
        raise BenchError("the three supply runs are not at one VC")
    expected = (max(nominal - STEP, RANGE[0]), min(nominal + STEP, RANGE[1]))
    for name, value, target in (("low", low, expected[0]), ("high", high, expected[1])):
        if abs(value - target) > SUPPLY_DIGITS * max(abs(target), 1):
            raise BenchError(f"the {name} supply is {value:g} V where {target:g} V was expected about "
                             f"{nominal:g} V")
    if high - low < STEP * (1 - ROUNDING):
        raise BenchError(f"the supplies {low:g} and {high:g} V are less than {STEP:g} V apart")


def evaluate(results):
    """The figures, the reasons for which push_pct_per_v is left out, and the faults, for which the
    bench fails. Only a rail fault is a fault. The signed change, which main prints on the error
    stream, is push_signed_pct_per_v."""
    faults = rail_faults(results)

    supplies = {result.run.name: result for result in results if result.run.name in SUPPLIES}
    if not supplies:
        return {}, [f"the coarse pass does not bracket {TARGET_HZ / 1e6:g} MHz, so no supply was stepped"], faults

    reasons = []
    for name in SUPPLIES:
        result = supplies[name]
        if result.fault:
            reasons.append(f"run {name} does not oscillate ({result.fault})")
        elif result.run.meas_f == 0:
            reasons.append(f"run {name} oscillates at {result.frequency / 1e6:.5g} MHz and its .meas found no frequency")
        elif not within(f_check(result.frequency, result.run.meas_f), F_CHECK_MAX_PCT):
            reasons.append(f"run {name}: the crossing count and .meas differ by "
                           f"{f_check(result.frequency, result.run.meas_f):.3g}%, {F_CHECK_MAX_PCT}% allowed")
    nominal = supplies["supply_nominal"]
    if not nominal.fault and not within(abs(nominal.frequency / TARGET_HZ - 1), TARGET_TOLERANCE):
        reasons.append(f"the run at the corner's supply lies at {nominal.frequency / 1e6:.5g} MHz, more than "
                       f"{TARGET_TOLERANCE * 100:g}% from {TARGET_HZ / 1e6:g} MHz")
    if reasons:
        return {}, reasons, faults

    low, high = supplies["supply_low"], supplies["supply_high"]
    signed = (high.frequency - low.frequency) / nominal.frequency / (high.run.vdd - low.run.vdd) * 100
    return {"push_pct_per_v": abs(signed), "push_signed_pct_per_v": signed}, [], faults


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pushing bench fails: SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder)
    try:
        results = measure_folder(folder, BENCH, check_runs)
    except BenchError as error:
        print(f"pushing bench fails: {error}")
        return 1

    # per-run detail goes to stderr so that only figures reach the judge
    for result in results:
        print(f"{describe(result)}, vdd {result.run.vdd:g} V", file=sys.stderr)
    figures, reasons, faults = evaluate(results)
    if "push_pct_per_v" in figures:
        print(f"push_pct_per_v = {figures['push_pct_per_v']:.6g}")
        print(f"push_signed_pct_per_v = {figures['push_signed_pct_per_v']:.6g}", file=sys.stderr)
    for reason in reasons:
        print(f"pushing bench leaves out push_pct_per_v: {reason}", file=sys.stderr)
    if faults:
        print(f"pushing bench fails: {'; '.join(faults)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
