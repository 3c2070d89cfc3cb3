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
    assert {path.name for path in RING_DECKS} >= {"tune.sp", "powerdown.sp"}


@pytest.mark.parametrize("deck", RING_DECKS, ids=lambda path: path.name)
def test_every_ring_bench_loads_both_outputs(deck):
    assert loads.load_faults(deck.read_text()) == []


@pytest.mark.parametrize("case", ["loaded", "near_tolerance", "no_ring"])
def test_loaded_cases_pass(case):
    assert loads.load_faults((CASES / f"{case}.sp").read_text(), {}) == []


@pytest.mark.parametrize("case, faults", [
    ("one_missing", ["line 2: ring_vco's OUTN (outn) carries 0 fF to ground, 50 fF needed"]),
    ("just_under", ["line 2: ring_vco's OUTN (outn) carries 49.9 fF to ground, 50 fF needed"]),
    ("just_over", ["line 2: ring_vco's OUTP (outp) carries 50.1 fF to ground, 50 fF needed"]),
    ("differential", ["line 2: ring_vco's OUTP (outp) carries 0 fF to ground, 50 fF needed",
                      "line 2: ring_vco's OUTN (outn) carries 0 fF to ground, 50 fF needed"]),
    ("in_control", ["line 2: ring_vco's OUTP (outp) carries 0 fF to ground, 50 fF needed",
                    "line 2: ring_vco's OUTN (outn) carries 0 fF to ground, 50 fF needed"]),
])
def test_unloaded_cases_fail(case, faults):
    assert loads.load_faults((CASES / f"{case}.sp").read_text(), {}) == faults


@pytest.mark.parametrize("case, says", [
    ("expression", "capacitor value '{cl}' is not a plain number"),
    ("short_instance", "ring_vco has 7 nodes, 8 expected"),
])
def test_unreadable_cases_fail(case, says):
    with pytest.raises(loads.DeckError, match=says.replace("{", r"\{").replace("}", r"\}")):
        loads.load_faults((CASES / f"{case}.sp").read_text(), {})


DECK = "* title\nxdut vdd 0 en vc vref ibias outp outn ring_vco\ncp outp 0 50f\ncn outn 0 50f\n"


def test_an_output_on_ground_fails():
    deck = DECK.replace("ibias outp outn", "ibias 0 outn")
    assert loads.load_faults(deck, {}) == ["line 2: ring_vco's OUTP is on ground"]


def test_the_title_line_is_no_element():
    assert loads.load_faults(DECK, {}) == []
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
    [CASES / "absent.sp"],
    [],
])
def test_script_fails(paths):
    run = run_script(*paths)
    assert run.returncode == 1
    assert run.stdout or run.stderr


# wiring stand-ins

WIRING = {"n1p": 134.3e-15, "OUTP": 136.5e-15, "OUTN": 131.9e-15}
WIRED = DECK + "cwire1p xdut.n1p 0 134.3f\ncwire3p outp 0 136.5f\ncwire3n outn 0 131.9f\n"


def test_stand_ins_of_the_sizing_pass():
    assert loads.load_faults(WIRED, WIRING) == []


@pytest.mark.parametrize("value, passes", [("134.43f", True), ("134.45f", False), ("134.17f", True),
                                           ("134.15f", False)])
def test_stand_in_tolerance(value, passes):
    deck = WIRED.replace("134.3f", value)
    assert (loads.load_faults(deck, WIRING) == []) is passes


def test_a_missing_stand_in_fails():
    deck = WIRED.replace("cwire1p xdut.n1p 0 134.3f\n", "")
    assert loads.load_faults(deck, WIRING) == [
        "line 2: ring_vco's n1p (xdut.n1p) has a wiring stand-in of 0 fF, 134.3 fF in the sizing"]


def test_a_stand_in_is_no_output_load():
    # the load alone must still be 50 fF, whatever the stand-in on the same net
    deck = WIRED.replace("cp outp 0 50f\n", "")
    assert loads.load_faults(deck, WIRING) == ["line 2: ring_vco's OUTP (outp) carries 0 fF to ground, 50 fF needed"]


def test_a_load_is_no_stand_in():
    deck = WIRED.replace("cwire3n outn 0 131.9f", "cextra outn 0 131.9f")
    assert loads.load_faults(deck, WIRING) == [
        "line 2: ring_vco's OUTN (outn) carries 181.9 fF to ground, 50 fF needed",
        "line 2: ring_vco's OUTN (outn) has a wiring stand-in of 0 fF, 131.9 fF in the sizing"]


def test_a_stand_in_on_another_net_fails():
    deck = WIRED + "cwirebias xdut.vbn 0 10f\n"
    assert loads.load_faults(deck, WIRING) == ["a wiring stand-in on xdut.vbn, which is no stage node of a ring_vco"]


def test_the_sizing_gives_six_stand_ins():
    wiring = loads.stand_ins()
    assert list(wiring) == ["n1p", "n1n", "n2p", "n2n", "OUTP", "OUTN"]
    assert all(100e-15 < value < 200e-15 for value in wiring.values())


@pytest.mark.parametrize("text", [None, "[node]\nmim_ff = 700\n", "[node.stand_in_ff]\nn1p = \"big\"\n",
                                  "[node.stand_in_ff]\n", "[node.stand_in_ff\n"])
def test_a_sizing_without_stand_ins_fails(tmp_path, text):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loads.DeckError):
        loads.stand_ins(path)


def test_the_command_fails_on_a_deck_without_stand_ins(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    assert loads.main([str(deck)]) == 1
