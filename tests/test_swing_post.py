import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import swing_post as swing
import swing_spread
import tune_post as tune
from tests.waves import printed, run_post, write_runs

ROOT = Path(__file__).resolve().parent.parent
WINDOW = (1.2e-6, 1.8e-6)


def point(name, f_mhz, swing_mv=400.0, meas_f=None, fault="", ibias=(0.0, 0.0)):
    run = tune.Run(name, 1.3, f"{name}.dat", *WINDOW, None, False, f_mhz * 1e6 if meas_f is None else meas_f,
                   ibias[0], ibias[1], 3.3)
    if fault:
        return tune.Result(run, fault)
    return tune.Result(run, "", f_mhz * 1e6, swing_mv * 1e-3, 150e-6, 1.6)


def sample(swings=(405.0, 400.0, 396.0), frequencies=(16.05, 20.0, 23.9)):
    coarse = [point(f"coarse_{k}", f_mhz) for k, f_mhz in enumerate((14.7, 19.4, 24.0, 28.6))]
    return coarse + [point(f"point_{target}", f_mhz, swing_mv)
                     for target, f_mhz, swing_mv in zip((16, 20, 24), frequencies, swings)]


def test_a_sample_gives_its_least_and_greatest_swing():
    figures, reasons, faults = swing.evaluate(sample())
    assert (reasons, faults) == ([], [])
    assert figures == {"n_band": 3, "swing_min_mv": pytest.approx(396.0), "swing_max_mv": pytest.approx(405.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    # the coarse runs carry wider and narrower swings, which are not points and must not count
    runs = sample(swings=(352.0, 441.0, 380.0))
    runs[0] = point("coarse_0", 14.7, 300.0)
    runs[3] = point("coarse_3", 28.6, 500.0)
    figures, _, _ = swing.evaluate(runs[::order])
    assert figures["swing_min_mv"] == pytest.approx(352.0)
    assert figures["swing_max_mv"] == pytest.approx(441.0)


@pytest.mark.parametrize("f_mhz, counts", [(15.99, False), (16.01, True), (24.01, False), (23.99, True)])
def test_band_edges(f_mhz, counts):
    # the edge point carries the widest swing, so the greatest shows whether it counted
    frequencies = (f_mhz, 20.0, 22.0) if f_mhz < 20 else (18.0, 20.0, f_mhz)
    swings = (430.0, 400.0, 398.0) if f_mhz < 20 else (398.0, 400.0, 430.0)
    figures, reasons, _ = swing.evaluate(sample(swings, frequencies))
    assert reasons == []
    assert figures["n_band"] == (3 if counts else 2)
    assert figures["swing_max_mv"] == pytest.approx(430.0 if counts else 400.0)


@pytest.mark.parametrize("frequencies, passes", [((15.9, 20.0, 24.1), False), ((15.9, 20.0, 23.9), True)])
def test_two_points_in_the_band_are_the_least(frequencies, passes):
    figures, reasons, faults = swing.evaluate(sample(frequencies=frequencies))
    assert faults == []
    assert figures["n_band"] == (2 if passes else 1)
    assert ("swing_min_mv" in figures and "swing_max_mv" in figures) is passes
    assert (reasons == []) is passes


def test_a_sample_whose_points_miss_the_band():
    # a sample that runs fast: every point lands above 24 MHz
    figures, reasons, faults = swing.evaluate(sample(frequencies=(24.5, 30.1, 35.9)))
    assert figures == {"n_band": 0}
    assert faults == []
    assert reasons == ["0 points lie in 16 to 24 MHz, 2 needed"]


def test_a_point_that_does_not_oscillate_leaves_out_both():
    runs = sample()
    runs[5] = point("point_20", 0, fault="2 full cycles in the window, 5 needed")
    figures, reasons, faults = swing.evaluate(runs)
    assert figures == {"n_band": 2}
    assert faults == []
    assert reasons == ["point point_20 does not oscillate (2 full cycles in the window, 5 needed)"]


def test_a_missing_point_leaves_the_others():
    # the deck runs no point for a target that the coarse pass does not bracket
    runs = [run for run in sample() if run.run.name != "point_24"]
    figures, reasons, _ = swing.evaluate(runs)
    assert reasons == []
    assert figures["n_band"] == 2


@pytest.mark.parametrize("error_pct, passes", [(0.51, False), (0.49, True)])
def test_count_against_meas(error_pct, passes):
    runs = sample()
    runs[6] = point("point_24", 23.9, 396.0, meas_f=23.9e6 / (1 + error_pct / 100))
    figures, reasons, _ = swing.evaluate(runs)
    assert ("swing_min_mv" in figures) is passes
    assert (reasons == []) is passes


def test_an_oscillating_point_without_meas_leaves_out_both():
    runs = sample()
    runs[4] = point("point_16", 16.05, 405.0, meas_f=0.0)
    figures, reasons, _ = swing.evaluate(runs)
    assert "swing_min_mv" not in figures
    assert reasons == ["point point_16 oscillates at 16.05 MHz and its .meas found no frequency"]


@pytest.mark.parametrize("ibias, passes", [((-0.0099, 3.3099), True), ((-0.0101, 0.0), False), ((0.0, 3.3101), False)])
def test_reference_pin_within_the_rails(ibias, passes):
    runs = sample()
    runs[1] = point("coarse_1", 19.4, ibias=ibias)
    figures, reasons, faults = swing.evaluate(runs)
    assert reasons == [] and "swing_min_mv" in figures
    assert (faults == []) is passes


def test_a_run_that_is_neither_coarse_nor_a_point_fails():
    runs = [run.run for run in sample()] + [tune.Run("band_3", 1.4, "band_3.dat", *WINDOW, None, False, 2e7,
                                                     0.0, 0.0, 3.3)]
    with pytest.raises(tune.BenchError, match="band_3"):
        swing.check_names(runs)


# the script end to end

SAMPLE = [("coarse_0", 1.1, 14.7, 410.0), ("coarse_1", 1.3, 19.4, 404.0), ("coarse_2", 1.5, 24.0, 398.0),
          ("coarse_3", 1.7, 28.6, 393.0), ("point_16", 1.16, 16.05, 407.5), ("point_20", 1.33, 20.0, 403.0),
          ("point_24", 1.49, 23.86, 398.5)]


def write_sample(folder, runs=SAMPLE):
    return write_runs(folder, "swing", [(*run, 3.3) for run in runs],
                      lambda name: (1.0e-6, 1.6e-6) if name.startswith("coarse") else WINDOW)


def run_script(folder):
    return run_post("swing_post.py", folder)


@pytest.fixture(scope="module")
def sample_folder(tmp_path_factory):
    return write_sample(tmp_path_factory.mktemp("swing"))


def test_script_on_a_sample(sample_folder):
    run = run_script(sample_folder)
    assert run.returncode == 0, run.stdout + run.stderr
    assert printed(run.stdout) == {"n_band": 3, "swing_min_mv": pytest.approx(398.5, rel=2e-3),
                                   "swing_max_mv": pytest.approx(407.5, rel=2e-3)}


def test_script_on_a_sample_that_misses_the_band(tmp_path):
    runs = [(name, vc, f_mhz * 1.5, swing_mv) for name, vc, f_mhz, swing_mv in SAMPLE]
    run = run_script(write_sample(tmp_path, runs))
    assert run.returncode == 0, run.stdout + run.stderr
    assert printed(run.stdout) == {"n_band": 0}
    assert "swing bench leaves out swing_min_mv, swing_max_mv: 0 points lie in 16 to 24 MHz" in run.stderr


def drop_waveform(folder):
    (folder / "point_20.dat").unlink()


def garble_waveform(folder):
    path = folder / "point_20.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace(lines[30].split()[1], "0.4x", 1)
    path.write_text("\n".join(lines) + "\n")


def cut_waveform(folder):
    # a run that stopped early: the file ends before the window does
    path = folder / "point_20.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")


def drop_log(folder):
    (folder / "run.log").unlink()


def tune_lines(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace("swing: ", "tune: "))


@pytest.mark.parametrize("change, says", [
    (drop_waveform, "no such waveform file"),
    (garble_waveform, "not a wrdata table"),
    (cut_waveform, "short of the window"),
    (drop_log, "run.log: no such file"),
    (tune_lines, "no swing: lines"),
])
def test_script_fails_on_bad_input(sample_folder, tmp_path, change, says):
    folder = tmp_path / "run"
    shutil.copytree(sample_folder, folder)
    change(folder)
    run = run_script(folder)
    assert run.returncode == 1
    last = run.stdout.strip().splitlines()[-1]
    assert last.startswith("swing bench fails:") and says in last, run.stdout
    assert printed(run.stdout) == {}


# the spread over samples

def spread_folder(root, swings_by_sample):
    """Sample folders whose three points carry the given swings in mV."""
    for number, swings in swings_by_sample.items():
        runs = [(name, vc, f_mhz, swing_mv) for name, vc, f_mhz, swing_mv in SAMPLE if name.startswith("coarse")]
        runs += [(name, vc, f_mhz, swing_mv) for (name, vc, f_mhz, _), swing_mv in zip(SAMPLE[4:], swings)]
        folder = root / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        write_sample(folder, runs)
    return root


def run_spread(folder):
    return subprocess.run([sys.executable, "bench/swing_spread.py", str(folder)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_by_hand(tmp_path, order):
    # point_20 over three samples is 396, 400 and 407 mV: mean 401, sigma sqrt((25 + 1 + 36) / 2)
    swings = [(405.0, 396.0, 390.0), (410.0, 400.0, 395.0), (420.0, 407.0, 399.0)][::order]
    run = run_spread(spread_folder(tmp_path, dict(zip((2, 9, 10), swings))))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    middle = lines[2].split()
    assert middle[:2] == ["point_20", "3"]
    assert [float(value) for value in middle[2:]] == pytest.approx([401.0, (62 / 2) ** 0.5, 396.0, 407.0], abs=0.3)
    low, high = (10, 2) if order == -1 else (2, 10)
    least = re.fullmatch(r"least swing_min_mv (\S+) mV in sample (\d+), (\S+) mV above 340 mV", lines[4])
    greatest = re.fullmatch(r"greatest swing_max_mv (\S+) mV in sample (\d+), (\S+) mV below 460 mV", lines[5])
    assert least and greatest, lines[4:]
    assert [float(least.group(1)), int(least.group(2)), float(least.group(3))] == pytest.approx([390, low, 50], abs=0.3)
    assert [float(greatest.group(1)), int(greatest.group(2)), float(greatest.group(3))] == pytest.approx(
        [420, high, 40], abs=0.3)


def test_samples_in_number_order(tmp_path):
    for number in (10, 9, 1):
        (tmp_path / f"tt_sample_{number}").mkdir()
    (tmp_path / "tt").mkdir()
    assert [number for number, _ in swing_spread.sample_folders(tmp_path)] == [1, 9, 10]


def test_spread_of_no_samples_fails(tmp_path):
    run = run_spread(tmp_path)
    assert run.returncode == 1
    assert "no tt_sample_N folders" in run.stderr


def test_spread_with_a_garbled_sample_fails(tmp_path):
    folder = spread_folder(tmp_path, {1: (405.0, 400.0, 396.0), 2: (405.0, 400.0, 396.0)})
    garble_waveform(folder / "tt_sample_2")
    run = run_spread(folder)
    assert run.returncode == 1
    assert "not a wrdata table" in run.stderr


def test_spread_with_a_sample_that_left_out_its_figures_fails(tmp_path):
    folder = spread_folder(tmp_path, {1: (405.0, 400.0, 396.0)})
    write_sample(folder / "tt_sample_1", [(name, vc, f_mhz * 1.5, swing_mv) for name, vc, f_mhz, swing_mv in SAMPLE])
    run = run_spread(folder)
    assert run.returncode == 1
    assert "0 points lie in 16 to 24 MHz" in run.stderr
