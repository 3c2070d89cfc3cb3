import dataclasses
import re
import shutil

import pytest

import pushing_post as pushing
import tune_post as tune
from tests.waves import printed, run_post, write_runs

COARSE_WINDOW = (1.0e-6, 1.6e-6)
SUPPLY_WINDOW = (1.5e-6, 3.0e-6)


def outcome(name, f_mhz, vdd=3.3, vc=1.36, meas_f=None, fault="", ibias=(0.0, 0.0)):
    window = SUPPLY_WINDOW if name.startswith("supply") else COARSE_WINDOW
    run = tune.Run(name, vc, f"{name}.dat", *window, None, False, f_mhz * 1e6 if meas_f is None else meas_f,
                   ibias[0], ibias[1], vdd)
    if fault:
        return tune.Result(run, fault)
    return tune.Result(run, "", f_mhz * 1e6, 0.4, 150e-6, 1.6)


def corner(frequencies=(19.96, 20.0, 20.04), supplies=(3.2, 3.3, 3.4)):
    runs = [outcome(f"coarse_{k}", f_mhz, supplies[1], vc) for k, (vc, f_mhz) in
            enumerate([(1.0, 12.1), (1.3, 18.6), (1.6, 25.2), (1.9, 31.6), (2.2, 37.7)])]
    runs.append(outcome("seek", 20.01, supplies[1], 1.365))
    runs += [outcome(name, f_mhz, vdd) for name, f_mhz, vdd in zip(pushing.SUPPLIES, frequencies, supplies)]
    return runs


def test_pushing_by_hand():
    # 0.08 MHz over 0.2 V at 20 MHz is 2%/V
    figures, reasons, faults = pushing.evaluate(corner())
    assert (reasons, faults) == ([], [])
    assert figures == {"push_pct_per_v": pytest.approx(2.0), "push_signed_pct_per_v": pytest.approx(2.0)}


def test_a_frequency_that_falls_with_the_supply_gives_the_same_magnitude():
    figures, _, _ = pushing.evaluate(corner(frequencies=(20.04, 20.0, 19.96)))
    assert figures == {"push_pct_per_v": pytest.approx(2.0), "push_signed_pct_per_v": pytest.approx(-2.0)}


def test_a_clipped_supply_divides_by_the_step_that_was_run():
    # at 2.8 V the low run is the corner's own: 0.02 MHz over 0.1 V at 20 MHz is 1%/V
    runs = corner(frequencies=(20.0, 20.0, 20.02), supplies=(2.8, 2.8, 2.9))
    pushing.check_runs([result.run for result in runs])
    figures, _, _ = pushing.evaluate(runs)
    assert figures["push_pct_per_v"] == pytest.approx(1.0)


@pytest.mark.parametrize("supplies", [(3.5, 3.6, 3.6), (2.8, 2.8, 2.9), (3.2, 3.3, 3.4)])
def test_supplies_that_follow_the_clip_are_read(supplies):
    pushing.check_runs([result.run for result in corner(supplies=supplies)])


@pytest.mark.parametrize("supplies, says", [
    ((2.7, 2.8, 2.9), "low supply is 2.7 V where 2.8 V"),
    ((3.5, 3.6, 3.7), "high supply is 3.7 V where 3.6 V"),
    ((3.25, 3.3, 3.4), "low supply is 3.25 V where 3.2 V"),
    ((3.4, 3.3, 3.2), "low supply is 3.4 V where 3.2 V"),
])
def test_supplies_that_do_not_follow_the_clip_fail(supplies, says):
    with pytest.raises(tune.BenchError, match=says):
        pushing.check_runs([result.run for result in corner(supplies=supplies)])


@pytest.mark.parametrize("f_mhz, passes", [(20.199, True), (20.201, False), (19.801, True), (19.799, False)])
def test_the_corners_run_lies_within_1_percent_of_20_mhz(f_mhz, passes):
    figures, reasons, faults = pushing.evaluate(corner(frequencies=(f_mhz - 0.04, f_mhz, f_mhz + 0.04)))
    assert faults == []
    assert ("push_pct_per_v" in figures) is passes
    assert (reasons == []) is passes


@pytest.mark.parametrize("error_pct, passes", [(0.51, False), (0.49, True)])
def test_count_against_meas(error_pct, passes):
    runs = corner()
    runs[-1] = outcome("supply_high", 20.04, 3.4, meas_f=20.04e6 / (1 + error_pct / 100))
    figures, reasons, _ = pushing.evaluate(runs)
    assert ("push_pct_per_v" in figures) is passes
    assert (reasons == []) is passes


def test_a_supply_run_that_does_not_oscillate_leaves_out_the_figure():
    runs = corner()
    runs[-3] = outcome("supply_low", 0, 3.2, fault="0 full cycles in the window, 5 needed")
    figures, reasons, faults = pushing.evaluate(runs)
    assert (figures, faults) == ({}, [])
    assert reasons == ["run supply_low does not oscillate (0 full cycles in the window, 5 needed)"]


