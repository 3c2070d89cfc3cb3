"""Synthetic waveforms as the ring's benches write them, and the figures that a post script prints,
for the tests of the post scripts."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

HEADER = ("time", "v(outp)", "v(outn)", "i(vdd)", "v(en)", "v(xdut.vbn)")
VBN = 1.6


# synthetic waveforms

def uneven_time(stop, step=0.5e-9, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop / step * 1.1) + 10) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def columns(time, d, current=180e-6, phase=None):
    ripple = np.zeros_like(time) if phase is None else 0.2 * np.sin(2 * phase)
    return {"time": time, "v(outp)": 0.4 + d / 2, "v(outn)": 0.4 - d / 2, "i(vdd)": -current * (1 + ripple),
            "v(xdut.vbn)": np.full_like(time, VBN)}


def sine(time, frequency, swing, begin=0.0):
    phase = 2 * np.pi * frequency * np.clip(time - begin, 0, None)
    return np.where(time >= begin, swing / 2 * np.sin(phase), 0.0), phase


def settling_sine(time, edge, frequency, swing, tau, frequency_step, swing_step):
    elapsed = np.clip(time - edge, 0, None)
    decay = np.exp(-elapsed / tau)
    phase = 2 * np.pi * frequency * (elapsed + frequency_step * tau * (1 - decay))
    amplitude = swing / 2 * (1 - swing_step * decay)
    return np.where(time >= edge, amplitude * np.sin(phase), 0.0), phase


def write_dat(path, wave, edge=0.0):
    enable = np.where(wave["time"] >= edge, 3.3, 0.0)
    table = np.column_stack([wave[name] for name in HEADER[:4]] + [enable, wave["v(xdut.vbn)"]])
    np.savetxt(path, table, fmt="% .10e", header=" ".join(f"{name:<16}" for name in HEADER), comments=" ")


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, mark, value = line.partition(" = ")
        if mark:
            assert name not in figures, f"{name} printed twice"
            figures[name] = float(value)
    return figures


def write_runs(folder, bench, runs, window):
    """A run.log of steady sine runs in the form that the ring's benches write, with their waveforms.
    runs holds (name, vc, f_mhz, swing_mv, vdd), and window(name) gives a run's window and end."""
    lines = [f"Circuit: ring VCO {bench} bench", ""]
    for seed, (name, vc, f_mhz, swing_mv, vdd) in enumerate(runs):
        begin, end = window(name)
        time = uneven_time(end, seed=seed)
        d, phase = sine(time, f_mhz * 1e6, swing_mv * 1e-3, begin=0.1e-6)
        write_dat(folder / f"{name}.dat", columns(time, d, phase=phase), edge=50e-9)
        lines.append(f"{bench}: run={name} vc={vc:g} file={name}.dat window={begin:.6e} end={end:.6e} edge=none "
                     f"start=0 meas_f={f_mhz * 1e6:.6e} ibias_low=-1.6e-12 ibias_high=2.1e-15 vdd={vdd:g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def run_post(script, folder, corner="tt"):
    """A post script of bench/ run as signoff runs it, on folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, f"bench/{script}"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
