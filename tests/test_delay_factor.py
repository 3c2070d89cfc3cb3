import tomllib
from pathlib import Path

import pytest

import tune_post
from tests.loading import script

ROOT = Path(__file__).resolve().parent.parent
delay_factor = script("vco/delay_factor.py")


def test_factor_by_hand():
    # 20 MHz x 6 x 853.4 fF x 0.4 V / 24.51 uA
    assert delay_factor.factor(20e6, 853.4e-15, 24.51e-6) == pytest.approx(1.6713, rel=1e-4)


def test_node_capacitance_of_the_sizing():
    assert delay_factor.node_capacitance({"node": {"mim_ff": 700, "total_ff": 853.4}}) == pytest.approx(853.4e-15)


def test_the_committed_node_is_its_parts():
    # MiM, junctions at tt and the mean extracted wiring, to the sizing's four digits
    node = tomllib.loads((ROOT / "vco" / "sizing.toml").read_text())["node"]
    wiring = sum(node["wiring_ff"].values()) / len(node["wiring_ff"])
    assert node["total_ff"] == pytest.approx(node["mim_ff"] + node["junction_ff"]["tt"] + wiring, rel=2e-4)


@pytest.mark.parametrize("table", [{}, {"node": {"mim_ff": 700}}, {"node": {"total_ff": "x"}},
                                   {"node": {"total_ff": 0}}, {"node": {"total_ff": -853.4}}, {"node": 3}])
def test_a_sizing_without_its_node_table_fails(table):
    with pytest.raises(delay_factor.FactorError):
        delay_factor.node_capacitance(table)


def band(name, frequency):
    run = tune_post.Run(name, 1.5, f"{name}.dat", 1e-6, 1.6e-6, None, False, frequency, 0.0, 0.0, 3.3)
    return tune_post.Result(run, "", frequency)


@pytest.mark.parametrize("order", [1, -1])
def test_the_run_nearest_20_mhz(monkeypatch, order):
    # a coarse run nearer 20 MHz is not a band run and does not count
    results = [band("band_3", 19.2e6), band("coarse_4", 20.0e6), band("band_4", 20.3e6), band("band_5", 21.1e6)][::order]
    monkeypatch.setattr(tune_post, "measure_folder", lambda folder: results)
    assert delay_factor.nearest_run("folder").run.name == "band_4"


def test_a_folder_without_a_band_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("nothing\n")
    with pytest.raises(delay_factor.FactorError):
        delay_factor.nearest_run(tmp_path)
