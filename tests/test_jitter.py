import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import jitter
from tune_post import BenchError

ROOT = Path(__file__).resolve().parent.parent
T0 = 50e-9
SETTLE = 2.5e-6


def rows():
    table = tomllib.loads((ROOT / "signoff" / "vco.toml").read_text())["spec"]
    return {row["name"]: row for row in table}


# synthetic waveforms: rising crossings at given times, a sine of 0.38 V differential swing between them

def crossings(deviations, start=0.3e-6, period=T0):
    """Rising crossing times: a regular start-up ahead of SETTLE, then periods of period + deviations."""
    lead = np.arange(start, SETTLE, period)
    return np.concatenate((lead, lead[-1] + np.cumsum(np.concatenate(([period], period + np.asarray(deviations))))))


def waveform(times, step=0.4e-9, swing=0.38, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, int(times[-1] / step * 1.2)) * step)))
    time = time[time < times[-1] + 20e-9]
    cycle = np.interp(time, times, np.arange(len(times)), left=np.nan, right=np.nan)
    d = np.where(np.isnan(cycle), 0.0, swing / 2 * np.sin(2 * np.pi * np.nan_to_num(cycle)))
    return time, d


def write_run(folder, name, scale, d_columns, end=None, file=None):
    time, d = d_columns
    path = folder / (file or f"{name}.dat")
    np.savetxt(path, np.column_stack((time, 0.2 + d / 2, 0.2 - d / 2)), header=" time v(outp) v(outn)", comments="")
    end = time[-1] * (1 - 1e-5) if end is None else end
    with open(folder / "run.log", "a") as log:
        log.write(f"jitter: run={name} file={path.name} vc=1.42 scale={scale:g} settle={SETTLE:g} end={end:.6g}\n")


def expected_jitter(times, end):
    inside = times[(times >= SETTLE) & (times <= end)]
    return np.std(np.diff(inside), ddof=1)


def post(folder):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "jitter_post.py"), str(folder)], cwd=ROOT,
                         capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


def deviations(count=210, sigma=40e-12, seed=1):
    return np.random.default_rng(seed).normal(0, sigma, count)


# the post script

def test_known_period_jitter(tmp_path):
    times = crossings(deviations())
    columns = waveform(times)
    write_run(tmp_path, "noise", 1, columns)
    run, figures = post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert figures["period_jitter_ps"] == pytest.approx(expected_jitter(times, columns[0][-1]) * 1e12, rel=0.02)
    assert figures["jitter_f_mhz"] == pytest.approx(20, rel=1e-3)
    assert "doubling_ratio" not in figures


@pytest.mark.parametrize("ratio, passes", [(1.49, False), (1.51, True), (2.69, True), (2.71, False)])
@pytest.mark.parametrize("noise_first", [True, False])
def test_doubling_window(tmp_path, ratio, passes, noise_first):
    base = deviations()
    runs = [("noise", 1, base), ("double", 2, ratio * base)]
    for name, scale, values in (runs if noise_first else runs[::-1]) + [("off", 0, 0.01 * base)]:
        write_run(tmp_path, name, scale, waveform(crossings(values)))
    run, figures = post(tmp_path)
    assert figures["doubling_ratio"] == pytest.approx(ratio, rel=0.01)
    assert (run.returncode == 0) == passes, run.stderr
    limits = rows()["jitter_doubling"]
    assert (limits["min"] <= figures["doubling_ratio"] <= limits["max"]) == passes


@pytest.mark.parametrize("floor, passes", [(0.19, True), (0.21, False)])
@pytest.mark.parametrize("off_first", [True, False])
def test_floor_window(tmp_path, floor, passes, off_first):
    base = deviations()
    runs = [("off", 0, floor * base), ("noise", 1, base), ("double", 2, 2 * base)]
    for name, scale, values in runs if off_first else runs[::-1]:
        write_run(tmp_path, name, scale, waveform(crossings(values)))
    run, figures = post(tmp_path)
    assert figures["floor_ratio"] == pytest.approx(floor, rel=0.01)
    assert (run.returncode == 0) == passes, run.stderr
    assert (figures["floor_ratio"] <= rows()["jitter_floor"]["max"]) == passes


def test_larger_jitter_is_the_one_reported(tmp_path):
    # the figure is the run at scale 1, whichever run carries the larger jitter
    small, large = deviations(sigma=20e-12), deviations(sigma=60e-12, seed=2)
    write_run(tmp_path, "noise", 1, waveform(crossings(large)))
    write_run(tmp_path, "double", 2, waveform(crossings(small)))
    write_run(tmp_path, "off", 0, waveform(crossings(0.01 * small)))
    run, figures = post(tmp_path)
    assert run.returncode == 1
    assert figures["period_jitter_ps"] == pytest.approx(np.std(large[:200], ddof=1) * 1e12, rel=0.1)
    assert figures["doubling_ratio"] < 1


