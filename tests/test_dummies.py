import pytest

from tests.loading import script

dummies = script("vco/dummies.py")

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"

# Magic's form: one line a finger, the tail dummies kept, the bulk dummies shorted to VDD and VBN
EXTRACTED = f"""* block, extracted by Magic
.subckt block VDD VSS OUTP
X0 outn inp t1 VDD {PFET} ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=0.5
X1 t1 VDD t1 VDD {PFET} ad=2.85 pd=20.57 as=1.4 ps=10.28 w=10 l=0.5
X2 t1 VDD t1 VDD {PFET} ad=2.85 pd=20.57 as=1.4 ps=10.28 w=10 l=0.5
X3 VDD VDD VDD VDD {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1
X4 vbn vbn vbn vbn {PFET} ad=0.1 pd=1 as=0.1 ps=1 w=10 l=0.5
X5 xvtoi_x VSS xvtoi_x VSS {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=10 l=1
C0 t1 VSS 2.1f
.ends
"""

# the netlist for LVS: the schematic's devices, then the cells' dummy lines
LISTED = f"""* block for LVS
.subckt block VDD VSS OUTP
XS1_XM1 OUTN INP T1 VDD {PFET} w=10 l=0.5 m=12 mult=12
Xpair1_DUMMY_0 T1 VDD T1 VDD {PFET} w=10 l=0.5 ad=2.85 as=1.4 pd=20.57 ps=10.28
Xpair1_DUMMY_13 T1 VDD T1 VDD {PFET} w=10 l=0.5 ad=1.4 as=2.85 pd=10.28 ps=20.57
Xvtoi_mvi_DUMMY_0 XVTOI_X VSS XVTOI_X VSS {NFET} w=10 l=1
.ends
"""


def run(tmp_path, extracted, listed):
    first, second = tmp_path / "extracted.spice", tmp_path / "listed.spice"
    first.write_text(extracted)
    second.write_text(listed)
    return dummies.main([str(first), str(second)])


def test_the_kept_dummies_match_in_either_case(tmp_path, capsys):
    assert run(tmp_path, EXTRACTED, LISTED) == 0
    assert capsys.readouterr().out.strip() == "pass  kept dummies: the 3 that extraction keeps are the 3 listed"


def test_a_dummy_on_its_bulk_is_not_kept():
    found = dummies.kept(EXTRACTED, "extracted")
    assert sum(found.values()) == 3
    assert not any(key[0] in ("vdd", "vbn") for key in found)


def test_m_counts_its_fingers():
    text = LISTED.replace("Xpair1_DUMMY_13 T1 VDD T1 VDD", "Xpair1_DUMMY_13 T2 VDD T2 VDD") \
        .replace("ps=20.57\nXvtoi", "ps=20.57 m=3\nXvtoi")
    found = dummies.kept(text, "listed")
    assert found["t2", "vdd", "vdd", PFET, 10.0, 0.5] == 3


@pytest.mark.parametrize("side", ["extracted", "listed"])
def test_one_dummy_more_on_either_side_fails(tmp_path, capsys, side):
    line = f"X9 t1 VDD t1 VDD {PFET} w=10 l=0.5\n.ends"
    extracted = EXTRACTED.replace(".ends", line) if side == "extracted" else EXTRACTED
    listed = LISTED.replace(".ends", line) if side == "listed" else LISTED
    assert run(tmp_path, extracted, listed) == 1
    out = capsys.readouterr().out
    counts = (2, 3) if side == "extracted" else (3, 2)
    assert f"pfet_g5v0d10v5 W 10 L 0.5 on t1, gate vdd, bulk vdd: listed {counts[0]}, extracted {counts[1]}" in out


@pytest.mark.parametrize("change, what", [
    (("w=10 l=1", "w=10 l=2"), "L"),
    (("XVTOI_X VSS XVTOI_X", "XVTOI_Y VSS XVTOI_Y"), "net"),
    (("XVTOI_X VSS XVTOI_X VSS", "XVTOI_X VDD XVTOI_X VSS"), "gate"),
])
def test_a_dummy_of_another_size_or_net_fails(tmp_path, change, what):
    assert run(tmp_path, EXTRACTED, LISTED.replace(*change)) == 1, what


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace(f"X5 xvtoi_x VSS xvtoi_x VSS {NFET}", f"X5 xvtoi_x xvtoi_x VSS {NFET}"), "with 3 nets"),
    (EXTRACTED.replace("w=10 l=1", "l=1"), "no plain w, l and m"),
    (EXTRACTED.replace(".ends\n", ""), "ends inside a .subckt"),
    ("+ w=1\n" + EXTRACTED, "a continuation with no line to continue"),
    (EXTRACTED.replace(".subckt block", f"X9 t1 VDD t1 VDD {PFET} w=1 l=1\n.subckt block"), "outside a .subckt"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    assert run(tmp_path, text, LISTED) == 2
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "listed.spice").write_text(LISTED)
    assert dummies.main([str(tmp_path / "none.spice"), str(tmp_path / "listed.spice")]) == 2
    assert "none.spice" in capsys.readouterr().err
