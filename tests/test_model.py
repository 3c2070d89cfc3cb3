import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import model_post
from tests.loading import script
from tune_post import BenchError

ROOT = Path(__file__).resolve().parent.parent
fit = script("vco/model/fit.py")
EDGE, WINDOW, END = 50e-9, 2.2e-6, 3.2e-6


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())["spec"]
    return {row["name"]: row["max"] for row in rows}


def side(time, frequency, start=0.6e-6, excess=0.1, tau=0.2e-6, swing=0.38):
    """A differential output that starts at start, runs fast by excess and settles with tau."""
    rate = np.where(time >= start, frequency * (1 + excess * np.exp(-(time - start) / tau)), 0.0)
    phase = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    return np.where(time >= start, 0.25 * swing * np.cos(2 * np.pi * phase), 0.25 * swing)


def write_run(folder, block, model, name="vc_0", file=None):
    time = np.arange(0, END + 1e-10, 0.5e-9)
    columns = [time, 0.2 + side(time, *block), 0.2 - side(time, *block), 0.2 + side(time, *model),
               0.2 - side(time, *model), np.where(time > EDGE, 3.3, 0.0)]
    path = folder / (file or f"{name}.dat")
    header = " time v(outp) v(outn) v(moutp) v(moutn) v(en)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    with open(folder / "run.log", "a") as log:
        log.write(f"model: run={name} vc=1.25 file={path.name} edge={EDGE:.6g} window={WINDOW:.6g} end={END:.6g}\n")


def post(folder):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "model_post.py")], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


# the post script

@pytest.mark.parametrize("apart, passes", [(0.029, True), (0.031, False)])
@pytest.mark.parametrize("model_faster", [True, False])
def test_frequency_error_either_way_round(tmp_path, apart, passes, model_faster):
    block, model = (20e6,), (20e6 * (1 + apart),)
    if not model_faster:
        block, model = (20e6 * (1 + apart),), (20e6,)
    write_run(tmp_path, block, model)
    run, figures = post(tmp_path)
    assert run.returncode == 0, run.stderr
    # the error is in percent of the block's frequency
    expected = abs(model[0] / block[0] - 1) * 100
    assert figures["model_f_err_pct"] == pytest.approx(expected, abs=0.02)
    assert (figures["model_f_err_pct"] <= limits()["model_frequency"]) == passes


@pytest.mark.parametrize("later", [True, False])
def test_restart_error_by_the_tune_rule(tmp_path, later):
    block, model = (20e6, 0.6e-6), (20e6, 0.6e-6 + (0.2e-6 if later else -0.2e-6))
    write_run(tmp_path, block, model)
    run, figures = post(tmp_path)
    assert run.returncode == 0, run.stderr
    settle = model_post.measure_folder(tmp_path)[0]
    assert figures["model_restart_err_pct"] == pytest.approx(abs(settle[2].settle / settle[1].settle - 1) * 100, rel=1e-5)
    # each side settles once 10% excess falls under 1%: its start, 0.2 us times ln 10, and under one cycle
    for measured, (_, start) in ((settle[1], block), (settle[2], model)):
        assert start - EDGE + 0.2e-6 * np.log(10) < measured.settle < start - EDGE + 0.2e-6 * np.log(10) + 60e-9


def test_the_worst_run_is_reported_whichever_comes_first(tmp_path):
    for order in ((0.01, 0.02), (0.02, 0.01)):
        folder = tmp_path / f"{order[0]}"
        folder.mkdir()
        for number, apart in enumerate(order):
            write_run(folder, (20e6,), (20e6 * (1 + apart),), name=f"vc_{number}")
        _, figures = post(folder)
        assert figures["model_f_err_pct"] == pytest.approx(2.0, abs=0.02)


def test_a_missing_waveform_fails(tmp_path):
    write_run(tmp_path, (20e6,), (20e6,))
    (tmp_path / "vc_0.dat").unlink()
    run, figures = post(tmp_path)
    assert run.returncode == 1 and "no such waveform file" in run.stderr and not figures