def test_a_search_that_does_not_bracket_20_mhz():
    # every coarse run lies above 20 MHz, so the deck steps no supply
    runs = [outcome(f"coarse_{k}", f_mhz) for k, f_mhz in enumerate((21.0, 27.0, 33.0, 39.0, 45.0))]
    pushing.check_runs([result.run for result in runs])
    figures, reasons, faults = pushing.evaluate(runs)
    assert (figures, faults) == ({}, [])
    assert reasons == ["the coarse pass does not bracket 20 MHz, so no supply was stepped"]


@pytest.mark.parametrize("ibias, passes", [((-0.0099, 3.4099), True), ((-0.0101, 0.0), False), ((0.0, 3.4101), False)])
def test_reference_pin_within_the_rails(ibias, passes):
    runs = corner()
    runs[-1] = outcome("supply_high", 20.04, 3.4, ibias=ibias)
    figures, reasons, faults = pushing.evaluate(runs)
    assert reasons == [] and "push_pct_per_v" in figures
    assert (faults == []) is passes


@pytest.mark.parametrize("names, says", [
    (["coarse_0", "seek", "supply_low", "supply_nominal"], "supply runs supply_low, supply_nominal"),
    (["coarse_0", "seek", "supply_high", "supply_nominal", "supply_low"], "in that order"),
    (["coarse_0", "supply_low", "supply_nominal", "supply_high"], "without a seek"),
    (["coarse_0", "seek", "band_2"], "band_2"),
])
def test_a_broken_run_list_fails(names, says):
    runs = {result.run.name: result.run for result in corner()}
    runs["band_2"] = dataclasses.replace(runs["seek"], name="band_2")
    with pytest.raises(tune.BenchError, match=says):
        pushing.check_runs([runs[name] for name in names])


# the script end to end

RUNS = [("coarse_0", 1.0, 12.1, 3.3), ("coarse_1", 1.3, 18.6, 3.3), ("coarse_2", 1.6, 25.2, 3.3),
        ("seek", 1.365, 20.01, 3.3), ("supply_low", 1.364, 19.97, 3.2), ("supply_nominal", 1.364, 20.0, 3.3),
        ("supply_high", 1.364, 20.03, 3.4)]


def write_corner(folder, runs=RUNS):
    return write_runs(folder, "pushing", [(name, vc, f_mhz, 400.0, vdd) for name, vc, f_mhz, vdd in runs],
                      lambda name: SUPPLY_WINDOW if name.startswith("supply") else COARSE_WINDOW)


def run_script(folder):
    return run_post("pushing_post.py", folder)


@pytest.fixture(scope="module")
def corner_folder(tmp_path_factory):
    return write_corner(tmp_path_factory.mktemp("pushing"))


def test_script_at_a_corner(corner_folder):
    run = run_script(corner_folder)
    assert run.returncode == 0, run.stdout + run.stderr
    # 0.06 MHz over 0.2 V at 20 MHz is 1.5%/V
    assert printed(run.stdout) == {"push_pct_per_v": pytest.approx(1.5, rel=1e-3)}
    signed = re.search(r"^push_signed_pct_per_v = (\S+)$", run.stderr, re.M)
    assert signed and float(signed.group(1)) == pytest.approx(1.5, rel=1e-3)


def test_script_without_a_bracket(tmp_path):
    runs = [(name, vc, f_mhz + 10, vdd) for name, vc, f_mhz, vdd in RUNS if name.startswith("coarse")]
    run = run_script(write_corner(tmp_path, runs))
    assert run.returncode == 0, run.stdout + run.stderr
    assert printed(run.stdout) == {}
    assert "pushing bench leaves out push_pct_per_v: the coarse pass does not bracket 20 MHz" in run.stderr


def drop_waveform(folder):
    (folder / "supply_high.dat").unlink()


def garble_waveform(folder):
    path = folder / "supply_high.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace(lines[30].split()[0], "1.0e-0.7", 1)
    path.write_text("\n".join(lines) + "\n")


def garble_log(folder):
    path = folder / "run.log"
    path.write_text(path.read_text().replace("vdd=3.4", "vdd=3.4V"))


def drop_log(folder):
    (folder / "run.log").unlink()


@pytest.mark.parametrize("change, says", [
    (drop_waveform, "no such waveform file"),
    (garble_waveform, "not a wrdata table"),
    (garble_log, "not a number"),
    (drop_log, "run.log: no such file"),
])
def test_script_fails_on_bad_input(corner_folder, tmp_path, change, says):
    folder = tmp_path / "run"
    shutil.copytree(corner_folder, folder)
    change(folder)
    run = run_script(folder)
    assert run.returncode == 1
    last = run.stdout.strip().splitlines()[-1]
    assert last.startswith("pushing bench fails:") and says in last, run.stdout
    assert printed(run.stdout) == {}
