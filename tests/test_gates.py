import shutil

import klayout.db as db
import pytest

from wurlay.checks.gates import CheckError, compare, main, measure_gates, off_grid
from wurlay.spec import mos_spec
from wurlay.tech import LAYERS


def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cell())
    layout.write(str(target))
    return target


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        measure_gates(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path, built):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(built["nfet_min"]["gds"].read_bytes()[:100])
    with pytest.raises(CheckError, match="not a readable layout"):
        measure_gates(garbled)


def test_one_nm_off_the_grid_is_found(tmp_path, built):
    def nudge(layout, cell):
        cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 231, 400))

    target = edited(built["nfet_min"]["gds"], tmp_path / "nudged.gds", nudge)
    assert sorted(off_grid(target)) == [("68/20", 231, 0), ("68/20", 231, 400)]


def test_on_grid_step_passes(tmp_path, built):
    def step(layout, cell):
        cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 235, 400))

    assert off_grid(edited(built["nfet_min"]["gds"], tmp_path / "step.gds", step)) == []


def test_gate_one_grid_step_long_is_reported(tmp_path, built):
    def widen(layout, cell):
        cell.shapes(layout.layer(*LAYERS["poly"])).insert(db.Box(780, 0, 790, 420))

    target = edited(built["nfet_min"]["gds"], tmp_path / "long.gds", widen)
    spec = mos_spec({"name": "nfet_min", "device": "nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 1})
    gates = measure_gates(target)
    assert [(gate.w, gate.l) for gate in gates] == [(420, 505)]
    assert compare(spec, gates) != []


def test_missing_finger_is_reported(built):
    spec = mos_spec({"name": "nfet_min", "device": "nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 2})
    assert "1 gates drawn, 2 fingers" in compare(spec, measure_gates(built["nfet_min"]["gds"]))[0]


def test_command_fails_without_a_build(tmp_path, capsys):
    spec = tmp_path / "nfet_min.toml"
    spec.write_text('device = "nfet_g5v0d10v5"\nw = 0.42\nl = 0.5\nfingers = 1\n')
    assert main([str(spec), "--build", str(tmp_path / "build")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_command_passes_on_a_built_cell(built, capsys):
    from tests.conftest import ROOT

    build = built["nfet_min"]["gds"].parent.parent
    assert main([str(ROOT / "cells" / "nfet_min.toml"), "--build", str(build)]) == 0