def test_one_cycle_fails(tmp_path):
    times = np.array([SETTLE + 10e-9, SETTLE + 10e-9 + T0])
    write_run(tmp_path, "noise", 1, waveform(times))
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert "full cycles" in run.stderr


def test_too_few_periods_fail(tmp_path):
    write_run(tmp_path, "noise", 1, waveform(crossings(deviations(count=150))))
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert "200 needed" in run.stderr


def test_noise_alone_fails(tmp_path):
    time = np.arange(0, SETTLE + 11e-6, 0.5e-9)
    d = np.random.default_rng(5).normal(0, 0.05, len(time))
    write_run(tmp_path, "noise", 1, (time, d))
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert "no regular oscillation" in run.stderr


def test_off_frequency_fails(tmp_path):
    times = crossings(deviations(), period=T0 * 1.025)
    write_run(tmp_path, "noise", 1, waveform(times))
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert "from 20 MHz" in run.stderr


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path, "noise", 1, waveform(crossings(deviations())))
    (tmp_path / "noise.dat").unlink()
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert "no such waveform file" in run.stderr


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, "noise", 1, waveform(crossings(deviations())))
    lines = (tmp_path / "noise.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert "not a wrdata table" in run.stderr


@pytest.mark.parametrize("line, says", [
    ("jitter: run=noise file=noise.dat vc=1.42 scale=2 settle=2.5e-06 end=1.3e-05", "has scale"),
    ("jitter: run=noise file=noise.dat vc=1.42 scale=1 settle=2.5e-06", "does not read as"),
    ("jitter: run=noise file=noise.dat vc=1.4x2 scale=1 settle=2.5e-06 end=1.3e-05", "is not a number"),
    ("jitter: run=noise file=noise.dat vc=1.42 scale=1 settle=2e-05 end=1.3e-05", "does not lie before"),
])
def test_garbled_run_line_fails(tmp_path, line, says):
    (tmp_path / "run.log").write_text(line + "\n")
    run, _ = post(tmp_path)
    assert run.returncode == 1
    assert says in run.stderr


def test_missing_run_log_and_lone_doubled_run_fail(tmp_path):
    run, _ = post(tmp_path)
    assert run.returncode == 1 and "no such file" in run.stderr
    write_run(tmp_path, "noise", 1, waveform(crossings(deviations())))
    write_run(tmp_path, "double", 2, waveform(crossings(2 * deviations())))
    run, _ = post(tmp_path)
    assert run.returncode == 1 and "come together" in run.stderr


# the bench's own parts

NETLIST = """* test
.subckt ring_vco VDD VSS EN VC VREF IBIAS OUTP OUTN
X0 n1 OUTN t1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=10 l=0.5 m=12 mult=12
X1 OUTP vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1
+ l=4
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C1 n1 VSS 1f
.ends
"""


def test_read_ring_and_its_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    ports, devices = jitter.read_ring(path)
    assert ports == ["VDD", "VSS", "EN", "VC", "VREF", "IBIAS", "OUTP", "OUTN"]
    assert [(d.name, d.drain, d.gate, d.source, d.body) for d in devices] == [
        ("X0", "n1", "OUTN", "t1", "VDD"), ("X1", "OUTP", "vb", "VSS", "VSS")]
    assert devices[1].params == "w=1 l=4"
    outer = jitter.outer_nets(jitter.DECK.read_text(), ports)
    assert [jitter.node(net, outer) for net in ("VSS", "OUTN", "t1", "VDD")] == ["0", "outn", "xdut.t1", "vdd"]


@pytest.mark.parametrize("line, says", [
    ("X3 a b sub_of_mine", "can neither copy nor skip"),
    ("L1 a b 1n", "does not read"),
])
def test_read_ring_refuses_what_it_cannot_copy(tmp_path, line, says):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace(".ends", line + "\n.ends"))
    with pytest.raises(BenchError, match=says):
        jitter.read_ring(path)


