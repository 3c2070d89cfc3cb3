import re

import pytest

from wurlay.checks import pair_caps
from wurlay.checks.gates import CheckError

HAND = """* cell, extracted by Magic
.subckt cell OUTP OUTN INP VDD VSS
X0 OUTP INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
Cw0 OUTP OUTN 2f
Cw1 OUTP VDD 0.003p
Cw2 OUTP VSS 1e-15
Cw3 INP OUTP
+ 4e-15
Cw4 OUTP OUTP 7f
Cw5 OUTN VSS 0.000001n
Cw6 OUTN INP 4.5e-15
cw7 VDD VSS 0.000000001u
Cw8 INP VSS 0.000000000002m
Rsubstrate VSS 0 1m
.ends cell
"""


def write(tmp_path, capacitors, pairs='[["OUTP", "OUTN"]]'):
    spec = tmp_path / "cell.toml"
    spec.write_text(f"pairs = {pairs}\n")
    netlist = tmp_path / "cell.spice"
    lines = [f"Cw{n} {first} {second} {value}" for n, (first, second, value) in enumerate(capacitors)]
    netlist.write_text("\n".join([".subckt cell OUTP OUTN VSS", *lines, ".ends cell"]) + "\n")
    return f"{spec}:{netlist}"


def test_every_other_net_counts_once(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(HAND)
    cell, totals = pair_caps.read_capacitance(path)
    assert cell == "cell"
    # OUTP: 2 + 3 + 1 + 4 fF, its own Cw4 left out; OUTN: 2 + 1 + 4.5; INP: 4 + 4.5 + 2
    expected = {"OUTP": 10, "OUTN": 7.5, "INP": 10.5, "VDD": 4, "VSS": 5}
    assert {net: value * 1e15 for net, value in totals.items()} == pytest.approx(expected)


@pytest.mark.parametrize("smaller, passes", [(98.1, True), (98.01, True), (97.9, False)],
                         ids=["1.9%", "1.99% of the larger, over 2% of the smaller", "2.1%"])
@pytest.mark.parametrize("larger_net", ["OUTP", "OUTN"])
def test_limit_of_the_larger(tmp_path, capsys, smaller, passes, larger_net):
    values = {"OUTP": smaller, "OUTN": smaller, larger_net: 100}
    argument = write(tmp_path, [(net, "VSS", f"{value}f") for net, value in values.items()])
    assert pair_caps.main([argument]) == (0 if passes else 1)
    line = capsys.readouterr().out.strip()
    assert line.startswith("cell OUTP OUTN: ")
    assert line.endswith(f"{100 - smaller:.2f}% apart, {'OK' if passes else 'FAIL'}")


@pytest.mark.parametrize("pairs", ['[["OUTP", "OUTX"]]', '[["OUTP", "OUTN"], ["INP", "INN"]]'])
def test_net_without_a_capacitor_fails(tmp_path, capsys, pairs):
    argument = write(tmp_path, [("OUTP", "VSS", "1f"), ("OUTN", "VSS", "1f")], pairs)
    assert pair_caps.main([argument]) == 1
    assert "no capacitor names" in capsys.readouterr().out


def test_a_net_is_found_in_either_case(tmp_path, capsys):
    # the extraction keeps a label's case on the ports alone, as ring_vco's n1p for the net list's N1P
    argument = write(tmp_path, [("OUTP", "VSS", "1f"), ("outn", "VSS", "1f")], '[["OUTP", "OUTN"]]')
    assert pair_caps.main([argument]) == 0
    assert capsys.readouterr().out.strip() == "cell OUTP OUTN: 1.000 fF, 1.000 fF, 0.00% apart, OK"


def test_nets_that_differ_only_in_case_fail(tmp_path, capsys):
    argument = write(tmp_path, [("OUTP", "VSS", "1f"), ("OUTN", "VSS", "1f"), ("outn", "VSS", "1f")])
    assert pair_caps.main([argument]) == 1
    assert "OUTN and outn differ only in case, FAIL" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path, capsys):
    spec = tmp_path / "cell.toml"
    spec.write_text('pairs = [["OUTP", "OUTN"]]\n')
    assert pair_caps.main([f"{spec}:{tmp_path / 'cell.spice'}", "no_netlist_named"]) == 1
    assert capsys.readouterr().out.splitlines() == [f"{tmp_path / 'cell.spice'}: no such file, FAIL",
                                                    "no_netlist_named: not SPEC:NETLIST, FAIL"]


@pytest.mark.parametrize("text, message", [
    (".subckt cell OUTP OUTN\nCw0 OUTP OUTN 1.3x\n.ends\n", "value 1.3x is not a capacitance"),
    (".subckt cell OUTP OUTN\nCw0 OUTP OUTN -1f\n.ends\n", "value -1f is not a capacitance"),
    (".subckt cell OUTP OUTN\nCw0 OUTP 1f\n.ends\n", "has 3 fields"),
    (".subckt cell OUTP OUTN\nCw0 OUTP OUTN 1f m=2\n.ends\n", "has 5 fields"),
    ("Cw0 OUTP OUTN 1f\n", "outside a .subckt"),
    (".subckt cell OUTP OUTN\nCw0 OUTP OUTN 1f\n", "ends inside cell"),
    ("* nothing\n", "no .subckt"),
    (".subckt cell OUTP OUTN\nCw0 OUTP VSS 0\nCw1 OUTN VSS 0\n.ends\n", "no capacitance on either net"),
    (".subckt cell OUTP OUTN\nX0 OUTP OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n", "no capacitor"),
    (".subckt leaf A\nCw0 A B 1f\n.ends\n.subckt cell OUTP OUTN\nX0 OUTP leaf\n.ends\n", "2 subcircuits"),
    ("+ 1f\n.subckt cell OUTP OUTN\n.ends\n", "continuation with no line"),
    (".subckt stage OUTP OUTN\nCw0 OUTP OUTN 1f\n.ends\n", "the netlist of stage, not of cell"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    argument = write(tmp_path, [])
    (tmp_path / "cell.spice").write_text(text)
    assert pair_caps.main([argument]) == 1
    assert message in capsys.readouterr().out


def test_unreadable_netlist_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(CheckError, match="not a readable netlist"):
        pair_caps.read_capacitance(path)


@pytest.mark.parametrize("text, message", [
    ("", "no pairs"),
    ('pairs = "OUTP OUTN"\n', "is not a list"),
    ("pairs = []\n", "is not a list"),
    ('pairs = [["OUTP"]]\n', "is not [NET, NET]"),
    ('pairs = [["OUTP", 3]]\n', "is not [NET, NET]"),
    ('pairs = [["OUTP", "OUTN", "VSS"]]\n', "is not [NET, NET]"),
    ('pairs = [["OUTP", "OUTP"]]\n', "paired with itself"),
    ('pairs = [["OUTP", "OUTN"]\n', "not a readable spec"),
])
def test_garbled_pairs_fail(tmp_path, text, message):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=re.escape(message)):
        pair_caps.read_pairs(path)


def test_missing_spec_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        pair_caps.read_pairs(tmp_path / "cell.toml")
