import pytest

from tests.conftest import CELLS, MOS_CELLS, SWEEP
from wurlay.checks.gates import compare, measure_gates, off_grid, read_top, region
from wurlay.cell import read_any


@pytest.mark.parametrize("path", MOS_CELLS + SWEEP, ids=lambda path: path.stem)
def test_drawn_gates_equal_the_spec(built, path):
    spec = read_any(path)
    gates = measure_gates(built[spec.name]["gds"])
    assert len(gates) == spec.fingers
    assert {(gate.w, gate.l) for gate in gates} == {(spec.w, spec.l)}
    assert compare(spec, gates) == []


@pytest.mark.parametrize("path", CELLS + SWEEP, ids=lambda path: path.stem)
def test_every_vertex_is_on_the_grid(built, path):
    assert off_grid(built[path.stem]["gds"]) == []


def test_gate_area_of_the_load_equals_hand_calculation(built):
    # 4 fingers of W = 2 um and L = 2.5 um: 4 x 2 x 2.5 = 20 um2
    gates = measure_gates(built["nfet_load"]["gds"])
    assert sum(gate.area for gate in gates) / 1e6 == pytest.approx(20.0, abs=1e-9)


def test_fingers_share_diffusion_on_one_pitch(built):
    gates = measure_gates(built["pfet_pair"]["gds"])
    steps = {b.x0 - a.x0 for a, b in zip(gates, gates[1:])}
    # L + 2 x licon.11 + licon.1 = 500 + 110 + 170
    assert steps == {780}


def taps(gds):
    layout, cell = read_top(gds)
    return region(layout, cell, "tap").merged().count()


def test_a_finger_beyond_the_latchup_reach_gets_a_second_tap(built):
    # a tap reaches 15 um (LU.2, LU.3): W = 1.235 um needs one, W = 25 um two
    assert taps(built["pfet_odd"]["gds"]) == 1
    assert taps(built["pfet_wide"]["gds"]) == 2


def test_sweep_configuration_lists_every_sweep_spec():
    import tomllib

    from tests.conftest import ROOT

    config = tomllib.loads((ROOT / "tests" / "cases" / "drawer_sweep.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(path.stem for path in SWEEP)