def test_read_ring_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        jitter.read_ring(tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text(NETLIST.replace("ring_vco", "other"))
    with pytest.raises(BenchError, match="no subcircuit ring_vco"):
        jitter.read_ring(tmp_path / "cells.spice")


@pytest.mark.parametrize("rising", [True, False])
def test_seek_steps_toward_20_mhz(rising):
    # below 20 MHz VC rises, above it falls, along the model's gain and then by a secant
    f0 = 18e6 if rising else 22e6
    first = jitter.next_vc([(1.45, f0)])
    assert first == pytest.approx(1.45 + (20e6 - f0) / jitter.SEEK_GAIN)
    line = [(1.3, 17e6), (1.5, 21e6)] if rising else [(1.5, 21e6), (1.3, 17e6)]
    assert jitter.next_vc(line) == pytest.approx(1.45)


def test_flicker_slope():
    f = np.array(jitter.NOISE_POINTS)
    assert jitter.flicker_slope(3e-19 / f ** 0.9) == pytest.approx(0.9)
    assert jitter.flicker_slope(np.zeros(3)) == 0
    with pytest.raises(BenchError, match="outside 0.5 to 2"):
        jitter.flicker_slope(1e-24 + 0 * f)


@pytest.mark.parametrize("alpha", [0.85, 1.0, 1.2])
def test_voss_sum_follows_the_flicker_density(alpha):
    end = 13e-6
    holds = jitter.voss_holds(end)
    variances = jitter.voss_variances(1e-19, alpha, holds, 1 / end, jitter.VOSS_TOP)
    f = np.logspace(5.5, 7.5, 200)
    density = 2 * (variances * holds * np.sinc(f[:, None] * holds) ** 2).sum(axis=1)
    assert np.all(np.abs(density / (1e-19 / f ** alpha) - 1) < 0.17)


# the sources in ngspice: their density, measured on a second simulation, and their seed

SOURCE_DECK = """* one device's noise sources into 1 ohm
{sources}
rload a 0 1
.control
set wr_singlescale
set wr_vecnames
setseed {seed}
tran {nt} {end} 0 {nt}
wrdata out.dat v(a)
.endc
.end
"""


def run_sources(folder, source, end, seed=1):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = jitter.source_lines([source], 1, end, {"a": "a", "vss": "0"})
    (folder / "deck.sp").write_text(SOURCE_DECK.format(sources=lines, seed=seed, nt=jitter.NT, end=end))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    table = np.loadtxt(folder / "out.dat", skiprows=1)
    # the held values are constant between changes every NT, so the value at each start of a hold is the series
    grid = np.arange(0, end, jitter.NT) + jitter.NT / 2
    return np.interp(grid, table[:, 0], table[:, 1]), (folder / "out.dat").read_bytes()


def density(series, step, segment=4096):
    """One-sided density by averaged periodograms of Hann-windowed halves-overlapping segments."""
    window = np.hanning(segment)
    starts = range(0, len(series) - segment + 1, segment // 2)
    spectra = [np.abs(np.fft.rfft((series[s:s + segment] - series[s:s + segment].mean()) * window)) ** 2 for s in starts]
    scale = 2 * step / (window ** 2).sum()
    return np.fft.rfftfreq(segment, step), scale * np.mean(spectra, axis=0)


def fake_source(white, flicker, alpha=1.0):
    device = jitter.Device("X0", "a", "g", "VSS", "VSS", jitter.MOS[0], "")
    return jitter.Source(device, 1e-5, 1.0, white, flicker, alpha)


def test_white_source_density_on_a_second_simulation(tmp_path):
    white = 2e-24
    series, first = run_sources(tmp_path / "a", fake_source(white, 0.0), 200e-6)
    f, s = density(series, jitter.NT)
    band = (f > 5e6) & (f < 60e6)
    # the held values lose sinc^2 of their density: 1.2% at 60 MHz
    assert np.mean(s[band] / np.sinc(f[band] * jitter.NT) ** 2) == pytest.approx(white, rel=0.05)
    # the same seed repeats bit for bit, another does not
    _, again = run_sources(tmp_path / "b", fake_source(white, 0.0), 200e-6)
    _, other = run_sources(tmp_path / "c", fake_source(white, 0.0), 200e-6, seed=2)
    assert first == again
    assert first != other


def test_flicker_source_density_on_a_second_simulation(tmp_path):
    coefficient = 1e-17
    series, _ = run_sources(tmp_path, fake_source(1e-30, coefficient, 1.0), 200e-6)
    f, s = density(series, jitter.NT, segment=16384)
    for low, high in ((0.3e6, 1e6), (1e6, 3e6), (3e6, 10e6)):
        band = (f >= low) & (f < high)
        assert np.mean(s[band] * f[band]) == pytest.approx(coefficient, rel=0.2), (low, high)
