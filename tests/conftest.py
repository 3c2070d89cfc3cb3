import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the bench scripts import their shared helpers from bench/, as they do when signoff runs them
sys.path.insert(0, str(ROOT / "bench"))
CELLS = sorted((ROOT / "cells").glob("*.toml"))
SWEEP = sorted((ROOT / "tests" / "cases" / "drawer_sweep").glob("*.toml"))
MIMS = [path for path in CELLS if "capacitors" in tomllib.loads(path.read_text())]
MOS_CELLS = [path for path in CELLS if path not in MIMS]
ARRAYS = [path for path in CELLS if "pattern" in tomllib.loads(path.read_text()) and path not in MIMS]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    from wurlay.cell import write_cell

    folder = tmp_path_factory.mktemp("build")
    return {path.stem: write_cell(path, folder) for path in CELLS + SWEEP}


@pytest.fixture(scope="session")
def magic(built, tmp_path_factory):
    """A function that gives the path of Magic's netlist of a built cell, extracted once by signoff."""
    folder = tmp_path_factory.mktemp("extract")
    done = {}

    def extracted(cell):
        if cell not in done:
            layout = Path(built[cell]["gds"]).parent / "{cell}.gds"
            schematic = Path(built[cell]["spice"]).parent / "{cell}.spice"
            config = folder / f"{cell}.toml"
            config.write_text(f'include = "{ROOT / "signoff" / "vco.limits.toml"}"\nname = "{cell}"\n[library]\n'
                              f'cells = ["{cell}"]\nlayout = "{layout}"\nschematic = "{schematic}"\n')
            run = subprocess.run(["signoff", "extract", config.name, cell], cwd=folder, capture_output=True,
                                 text=True)
            assert run.returncode == 0, run.stdout + run.stderr
            done[cell] = folder / "build" / "extracted" / f"{cell}.spice"
        return done[cell]

    return extracted