@pytest.mark.parametrize("damage", ["header", "text", "short"])
def test_a_garbled_waveform_fails(tmp_path, damage):
    write_run(tmp_path, (20e6,), (20e6,))
    path = tmp_path / "vc_0.dat"
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("v(moutp)", "v(other)")
    elif damage == "text":
        lines[100] = "0.1 0.2 x 0.2 0.2 0"
    else:
        lines = lines[:len(lines) // 2]
    path.write_text("\n".join(lines) + "\n")
    run, figures = post(tmp_path)
    assert run.returncode == 1 and not figures


def test_a_model_that_does_not_oscillate_fails(tmp_path):
    write_run(tmp_path, (20e6,), (20e6, 3.5e-6))
    run, figures = post(tmp_path)
    assert run.returncode == 1 and "the model does not oscillate" in run.stderr and not figures


@pytest.mark.parametrize("line", [
    "model: run=vc_0 vc=1.25 file=a.dat edge=5e-08 window=2.2e-06",
    "model: run=vc_0 vc=1.25 file=a.dat window=2.2e-06 edge=5e-08 end=3.2e-06",
    "model: run=vc_0 vc=1.25 file=a.dat edge=3e-06 window=2.2e-06 end=3.2e-06",
    "model: run=vc_0 vc=x file=a.dat edge=5e-08 window=2.2e-06 end=3.2e-06",
])
def test_a_garbled_run_line_fails(line):
    with pytest.raises(BenchError):
        model_post.parse_line(line, "run.log line 1")


# the fit

def test_the_frequency_by_hand():
    corner = fit.Corner("tt", 27.0, 3.3, 0.0, 1.0, 0.0, 1.0, 2e-15)
    parameters = [9e6, 0.0, 20e6, 1.5, 1.0, 0.0, 0.05, 0.0, 0.8, 0.0, 10.0, 0.02]
    # at VC = 2 V the knee's drive is 1 V (softplus of 20 is 20 within 2e-9), 20 MHz/V over 1 + 1/10
    assert fit.frequency(parameters, corner, 2.0) == pytest.approx(9e6 + 20e6 / 1.1, rel=1e-8)
    # a 10% higher MiM at 80% of the node and 0.2 V more supply at 2%/V
    hot = fit.Corner("x", 27.0, 3.5, 0.0, 1.0, 0.0, 1.0, 2.2e-15)
    assert fit.frequency(parameters, hot, 2.0) == pytest.approx((9e6 + 20e6 / 1.1) * 1.004 / 1.08, rel=1e-8)


def test_the_kit_corner_is_read_at_corner_factor_one():
    corner = next(c for c in fit.sizing.read_corners() if c.name == "ss_hot_low")
    found = fit.kit_corner(corner)
    assert (found.dvthn, found.u0n, found.dvthp, found.u0p) == pytest.approx((0.02, 0.97, -0.04, 0.93))
    assert found.cam == pytest.approx(2.23e-15)


def test_the_start_up_is_read_from_its_cycles():
    time = np.arange(0, 3.2e-6, 0.25e-9)
    wave = side(time, 20e6, start=0.6e-6, excess=0.15, tau=0.25e-6)
    excess, tau = fit.start_up({"time": time, "v(outp)": wave, "v(outn)": -wave}, 20e6)
    assert tau == pytest.approx(0.25e-6, rel=0.02)
    # the excess at the first full cycle, which starts where the cosine first rises through zero
    first = fit.tune_post.find_cycles(time, 2 * wave).start[0]
    assert excess == pytest.approx(0.15 * np.exp(-(first - 0.6e-6) / 0.25e-6), rel=0.02)


def test_a_start_up_that_does_not_decay_fails():
    time = np.arange(0, 3.2e-6, 0.25e-9)
    wave = side(time, 20e6, excess=0.0)
    with pytest.raises(fit.FitError):
        fit.start_up({"time": time, "v(outp)": wave, "v(outn)": -wave}, 20e6)


@pytest.mark.parametrize("text", ["", "row,where,value\nstartup,tt,x\n", "a,b\n1,2\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    if text == "":
        assert fit.read_values(path) == {}
    else:
        with pytest.raises(fit.FitError):
            fit.read_values(path)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit(tmp_path)


# the compiled model against its own formula

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    run = subprocess.run(["openvaf", str(ROOT / "vco" / "model" / "vco.va"), "-o", str(folder / "vco.osdi")],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "vco.osdi"


def parameters():
    text = (ROOT / "vco" / "model" / "params.va").read_text()
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+) = (\S+);", text)}


def test_the_model_runs_at_its_formula(compiled, tmp_path):
    # tt at 27 C and 3.3 V, VC = 1.5 V: the transient's frequency after start-up against fit.frequency
    values = parameters()
    deck = f"""* model alone
nmodel vdd 0 en vc vref ibias outp outn ring_vco_model
.model ring_vco_model ring_vco_model
cp outp 0 100f
cn outn 0 100f
vdd vdd 0 3.3
ven en 0 pwl(0 0 50n 0 52n 3.3)
vvc vc 0 1.5
vref vref 0 0.4
bref vdd ibias i = 2u * v(en) / 3.3
.control
pre_osdi {compiled}
tran 0.5n 3.2u
let d = v(outp) - v(outn)
meas tran t1 when d=0 rise=2 from=2.2u
meas tran t2 when d=0 rise=12 from=2.2u
meas tran dmax max d from=2.2u
meas tran dmin min d from=2.2u
meas tran ioff avg i(vdd) from=0 to=40n
let f = 10 / (t2 - t1)
print f
.endc
.end
"""
    (tmp_path / "alone.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M))
    assert "f" in found, run.stdout + run.stderr
    corner = fit.Corner("tt", 27.0, 3.3, 0.0, 1.0, 0.0, 1.0, 2e-15)
    order = list(fit.FREQUENCY) + ["kp"]
    expected = fit.frequency([values[name] for name in order], corner, 1.5)
    assert float(found["f"]) == pytest.approx(expected, rel=2e-3)
    # the swing at that frequency and the leak with EN low, by the parameters' own formulas
    swing = values["sw0"] + values["swf"] * (expected - 20e6)
    assert float(found["dmax"]) - float(found["dmin"]) == pytest.approx(swing, rel=1e-3)
    assert -float(found["ioff"]) == pytest.approx(values["ioff0"] + values["ioff1"], rel=1e-3)
