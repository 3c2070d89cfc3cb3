"""The swing and pushing benches held at one point each by a second simulation."""
import re

import pytest

import pushing_post
import swing_post
from tests import spice
from tune_post import measure_folder

# signoff numbers its samples from 1 and seeds each with its number
SEED = 1
SWING_WINDOW = (1.2e-6, 1.8e-6)
PUSH_WINDOW = (1.8e-6, 3.3e-6)
PUSH_PERIODS = 20
SUPPLIES = (3.2, 3.3, 3.4)


def elements(bench, vc, vsup=None):
    """The bench's circuit with VC fixed, and the supply fixed where a supply is given, without its
    .control section."""
    body = spice.bench_body(bench).split(".control", 1)[0]
    body, count = re.subn(r"^vvc vc 0 \S+$", f"vvc vc 0 {vc!r}", body, flags=re.M)
    assert count == 1, f"{bench}.sp has no single vvc line"
    if vsup is not None:
        body, count = re.subn(r"^\.param vsup=\S+$", f".param vsup={vsup!r}", body, flags=re.M)
        assert count == 1, f"{bench}.sp has no single vsup line"
    return body


def measured(folder, bench):
    return {result.run.name: result for result in measure_folder(folder, bench)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both benches, then the plain transients at the points that they found, two runs at a time."""
    folder = tmp_path_factory.mktemp("points")
    spice.write_ring(folder)
    folders = {name: folder / name for name in ("swing", "pushing", "swing_plain", "swing_nominal")}
    folders.update({f"supply_{vdd}": folder / f"supply_{vdd}" for vdd in SUPPLIES})
    for path in folders.values():
        path.mkdir()
        (path / "ring_vco.spice").symlink_to(folder / "ring_vco.spice")

    swing = spice.start(folders["swing"], f"* swing bench, sample {SEED}\n{spice.header('tt', SEED)}"
                                          f"{spice.bench_body('swing')}")
    pushing = spice.start(folders["pushing"], f"* pushing bench\n{spice.header('tt')}{spice.bench_body('pushing')}")
    spice.finish(swing)
    swing_results = measured(folders["swing"], "swing")
    point = swing_results["point_20"]

    # the same sample at the point's VC, and the nominal circuit there, read by .meas
    measures = (f".tran 0.5n {SWING_WINDOW[1]}\n"
                f".meas tran swing_pp pp par('v(outp)-v(outn)') from={SWING_WINDOW[0]} to={SWING_WINDOW[1]}\n"
                f".meas tran t_first when par('v(outp)-v(outn)')=0 rise=1 from={SWING_WINDOW[0]}\n"
                f".meas tran t_sixth when par('v(outp)-v(outn)')=0 rise=6 from={SWING_WINDOW[0]}\n.end\n")
    plain = spice.start(folders["swing_plain"], f"* plain transient, sample {SEED}\n{spice.header('tt', SEED)}"
                                                f"{elements('swing', point.run.vc)}{measures}")
    spice.finish(pushing)
    nominal = spice.start(folders["swing_nominal"], f"* plain transient, nominal\n{spice.header('tt')}"
                                                    f"{elements('swing', point.run.vc)}{measures}")
    outputs = {"swing_plain": spice.finish(plain), "swing_nominal": spice.finish(nominal)}

    pushing_results = measured(folders["pushing"], "pushing")
    vc = pushing_results["supply_nominal"].run.vc
    measures = (f".tran 0.5n {PUSH_WINDOW[1]}\n"
                f".meas tran t_first when par('v(outp)-v(outn)')=0 rise=1 from={PUSH_WINDOW[0]}\n"
                f".meas tran t_last when par('v(outp)-v(outn)')=0 rise={PUSH_PERIODS + 1} from={PUSH_WINDOW[0]}\n.end\n")
    started = [(vdd, spice.start(folders[f"supply_{vdd}"], f"* plain transient at {vdd} V\n{spice.header('tt')}"
                                                          f"{elements('pushing', vc, vdd)}{measures}"))
               for vdd in SUPPLIES]
    for vdd, process in started:
        outputs[f"supply_{vdd}"] = spice.finish(process)
    return {"swing": swing_results, "pushing": pushing_results, "outputs": outputs}


def meas_frequency(output, first, last, periods):
    return periods / (spice.printed_value(output, last) - spice.printed_value(output, first))


def test_swing_against_a_plain_transient_of_the_same_sample(runs):
    point = runs["swing"]["point_20"]
    output = runs["outputs"]["swing_plain"]
    assert point.fault == ""
    # the same sample: the plain run's frequency is the bench's
    assert meas_frequency(output, "t_first", "t_sixth", 5) == pytest.approx(point.frequency, rel=1e-3)
    assert spice.printed_value(output, "swing_pp") == pytest.approx(point.swing, rel=0.01)


def test_the_sample_is_not_the_nominal_circuit(runs):
    # without mismatch the ring runs at another frequency at the sample's VC, so the plain run above
    # held a drawn sample
    point = runs["swing"]["point_20"]
    nominal = meas_frequency(runs["outputs"]["swing_nominal"], "t_first", "t_sixth", 5)
    assert abs(nominal / point.frequency - 1) > 0.01


def test_the_bench_figures_of_the_sample(runs):
    figures, reasons, faults = swing_post.evaluate(list(runs["swing"].values()))
    assert (reasons, faults) == ([], [])
    assert figures["n_band"] == 3
    assert figures["swing_min_mv"] <= runs["swing"]["point_20"].swing * 1e3 <= figures["swing_max_mv"]


def test_pushing_against_three_plain_transients(runs):
    figures, reasons, faults = pushing_post.evaluate(list(runs["pushing"].values()))
    assert (reasons, faults) == ([], [])
    low, nominal, high = (meas_frequency(runs["outputs"][f"supply_{vdd}"], "t_first", "t_last", PUSH_PERIODS)
                          for vdd in SUPPLIES)
    assert nominal == pytest.approx(runs["pushing"]["supply_nominal"].frequency, rel=1e-4)
    hand = abs(high - low) / nominal / (SUPPLIES[2] - SUPPLIES[0]) * 100
    assert figures["push_pct_per_v"] == pytest.approx(hand, rel=0.01)
