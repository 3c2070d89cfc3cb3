import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import tune_post as tune
from tests.waves import VBN, columns, printed, settling_sine, sine, uneven_time, write_dat

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "tune_post.py"

PERIOD = 50e-9
CEILING = 2.5
RAILS = " ibias_low=-1e-15 ibias_high=2e-15 vdd=3.3"


def tune_line(name, vc, window, end, meas_f, edge=None, start=0, ibias=(-1e-15, 2e-15), vdd=3.3):
    edge_text = "none" if edge is None else f"{edge:.6e}"
    return (f"tune: run={name} vc={vc:.4f} file={name}.dat window={window:.6e} end={end:.6e} "
            f"edge={edge_text} start={start} meas_f={meas_f:.6e} ibias_low={ibias[0]:.6e} "
            f"ibias_high={ibias[1]:.6e} vdd={vdd:g}")


def quiet_run(*fields):
    """A Run whose reference pin sat at 0 V while EN was low."""
    return tune.Run(*fields, 0.0, 0.0, 3.3)


def window_cycles(time, d, window, end):
    return tune.find_cycles(time, d).between(window, end)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(SCRIPT.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# results for the figure tests

def result(name, vc, f_mhz, swing_mv=400.0, current_ua=180.0, meas_f=None, settle_us=None, start=False, fault="",
           ibias=(0.0, 0.0)):
    edge = None if settle_us is None else 0.2e-6
    window, end = (1.0e-6, 1.6e-6) if edge is None else (6.2e-6, 7.2e-6)
    run = tune.Run(name, vc, f"{name}.dat", window, end, edge, start, f_mhz * 1e6 if meas_f is None else meas_f,
                   ibias[0], ibias[1], 3.3)
    if fault:
        return tune.Result(run, fault)
    outcome = tune.Result(run, "", f_mhz * 1e6, swing_mv * 1e-3, current_ua * 1e-6, VBN)
    if settle_us is not None:
        outcome.settle = settle_us * 1e-6
        outcome.drift = 0.01
    return outcome


def passing_set():
    runs = [result("coarse_low", 0.5, 14.0, start=True), result("coarse_high", 2.5, 26.0, start=True)]
    runs += [result(f"band_{k}", 1.2 + 0.15 * k, 17.2 + 1.5 * k, current_ua=160 + 10 * k) for k in range(5)]
    runs[4] = result("band_2", 1.5, 20.2, current_ua=180, settle_us=1.0)
    return runs


def left_out(runs):
    """The figures of the passing set that evaluate leaves out for runs, which must raise no fault."""
    figures, misses, faults = tune.evaluate(runs, CEILING)
    assert faults == []
    named = {name for miss in misses for name in miss.leaves_out}
    # the drift is a figure of the timed runs that no miss names, and goes with them
    assert named == set(tune.FIGURES) - set(figures) - {"settle_drift_pct"}, misses
    return set(tune.FIGURES) - set(figures), misses


# frequency and crossings

@pytest.mark.parametrize("shape", ["sine", "triangle"])
def test_frequency_on_uneven_steps(shape):
    frequency = 20.123e6
    time = uneven_time(2e-6, seed=3)
    phase = frequency * time
    if shape == "sine":
        d = 0.2 * np.sin(2 * np.pi * phase)
    else:
        d = 0.8 * (np.abs((phase + 0.75) % 1 - 0.5) - 0.25)
    cycles = window_cycles(time, d, 0.2e-6, 2e-6)
    assert tune.oscillation_fault(cycles) == ""
    assert tune.count_frequency(cycles) == pytest.approx(frequency, rel=1e-4)


def test_crossings_wait_for_the_hysteresis_band():
    time = np.arange(8) * 1e-9
    d = np.array([-0.02, 0.005, -0.005, 0.004, 0.02, 0.005, -0.02, 0.03])
    # the dip to -5 mV stays inside the band, so the first rise ends at the last zero before +10 mV
    crossings = tune.rising_crossings(time, d)
    assert crossings == pytest.approx([2 * 1e-9 + 0.005 / 0.009 * 1e-9, 6 * 1e-9 + 0.02 / 0.05 * 1e-9])


@pytest.mark.parametrize("count, oscillates", [(4, False), (5, True)])
def test_five_full_cycles_are_the_least(count, oscillates):
    window = 2.5 * PERIOD
    end = window + (count + 1) * PERIOD
    time = uneven_time(end)
    d, _ = sine(time, 1 / PERIOD, 0.4)
    cycles = window_cycles(time, d, window, end)
    assert len(cycles) == count
    assert (tune.oscillation_fault(cycles) == "") is oscillates


@pytest.mark.parametrize("swing, oscillates", [(49e-3, False), (51e-3, True)])
def test_one_small_cycle_voids_the_window(swing, oscillates):
    time = uneven_time(13 * PERIOD)
    cycle = np.floor(time / PERIOD)
    d = np.where(cycle == 5, swing, 0.4) / 2 * np.sin(2 * np.pi * time / PERIOD)
    cycles = window_cycles(time, d, 0.5 * PERIOD, 12.5 * PERIOD)
    assert len(cycles) == 11
    assert cycles.swing.min() == pytest.approx(swing, rel=2e-3)
    assert (tune.oscillation_fault(cycles) == "") is oscillates


def test_flat_line_does_not_oscillate():
    time = uneven_time(1.6e-6)
    assert tune.oscillation_fault(window_cycles(time, np.zeros_like(time), 1e-6, 1.6e-6)) != ""


def test_single_cycle_does_not_oscillate():
    time = uneven_time(1.6e-6)
    burst = (time > 1.1e-6 - PERIOD / 2) & (time < 1.1e-6 + 1.25 * PERIOD)
    d = np.where(burst, 0.2 * np.sin(2 * np.pi * (time - 1.1e-6) / PERIOD), 0.0)
    cycles = window_cycles(time, d, 1e-6, 1.6e-6)
    assert len(cycles) == 1
    assert tune.oscillation_fault(cycles) != ""


def test_small_noise_does_not_oscillate():
    time = uneven_time(1.6e-6)
    d = np.random.default_rng(7).normal(0, 3e-3, len(time))
    assert tune.oscillation_fault(window_cycles(time, d, 1e-6, 1.6e-6)) != ""


def test_large_noise_does_not_oscillate():
    time = uneven_time(1.6e-6)
    d = np.random.default_rng(11).normal(0, 0.3, len(time))
    cycles = window_cycles(time, d, 1e-6, 1.6e-6)
    # many large cycles, so only the period spread can turn the window down
    assert len(cycles) >= 5 and cycles.swing.min() > 0.05
    assert "irregular" in tune.oscillation_fault(cycles)


def test_run_figures_from_a_waveform():
    time = uneven_time(1.6e-6, seed=5)
    d, phase = sine(time, 18.7e6, 0.38)
    run = quiet_run("band_1", 1.35, "band_1.dat", 1e-6, 1.6e-6, None, False, 18.7e6)
    outcome = tune.measure_run(run, columns(time, d, current=170e-6, phase=phase))
    assert outcome.fault == ""
    assert outcome.frequency == pytest.approx(18.7e6, rel=1e-4)
    assert outcome.swing == pytest.approx(0.38, rel=2e-3)
    assert outcome.current == pytest.approx(170e-6, rel=1e-3)


# settling

def stepped_cycles(frequency_offset, swing_offset, early=10, late=40):
    frequency = np.array([20e6 * (1 + frequency_offset)] * early + [20e6] * late)
    swing = np.array([0.4 * (1 + swing_offset)] * early + [0.4] * late)
    stop = 0.3e-6 + np.cumsum(1 / frequency)
    return tune.Cycles(stop - 1 / frequency, stop, swing)


@pytest.mark.parametrize("frequency_offset, swing_offset, settled", [
    (0.0099, 0.0, True), (-0.0099, 0.0, True), (0.0, 0.099, True), (0.0, -0.099, True),
    (0.011, 0.0, False), (-0.011, 0.0, False), (0.0, 0.11, False), (0.0, -0.11, False),
])
def test_settle_bands(frequency_offset, swing_offset, settled):
    cycles = stepped_cycles(frequency_offset, swing_offset)
    edge = 0.1e-6
    settle = tune.settling_time(cycles, edge, cycles.start[10], cycles.stop[-1])
    expected = cycles.start[0] if settled else cycles.start[10]
    assert settle == pytest.approx(expected - edge, rel=1e-9)


@pytest.mark.parametrize("frequency_step, swing_step", [(0.5, 0.5), (0.05, 0.9)])
def test_slow_exponential_settle(frequency_step, swing_step):
    edge, tau = 0.2e-6, 0.5e-6
    window, end = edge + 6e-6, edge + 7e-6
    time = uneven_time(end, seed=9)
    d, phase = settling_sine(time, edge, 20e6, 0.4, tau, frequency_step, swing_step)
    run = quiet_run("settle", 1.5, "settle.dat", window, end, edge, False, 20e6)
    outcome = tune.measure_run(run, columns(time, d, phase=phase))

    analytic = max(tau * math.log(frequency_step / 0.01), tau * math.log(swing_step / 0.1))
    assert outcome.settle_fault == ""
    assert abs(outcome.settle - analytic) <= PERIOD
    assert outcome.drift < 0.01


def test_drifting_run_never_settles():
    edge, window, end = 0.2e-6, 6.2e-6, 7.2e-6
    time = uneven_time(end, seed=13)
    start, finish = 16e6, 24e6
    elapsed = np.clip(time - edge, 0, None)
    phase = 2 * np.pi * (start * elapsed + (finish - start) / (end - edge) * elapsed ** 2 / 2)
    d = np.where(time >= edge, 0.2 * np.sin(phase), 0.0)
    run = quiet_run("drift", 1.5, "drift.dat", window, end, edge, False, 23.5e6)
    outcome = tune.measure_run(run, columns(time, d))
    assert outcome.fault == ""
    assert outcome.settle is None
    assert "never settles" in outcome.settle_fault
    assert outcome.drift > 1

    runs = passing_set()
    runs[4] = outcome
    figures, misses, faults = tune.evaluate(runs, CEILING)
    assert faults == []
    assert set(tune.FIGURES) - set(figures) == {"t_settle_us"}
    assert figures["settle_drift_pct"] == pytest.approx(outcome.drift)
    assert [miss.leaves_out for miss in misses] == [("t_settle_us",)]
    assert misses[0].reason.startswith("run drift never settles")


@pytest.mark.parametrize("lead, passes", [(0.19e-6, False), (0.25e-6, True)])
def test_settling_close_to_the_window_fails(lead, passes):
    edge, window, end = 0.5e-6, 6.5e-6, 7.5e-6
    step = window - lead
    # a whole number of fast cycles ends on the step, and a time point there puts a crossing on it
    fast = round((step - edge) * 20.6e6) / (step - edge)
    time = np.union1d(uneven_time(end, seed=17), [step])
    elapsed = np.clip(time - edge, 0, None)
    phase = 2 * np.pi * np.where(time < step, fast * elapsed, fast * (step - edge) + 20e6 * (time - step))
    d = np.where(time >= edge, 0.2 * np.sin(phase), 0.0)
    run = quiet_run("late", 1.5, "late.dat", window, end, edge, False, 20e6)
    outcome = tune.measure_run(run, columns(time, d))
    assert outcome.settle == pytest.approx(step - edge, abs=1e-12)
    assert (outcome.settle_fault == "") is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_settle_over_two_timed_runs(order):
    runs = passing_set()
    runs[4] = result("band_2", 1.5, 20.2, current_ua=180, settle_us=0.8)
    runs.append(result("timed", 1.55, 20.9, current_ua=185, settle_us=1.3))
    figures, misses, faults = tune.evaluate(runs[::order], CEILING)
    assert figures["t_settle_us"] == pytest.approx(1.3)
    assert (misses, faults) == ([], [])


def test_no_timed_run_leaves_out_the_settling_time():
    runs = [outcome for outcome in passing_set() if outcome.run.edge is None]
    runs.append(result("band_2", 1.5, 20.2))
    missing, misses = left_out(runs)
    assert missing == {"t_settle_us", "settle_drift_pct"}
    assert misses == [tune.Miss("no timed run", ("t_settle_us",))]


def test_timed_run_without_oscillation_leaves_out_the_settling_time():
    runs = passing_set()
    runs[4] = result("band_2", 1.5, 20.2, settle_us=1.0)
    runs[4].settle_fault = "does not oscillate in its window (3 full cycles in the window, 5 needed)"
    runs[4].settle = None
    missing, misses = left_out(runs)
    assert missing == {"t_settle_us"}
    assert [miss.reason.split(" (")[0] for miss in misses] == ["run band_2 does not oscillate in its window"]


# figures over runs

def test_passing_set_passes():
    figures, misses, faults = tune.evaluate(passing_set(), CEILING)
    assert (misses, faults) == ([], [])
    assert list(figures) == ["f_low_mhz", "f_high_mhz", "n_band", "swing_min_mv", "swing_max_mv", "inl_pct",
                             "idd_20mhz_ua", "f_check_pct", "t_settle_us", "settle_drift_pct", "vbn_headroom_mv"]


@pytest.mark.parametrize("order", [1, -1])
def test_swing_least_and_greatest(order):
    runs = [result(f"band_{k}", 1.2 + 0.15 * k, 17.2 + 1.5 * k, swing_mv=swing)
            for k, swing in enumerate([380, 455, 350, 420, 400])]
    runs.append(result("timed", 1.5, 20.1, settle_us=1.0))
    runs.append(result("wide", 2.5, 25.0, swing_mv=300))
    figures, _, _ = tune.evaluate(runs[::order], CEILING)
    assert figures["swing_min_mv"] == pytest.approx(350)
    assert figures["swing_max_mv"] == pytest.approx(455)


@pytest.mark.parametrize("order", [1, -1])
def test_frequency_low_and_high(order):
    runs = passing_set()
    runs += [result("coarse_mid", 1.0, 15.1), result("top", 2.4, 25.7)]
    figures, _, _ = tune.evaluate(runs[::order], CEILING)
    assert figures["f_low_mhz"] == pytest.approx(14.0)
    assert figures["f_high_mhz"] == pytest.approx(26.0)


def test_no_oscillation_prints_zero_high():
    runs = [result(name, vc, 0, start=True, fault="0 full cycles in the window, 5 needed")
            for name, vc in [("a", 0.5), ("b", 2.5)]]
    figures, misses, faults = tune.evaluate(runs, CEILING)
    assert figures == {"f_high_mhz": 0.0, "n_band": 0}
    assert faults == []
    assert tune.Miss("no run oscillates", ("f_low_mhz",)) in misses
    assert {name for miss in misses for name in miss.leaves_out} == {"f_low_mhz", "inl_pct", "idd_20mhz_ua",
                                                                       "t_settle_us", "vbn_headroom_mv"}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("dead, missing", [(0, "f_low_mhz"), (1, "f_high_mhz")])
def test_a_dead_end_leaves_out_its_side_of_the_range(dead, missing, order):
    runs = passing_set()
    name, vc = runs[dead].run.name, runs[dead].run.vc
    runs[dead] = result(name, vc, 0, start=True, fault="0 full cycles in the window, 5 needed")
    left, misses = left_out(runs[::order])
    assert left == {missing}
    assert [miss.reason.split(" (")[0] for miss in misses] == [f"run {name} at vc {vc:g} V must start and does not"]


@pytest.mark.parametrize("in_band, passes", [(4, False), (5, True)])
def test_five_in_band_runs_are_the_least(in_band, passes):
    runs = passing_set()
    if in_band == 4:
        runs = [outcome for outcome in runs if outcome.run.name != "band_4"]
    figures, misses, faults = tune.evaluate(runs, CEILING)
    assert figures["n_band"] == in_band
    assert faults == []
    assert left_out(runs)[0] == (set() if passes else {"inl_pct"})
    assert (misses == []) is passes


@pytest.mark.parametrize("error_pct, passes", [(0.51, False), (0.49, True)])
def test_f_check_limit(error_pct, passes):
    runs = passing_set()
    runs[3] = result("band_1", 1.35, 18.7, meas_f=18.7e6 / (1 + error_pct / 100), current_ua=170)
    figures, misses, faults = tune.evaluate(runs, CEILING)
    assert figures["f_check_pct"] == pytest.approx(error_pct)
    assert faults == []
    assert left_out(runs)[0] == (set() if passes else {"f_low_mhz", "f_high_mhz"})
    assert (misses == []) is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_f_check(order):
    runs = passing_set()
    runs[2] = result("band_0", 1.2, 17.2, meas_f=17.2e6 / 1.001, current_ua=160)
    runs[3] = result("band_1", 1.35, 18.7, meas_f=18.7e6 / 1.003, current_ua=170)
    figures, _, _ = tune.evaluate(runs[::order], CEILING)
    assert figures["f_check_pct"] == pytest.approx(0.3)


def test_oscillating_run_without_meas_leaves_out_the_range():
    runs = passing_set()
    runs[3] = result("band_1", 1.35, 18.7, meas_f=0.0, current_ua=170)
    left, misses = left_out(runs)
    assert left == {"f_low_mhz", "f_high_mhz"}
    assert misses == [tune.Miss("run band_1 oscillates at 18.7 MHz and its .meas found no frequency",
                                ("f_low_mhz", "f_high_mhz"))]


@pytest.mark.parametrize("order", [1, -1])
def test_current_bracketing(order):
    points = [(15e6, 100e-6), (19.2e6, 150e-6), (17e6, 120e-6), (20.6e6, 190e-6), (23e6, 230e-6)]
    # the nearest pair is 19.2 and 20.6 MHz: 150 + 40 * 0.8 / 1.4 uA
    assert tune.current_at(points[::order]) == pytest.approx(150e-6 + 40e-6 * 0.8 / 1.4)


def test_unbracketed_current_fails():
    with pytest.raises(tune.BenchError, match="not bracketed"):
        tune.current_at([(17e6, 120e-6), (19.5e6, 150e-6)])
    runs = [outcome for outcome in passing_set() if outcome.frequency < 20e6]
    runs.append(result("timed", 1.5, 19.8, settle_us=1.0))
    left, misses = left_out(runs)
    assert left == {"idd_20mhz_ua", "inl_pct"}
    assert [miss.leaves_out for miss in misses] == [("inl_pct",), ("idd_20mhz_ua",)]
    assert "not bracketed" in misses[1].reason


# line fit

@pytest.mark.parametrize("count", [2, 4])
def test_line_fit_on_too_few_points_fails(count):
    vc = np.linspace(1.2, 1.8, count)
    with pytest.raises(tune.BenchError, match=f"{count} in-band runs"):
        tune.line_inl(vc, 17 + 10 * (vc - 1.2))


def test_line_fit_by_hand():
    # x = -2..2 with one point 0.4 MHz off the line: the fit has mean 0.08 and slope 0.08 per step,
    # so the residual at x = 2 is 0.4 - 0.24 = 0.16 MHz, 2% of 8 MHz, and no other is larger
    x = np.arange(-2, 3)
    vc = 1.5 + 0.1 * x
    f_mhz = 20 + 1.5 * x + np.array([0, 0, 0, 0, 0.4])
    assert tune.line_inl(vc, f_mhz) == pytest.approx(2.0)
    assert tune.line_inl(vc[::-1], f_mhz[::-1]) == pytest.approx(2.0)


# run.log

def test_tune_line_parses():
    run = tune.parse_tune_line("tune: run=band_3 vc=1.6523e+00 file=band_3.dat window=1.0e-06 end=1.6e-06 "
                               "edge=none start=0 meas_f=2.0123e+07" + RAILS)
    assert run == tune.Run("band_3", 1.6523, "band_3.dat", 1e-6, 1.6e-6, None, False, 2.0123e7, -1e-15, 2e-15, 3.3)
    timed = tune.parse_tune_line("tune: run=up vc=2.5 file=up.dat window=6.05E-06 end=7E-06 edge=5E-08 start=1 "
                                 "meas_f=0" + RAILS)
    assert (timed.edge, timed.start, timed.meas_f) == (5e-8, True, 0.0)


@pytest.mark.parametrize("window, parses", [("4.04e-06", False), ("4.05e-06", True)])
def test_a_timed_window_starts_4_us_after_its_edge(window, parses):
    line = (f"tune: run=band_1 vc=1.3 file=band_1.dat window={window} end=4.65e-06 edge=5e-08 start=0 meas_f=0"
            + RAILS)
    if parses:
        assert tune.parse_tune_line(line).window == pytest.approx(4.05e-6)
    else:
        with pytest.raises(tune.BenchError, match="window 3.99 us after EN, 4 us needed"):
            tune.parse_tune_line(line)


@pytest.mark.parametrize("line", [
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0 meas_f=nan" + RAILS,
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0 meas_f=" + RAILS,
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0" + RAILS,
    "tune: run=band_3 file=band_3.dat vc=1.65 window=1e-06 end=1.6e-06 edge=none start=0 meas_f=2e7" + RAILS,
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=2 meas_f=2e7" + RAILS,
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06  end=1.6e-06 edge=none start=0 meas_f=2e7" + RAILS,
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=1e-06 start=0 meas_f=2e7" + RAILS,
    "tune: run=band-3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0 meas_f=2e7" + RAILS,
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0 meas_f=2e7",
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0 meas_f=2e7"
    " ibias_low=0 ibias_high=0 vdd=0",
    "tune: run=band_3 vc=1.65 file=band_3.dat window=1e-06 end=1.6e-06 edge=none start=0 meas_f=2e7"
    " ibias_low=0 ibias_high=x vdd=3.3",
])
def test_bad_tune_line_fails(line):
    with pytest.raises(tune.BenchError):
        tune.parse_tune_line(line)


@pytest.mark.parametrize("ibias, passes", [
    ((-0.0099, 3.3099), True), ((-0.0101, 0.0), False), ((0.0, 3.3101), False),
])
def test_reference_pin_within_the_rails(ibias, passes):
    runs = passing_set()
    runs[0] = result("coarse_low", 0.5, 14.0, start=True, ibias=ibias)
    figures, misses, faults = tune.evaluate(runs, CEILING)
    assert misses == []
    assert list(figures) == list(tune.FIGURES)
    assert (faults == []) is passes
    assert all("V(IBIAS)" in fault for fault in faults)


def test_repeated_run_name_fails(tmp_path):
    line = tune_line("band_3", 1.65, 1e-6, 1.6e-6, 2e7)
    (tmp_path / "run.log").write_text(f"{line}\n{line}\n")
    with pytest.raises(tune.BenchError, match="repeated"):
        tune.read_runs(tmp_path / "run.log")


def test_waveform_short_of_the_run_fails():
    time = uneven_time(1.5e-6)
    d, _ = sine(time, 20e6, 0.4)
    run = quiet_run("short", 1.5, "short.dat", 1e-6, 1.6e-6, None, False, 20e6)
    with pytest.raises(tune.BenchError, match="short of the window"):
        tune.measure_run(run, columns(time, d))


def test_nan_in_a_waveform_fails(tmp_path):
    time = uneven_time(1.6e-6)
    d, _ = sine(time, 20e6, 0.4)
    wave = columns(time, d)
    wave["v(outp)"][100] = np.nan
    write_dat(tmp_path / "band.dat", wave)
    with pytest.raises(tune.BenchError, match="not finite"):
        tune.read_waveform(tmp_path / "band.dat")


# the script end to end

BAND = [(x, 1.5 + 0.15 * x, 20.2 + 1.7 * x + 0.05 * x ** 2, 400 + 20 * x) for x in range(-2, 3)]
EDGE, TAU, FREQUENCY_STEP, SWING_STEP = 0.2e-6, 0.3e-6, 0.2, 0.5


def supply_ua(f_mhz):
    return 100 + 4 * f_mhz + 2 * (f_mhz - 20) ** 2


@pytest.fixture(scope="module")
def passing_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune")
    lines = ["Circuit: ring_vco tune bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    runs = [("coarse_low", 0.5, 14.0, 300, 1), ("coarse_high", 2.5, 26.0, 480, 1)]
    runs += [(f"band_{x + 2}", vc, f_mhz, swing, 0) for x, vc, f_mhz, swing in BAND]
    for seed, (name, vc, f_mhz, swing, start) in enumerate(runs):
        current = supply_ua(f_mhz) * 1e-6
        meas_f = f_mhz * 1e6 * (1.002 if name == "band_3" else 1)
        if name == "band_2":
            window, end = EDGE + 6e-6, EDGE + 7e-6
            time = uneven_time(end, seed=seed)
            d, phase = settling_sine(time, EDGE, f_mhz * 1e6, swing * 1e-3, TAU, FREQUENCY_STEP, SWING_STEP)
            lines.append(tune_line(name, vc, window, end, meas_f, edge=EDGE))
        else:
            window, end = 1.0e-6, 1.6e-6
            time = uneven_time(end, seed=seed)
            d, phase = sine(time, f_mhz * 1e6, swing * 1e-3)
            lines.append(tune_line(name, vc, window, end, meas_f, start=start))
        write_dat(folder / f"{name}.dat", columns(time, d, current, phase), edge=EDGE)
        lines.append(f"No. of Data Rows : {len(time)}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_script_passes_on_a_good_folder(passing_folder):
    run = run_script(passing_folder)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = printed(run.stdout)

    # hand values: the band's bow 0.05 (x^2 - 2) MHz leaves 0.1 MHz off the line, 1.25% of 8 MHz
    low, high = 18.55, 20.2
    idd = supply_ua(low) + (supply_ua(high) - supply_ua(low)) * (20 - low) / (high - low)
    settle = TAU * max(math.log(FREQUENCY_STEP / 0.01), math.log(SWING_STEP / 0.1))
    assert set(figures) == {"f_low_mhz", "f_high_mhz", "n_band", "swing_min_mv", "swing_max_mv", "inl_pct",
                            "idd_20mhz_ua", "f_check_pct", "t_settle_us", "settle_drift_pct", "vbn_headroom_mv"}
    assert figures["vbn_headroom_mv"] == pytest.approx((tune.read_ceiling("tt") - VBN) * 1e3, rel=1e-6)
    assert figures["f_low_mhz"] == pytest.approx(14.0, rel=1e-4)
    assert figures["f_high_mhz"] == pytest.approx(26.0, rel=1e-4)
    assert figures["n_band"] == 5
    assert figures["swing_min_mv"] == pytest.approx(360, rel=2e-3)
    assert figures["swing_max_mv"] == pytest.approx(440, rel=2e-3)
    assert figures["inl_pct"] == pytest.approx(1.25, abs=1e-3)
    assert figures["idd_20mhz_ua"] == pytest.approx(idd, rel=1e-3)
    assert figures["f_check_pct"] == pytest.approx(0.2 / 1.002, abs=1e-3)
    assert abs(figures["t_settle_us"] - settle * 1e6) <= 1 / 20.2
    assert figures["settle_drift_pct"] < 0.01


def broken(folder, target, change):
    shutil.copytree(folder, target)
    change(target)
    return target


def drop_waveform(folder):
    (folder / "band_3.dat").unlink()


def garble_waveform(folder):
    path = folder / "band_3.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[2], "ringing", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_column(folder):
    path = folder / "band_3.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("i(vdd)", "i(vss)")
    path.write_text("\n".join(lines) + "\n")


def drop_log(folder):
    (folder / "run.log").unlink()


def strip_log(folder):
    path = folder / "run.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("tune:")))


def nan_in_log(folder):
    path = folder / "run.log"
    path.write_text(re.sub(r"meas_f=\S+", "meas_f=nan", path.read_text(), count=1))


def cut_log_line(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace(" start=0 meas_f=", " meas_f=", 1))


@pytest.mark.parametrize("change, says", [
    (drop_waveform, "no such waveform file"),
    (garble_waveform, "not a wrdata table"),
    (drop_column, "no column i(vdd)"),
    (drop_log, "run.log: no such file"),
    (strip_log, "no tune: lines"),
    (nan_in_log, "not a finite number"),
    (cut_log_line, "does not read as"),
])
def test_script_fails_on_bad_input(passing_folder, tmp_path, change, says):
    run = run_script(broken(passing_folder, tmp_path / "run", change))
    assert run.returncode == 1
    last = run.stdout.strip().splitlines()[-1]
    assert last.startswith("tune bench fails:") and says in last, run.stdout
    assert printed(run.stdout) == {}


def test_script_without_oscillation_prints_zero_high(tmp_path):
    time = uneven_time(1.6e-6)
    lines = []
    for name, vc in [("coarse_low", 0.5), ("coarse_high", 2.5)]:
        write_dat(tmp_path / f"{name}.dat", columns(time, np.zeros_like(time)))
        lines.append(tune_line(name, vc, 1e-6, 1.6e-6, 0.0, start=1))
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert printed(run.stdout) == {"f_high_mhz": 0.0, "n_band": 0}
    assert "tune bench leaves out f_low_mhz: no run oscillates" in run.stderr.splitlines()
    assert "fails" not in run.stdout


def drop_band_run(folder):
    path = folder / "run.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "run=band_4 " not in line))


def raise_reference_pin(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace("ibias_high=2.000000e-15", "ibias_high=3.400000e+00", 1))


def move_meas(folder):
    path = folder / "run.log"
    path.write_text(re.sub(r"(run=band_3 .*?meas_f=)(\S+)", lambda m: f"{m[1]}{float(m[2]) * 1.01:.6e}",
                           path.read_text()))


def kill_low_end(folder):
    path = folder / "coarse_low.dat"
    wave = tune.read_waveform(path)
    wave["v(outp)"] = wave["v(outn)"] = np.full_like(wave["time"], 0.4)
    write_dat(path, wave)


def untime(folder):
    path = folder / "run.log"
    path.write_text(re.sub(r"(run=band_2 .*?edge=)\S+", r"\1none", path.read_text()))


@pytest.mark.parametrize("change, missing, says", [
    (drop_band_run, {"inl_pct"}, "inl_pct: 4 in-band runs, 5 needed for the line fit"),
    (move_meas, {"f_low_mhz", "f_high_mhz"}, "f_low_mhz, f_high_mhz: the crossing count and .meas differ by"),
    (kill_low_end, {"f_low_mhz"}, "f_low_mhz: run coarse_low at vc 0.5 V must start and does not"),
    (untime, {"t_settle_us", "settle_drift_pct"}, "t_settle_us: no timed run"),
])
def test_script_leaves_out_what_a_miss_voids(passing_folder, tmp_path, change, missing, says):
    run = run_script(broken(passing_folder, tmp_path / "run", change))
    assert run.returncode == 0, run.stdout + run.stderr
    assert set(tune.FIGURES) - set(printed(run.stdout)) == missing
    assert [line for line in run.stderr.splitlines() if "leaves out" in line][0].startswith(
        f"tune bench leaves out {says}"), run.stderr
    assert "fails" not in run.stdout


def test_script_fails_on_a_rail_fault(passing_folder, tmp_path):
    run = run_script(broken(passing_folder, tmp_path / "run", raise_reference_pin))
    assert run.returncode == 1
    assert set(printed(run.stdout)) == set(tune.FIGURES)
    last = run.stdout.strip().splitlines()[-1]
    assert last == "tune bench fails: run coarse_low: V(IBIAS) is 3.4 V with EN low, outside 0 to 3.3 V"


# vbn's headroom

def with_vbn(outcome, vbn):
    outcome.vbn = vbn
    return outcome


@pytest.mark.parametrize("order", [1, -1])
def test_headroom_is_read_at_the_highest_in_band_run(order):
    runs = passing_set()
    # band_4 at 23.2 MHz is the highest in the band; coarse_high at 26 MHz lies above it
    runs = [with_vbn(outcome, {"band_4": 2.1, "band_3": 2.3, "coarse_high": 2.4}.get(outcome.run.name, 1.9))
            for outcome in runs]
    figures, misses, _ = tune.evaluate(runs[::order], CEILING)
    assert misses == []
    assert figures["vbn_headroom_mv"] == pytest.approx((CEILING - 2.1) * 1e3)


def test_headroom_below_the_ceiling_is_negative():
    runs = [with_vbn(outcome, 2.51) for outcome in passing_set()]
    figures, _, _ = tune.evaluate(runs, CEILING)
    assert figures["vbn_headroom_mv"] == pytest.approx(-10)


def test_no_ceiling_leaves_out_the_headroom():
    figures, misses, faults = tune.evaluate(passing_set(), None)
    assert faults == []
    assert "vbn_headroom_mv" not in figures
    assert misses == [tune.Miss("the sizing gives no ceiling at this corner", ("vbn_headroom_mv",))]


def test_no_band_run_leaves_out_the_headroom():
    runs = [outcome for outcome in passing_set() if not outcome.run.name.startswith("band_")]
    figures, misses, _ = tune.evaluate(runs, CEILING)
    assert "vbn_headroom_mv" not in figures
    assert tune.Miss("no run lies in the band", ("vbn_headroom_mv",)) in misses


def test_ceiling_of_the_sizing(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[ceiling]\ntt = 3.07\nss_hot_low = 2.54\n")
    assert tune.read_ceiling("ss_hot_low", path) == 2.54
    assert tune.read_ceiling("ss_cold_low", path) is None
    assert tune.read_ceiling("tt", ROOT / "vco" / "sizing.toml") > 2.5


@pytest.mark.parametrize("text", ["[ceiling]\ntt = [3.07\n", "[ceiling]\ntt = \"high\"\n", "[ceiling]\ntt = true\n"])
def test_garbled_ceiling_fails(tmp_path, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(tune.BenchError):
        tune.read_ceiling("tt", path)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(tune.BenchError):
        tune.read_ceiling("tt", tmp_path / "none.toml")


def test_script_without_a_corner_fails(passing_folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(passing_folder))
    environment.pop("SIGNOFF_CORNER", None)
    run = subprocess.run([sys.executable, str(SCRIPT.relative_to(ROOT))], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "SIGNOFF_CORNER is not set" in run.stdout
