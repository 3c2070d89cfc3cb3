import re
import subprocess
import sys
from pathlib import Path

import pytest

import loads

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loads"
RING_DECKS = [path for path in sorted((ROOT / "bench").glob("*.sp")) if loads.has_ring(path.read_text())]


def test_the_ring_benches_are_found():
    assert {path.name for path in RING_DECKS} >= {"tune.sp", "swing.sp", "pushing.sp", "powerdown.sp"}


@pytest.mark.parametrize("deck", RING_DECKS, ids=lambda path: path.name)
def test_every_ring_bench_loads_both_outputs_and_nothing_inside_the_ring(deck):
    assert loads.load_faults(deck.read_text()) == []


@pytest.mark.parametrize("case", ["loaded", "near_tolerance", "no_ring"])
def test_loaded_cases_pass(case):
    assert loads.load_faults((CASES / f"{case}.sp").read_text()) == []


@pytest.mark.parametrize("case, faults", [
    ("one_missing", ["line 2: ring_vco's OUTN (outn) carries 0 fF to ground, 100 fF needed"]),
    ("just_under", ["line 2: ring_vco's OUTN (outn) carries 99.8 fF to ground, 100 fF needed"]),
    ("just_over", ["line 2: ring_vco's OUTP (outp) carries 100.2 fF to ground, 100 fF needed"]),
    ("differential", ["line 2: ring_vco's OUTP (outp) carries 0 fF to ground, 100 fF needed",
                      "line 2: ring_vco's OUTN (outn) carries 0 fF to ground, 100 fF needed"]),
    ("in_control", ["line 2: ring_vco's OUTP (outp) carries 0 fF to ground, 100 fF needed",
                    "line 2: ring_vco's OUTN (outn) carries 0 fF to ground, 100 fF needed"]),
    ("output_extra", ["line 2: ring_vco's OUTP (outp) carries 273.9 fF to ground, 100 fF needed"]),
])
def test_unloaded_cases_fail(case, faults):
    assert loads.load_faults((CASES / f"{case}.sp").read_text()) == faults


@pytest.mark.parametrize("case, says", [
    ("expression", "capacitor value '{cl}' is not a plain number"),
    ("short_instance", "ring_vco has 7 nodes, 8 expected"),
])
def test_unreadable_cases_fail(case, says):
    with pytest.raises(loads.DeckError, match=says.replace("{", r"\{").replace("}", r"\}")):
        loads.load_faults((CASES / f"{case}.sp").read_text())


DECK = "* title\nxdut vdd 0 en vc vref ibias outp outn ring_vco\ncp outp 0 100f\ncn outn 0 100f\n"


def test_an_output_on_ground_fails():
    deck = DECK.replace("ibias outp outn", "ibias 0 outn")
    assert loads.load_faults(deck) == ["line 2: ring_vco's OUTP is on ground"]


def test_the_title_line_is_no_element():
    assert loads.load_faults(DECK) == []
    assert not loads.has_ring("xdut vdd 0 en vc vref ibias outp outn ring_vco\n.end\n")


@pytest.mark.parametrize("tail, says", [
    (".ends\n", ".ends without its .subckt"),
    (".subckt other a b\n", "a .subckt is not closed by .ends"),
    (".control\nop\n", "line 5: .control is not closed by .endc"),
])
def test_an_open_section_fails(tail, says):
    with pytest.raises(loads.DeckError, match=re.escape(says)):
        loads.load_faults(DECK + tail)


@pytest.mark.parametrize("text, value", [
    ("50f", 50e-15), ("50fF", 50e-15), ("0.05p", 50e-15), ("5e-14", 50e-15), ("1meg", 1e6), ("2m", 2e-3),
])
def test_spice_values(text, value):
    assert loads.spice_value(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["50x", "", "f50", "5..0f"])
def test_garbled_values_fail(text):
    with pytest.raises(loads.DeckError, match="not a plain number"):
        loads.spice_value(text, "here")


def run_script(*paths):
    return subprocess.run([sys.executable, "bench/loads.py", *map(str, paths)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_script_passes_on_the_benches():
    run = run_script(*sorted((ROOT / "bench").glob("*.sp")))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("paths", [
    [CASES / "loaded.sp", CASES / "one_missing.sp"],
    [CASES / "expression.sp"],
    [CASES / "loaded.sp", CASES / "inner_capacitor.sp"],
    [CASES / "absent.sp"],
    [],
])
def test_script_fails(paths):
    run = run_script(*paths)
    assert run.returncode == 1
    assert run.stdout or run.stderr


# capacitors inside the ring

INSIDE = "line {}: {} is on {}, inside the ring; the extracted block carries its own wiring"


def test_a_capacitor_inside_the_ring_fails():
    assert loads.load_faults((CASES / "inner_capacitor.sp").read_text()) == [INSIDE.format(5, "cwire1p", "xdut.n1p")]


@pytest.mark.parametrize("line", ["cnode xdut.vbn 0 10f", "c0 0 XDUT.n1n 0", "cx xdut.n1p xdut.n1n 1e-18"])
def test_a_capacitor_of_any_name_and_value_inside_the_ring_fails(line):
    name, first, second = line.split()[:3]
    assert loads.load_faults(DECK + line + "\n") == [INSIDE.format(5, name, second if first == "0" else first)]


def test_every_capacitor_inside_the_ring_is_named():
    deck = DECK + "cwire1p xdut.n1p 0 156.4f\ncwire1n xdut.n1n 0\n+ 156.7f\n"
    assert loads.load_faults(deck) == [INSIDE.format(5, "cwire1p", "xdut.n1p"), INSIDE.format(6, "cwire1n", "xdut.n1n")]


def test_a_net_of_another_instance_is_not_inside_the_ring():
    assert loads.load_faults(DECK + "xinv a y vdd 0 vco_inv\ncy xinv.y 0 10f\n") == []


def test_a_deck_without_the_ring_is_not_judged():
    assert loads.load_faults("* title\nxinv a y vdd 0 vco_inv\ncwire1p xinv.y 0 156.4f\n") == []


@pytest.mark.parametrize("line, says", [
    ("cwire1p xdut.n1p 0 big", "line 5: capacitor value 'big' is not a plain number"),
    ("cwire1p xdut.n1p 0", "line 5: capacitor cwire1p has no value"),
])
def test_a_garbled_capacitor_fails(line, says):
    with pytest.raises(loads.DeckError, match=re.escape(says)):
        loads.load_faults(DECK + line + "\n")


def test_the_command_judges_capacitors_inside_the_ring(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    assert loads.main([str(deck)]) == 0
    deck.write_text(DECK + "cwire1p xdut.n1p 0 156.4f\n")
    assert loads.main([str(deck)]) == 1
