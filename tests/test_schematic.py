import tomllib
from pathlib import Path

import pytest

from tests.loading import script

ROOT = Path(__file__).resolve().parent.parent

schematic = script("vco/schematic.py")

KIT = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__cap_mim_m3_1"}
OWN = {"vco_inv", "vco_nand2", "vco_nor2", "vco_ota", "vco_a1", "vco_bias", "vco_vtoi", "vco_mirror", "vco_replica",
       "vco_stage", "vco_seq"}
LOAD = "XM3[{load.fingers}] outp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={load.w} l={load.l}\n"


def sized(fingers=4, **extra):
    return {"device": {"load": {"w": 2.4, "l": 2.5, "fingers": fingers, **extra}}}


# small templates

def test_count_above_one_becomes_m_and_mult():
    netlist = schematic.expand(LOAD, sized(4))
    assert netlist == ("XM3 outp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=2.5 "
                       "ad=0.336 as=0.51 pd=2.68 ps=4.025 m=4 mult=4\n")


def test_count_of_one_is_a_plain_instance():
    netlist = schematic.expand(LOAD, sized(1))
    assert netlist == "XM3 outp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=2.5 ad=0.684 as=0.684 pd=5.37 ps=5.37\n"


def test_lines_without_a_count_pass_unchanged():
    template = "* stage load\n.subckt load d g s\n" + LOAD + "XA d g s vco_inv\n.ends load\n"
    lines = schematic.expand(template, sized(2)).splitlines()
    assert lines[:2] == ["* stage load", ".subckt load d g s"]
    assert lines[3:] == ["XA d g s vco_inv", ".ends load"]


@pytest.mark.parametrize("template", [
    LOAD.replace("{load.l}", "{load.length}"),
    LOAD.replace("{load.w}", "{nokit.w}"),
])
def test_field_missing_from_the_sizing_fails(template):
    with pytest.raises(schematic.SchematicError, match="not in the sizing"):
        schematic.expand(template, sized())


def test_count_of_zero_fails():
    with pytest.raises(schematic.SchematicError, match="XM3 has 0 instances"):
        schematic.expand(LOAD, sized(0))


@pytest.mark.parametrize("template, sizing", [
    ("XM1[x] d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n", sized()),
    ("XM1[2]\n", sized()),
    ("XM1[-2] d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n", sized()),
    (LOAD, sized("two")),
])
def test_garbled_count_fails(template, sizing):
    with pytest.raises(schematic.SchematicError, match="line 1: XM.* is not NAME\\[count\\]"):
        schematic.expand(template, sizing)


@pytest.mark.parametrize("sizing", [{}, {"device": {}}, {"design": {"vref": 0.4}}, {"device": 3}])
def test_sizing_without_devices_fails(sizing):
    with pytest.raises(schematic.SchematicError, match="no \\[device\\] tables"):
        schematic.expand(LOAD, sizing)


def test_lone_brace_fails_as_a_schematic_error():
    with pytest.raises(schematic.SchematicError):
        schematic.expand(LOAD.replace("{load.l}", "{load.l"), sized())


# the command

def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "spice" / "ring_vco.spice"
    assert schematic.main(["--out", str(out)]) == 0

    template = (ROOT / "vco" / "ring_vco.spice").read_text()
    sizing_path = ROOT / "vco" / "sizing.toml"
    sizing = tomllib.loads(sizing_path.read_text())
    assert out.read_text() == schematic.expand(template, sizing, schematic.arrays(ROOT / "cells", sizing_path))


@pytest.mark.parametrize("missing", ["--template", "--sizing"])
def test_command_on_a_missing_file_writes_nothing(tmp_path, capsys, missing):
    out = tmp_path / "spice" / "ring_vco.spice"
    assert schematic.main([missing, str(tmp_path / "none"), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("schematic: ")
    assert not out.parent.exists()


def test_command_on_a_bad_sizing_writes_nothing(tmp_path, capsys):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[device.load]\nw = 2.4\nl = [2.5\n")
    out = tmp_path / "spice" / "ring_vco.spice"
    assert schematic.main(["--sizing", str(sizing), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("schematic: ")
    assert not out.parent.exists()


def test_command_on_a_file_that_is_not_text_writes_nothing(tmp_path, capsys):
    template = tmp_path / "ring_vco.spice"
    template.write_bytes(b"XM1 d g s b \xff\xfe\x00\x81\n")
    out = tmp_path / "spice" / "ring_vco.spice"
    assert schematic.main(["--template", str(template), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("schematic: ")
    assert not out.parent.exists()


# the committed template and sizing

@pytest.fixture(scope="module")
def netlist():
    template = (ROOT / "vco" / "ring_vco.spice").read_text()
    sizing_path = ROOT / "vco" / "sizing.toml"
    sizing = tomllib.loads(sizing_path.read_text())
    return schematic.expand(template, sizing, schematic.arrays(ROOT / "cells", sizing_path))


def instances(netlist):
    """Each X line with what it instantiates: its last word that is not a parameter."""
    for line in netlist.splitlines():
        if line.startswith("X"):
            yield line, [word for word in line.split()[1:] if "=" not in word][-1]


def test_committed_netlist_has_the_block_ports(netlist):
    assert ".subckt ring_vco VDD VSS EN VC VREF IBIAS OUTP OUTN" in netlist.splitlines()
    assert "{" not in netlist and "}" not in netlist


def test_committed_netlist_defines_its_own_subcircuits(netlist):
    defined = [line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt")]
    assert sorted(defined) == sorted(OWN | {"ring_vco"})


def test_committed_netlist_uses_only_kit_devices(netlist):
    targets = [target for _, target in instances(netlist)]
    assert targets
    assert {target for target in targets if target not in OWN} <= KIT
    assert set(targets) & KIT == KIT


def test_own_subcircuits_carry_no_multiplier(netlist):
    own = [line for line, target in instances(netlist) if target in OWN]
    assert own
    for line in own:
        assert not any(word.startswith(("m=", "mult=")) for word in line.split()), line


def test_committed_counts_are_expanded(netlist):
    lines = netlist.splitlines()
    # 14 cd units per node, two fewer at stage 3
    assert "XC1P n1p VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=14 mult=14" in lines
    assert "XC3N OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=12 mult=12" in lines
    assert ("XM3 outp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=2.5 ad=0.084 as=0.084 pd=0.88 ps=0.88 "
            "m=4 mult=4") in lines
    assert not any("[" in line for line, _ in instances(netlist))


# junction areas

ROW = "XMT[{tail.fingers}] t pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={tail.w} l={tail.l}\n"


def fields(line):
    return {key: float(value) for key, value in (word.split("=") for word in line.split() if "=" in word)}


def test_a_single_finger_has_both_strips_whole():
    line = schematic.expand(ROW, {"device": {"tail": {"w": 1, "l": 1, "fingers": 1}}})
    assert line.strip().endswith("w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57")


def test_a_row_shares_its_inner_strips():
    # four fingers: sources on strips 0, 2 and 4, two of them ends; drains on the inner strips 1 and 3
    found = fields(schematic.expand(ROW, {"device": {"tail": {"w": 1, "l": 1, "fingers": 4}}}))
    assert found["ad"] == pytest.approx(2 * 0.28 / 4)
    assert found["as"] == pytest.approx((2 * 0.285 + 0.28) / 4)
    assert found["pd"] == pytest.approx(2 * 2.56 / 4)
    assert found["m"] == 4


def test_a_size_drawn_in_an_array_takes_the_array_diffusion():
    sizing = {"device": {"tail": {"w": 1, "l": 1, "fingers": 4}}}
    drawn = {"tail": ((140e3, 1280.0), (140e3, 1280.0))}
    line = schematic.expand(ROW, sizing, drawn)
    assert "ad=0.14 as=0.14 pd=1.28 ps=1.28 m=4 mult=4" in line


def test_given_diffusion_is_refused():
    with pytest.raises(schematic.SchematicError, match="line 1: diffusion is written by the expander"):
        schematic.expand(ROW.replace("\n", " ad=1\n"), {"device": {"tail": {"w": 1, "l": 1, "fingers": 4}}})


def test_the_arrays_of_the_committed_cells():
    drawn = schematic.arrays(ROOT / "cells", ROOT / "vco" / "sizing.toml", leaves=False)
    assert set(drawn) == {"pair", "load", "mp0", "mi1", "m12"}
    # every finger of an array shares both its strips
    assert drawn["pair"] == ((1.4e6, 10280), (1.4e6, 10280))


def test_every_transistor_size_is_drawn_in_an_array():
    drawn = schematic.arrays(ROOT / "cells", ROOT / "vco" / "sizing.toml")
    template = (ROOT / "vco" / "ring_vco.spice").read_text()
    sizes = {schematic.SIZE.search(line).group(1) for line in template.splitlines() if "fet_g5v0d10v5" in line}
    assert sizes == set(drawn)


def test_a_size_drawn_two_ways_is_refused(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("load_pair", "stage_loads"):
        (cells / f"{name}.toml").write_text((ROOT / "cells" / f"{name}.toml").read_text())
    # the same device in a row without end dummies would own whole end strips
    text = (cells / "load_pair.toml").read_text().replace('"DAABBD/DBBAAD"', '"DAABBD/DBBAAD/AABB"')
    (cells / "load_pair.toml").write_text(text)
    with pytest.raises(schematic.SchematicError):
        schematic.arrays(cells, ROOT / "vco" / "sizing.toml")


def drain_totals(path):
    """Area and perimeter of every net on drain or source terminals of Magic's netlist, in um2 and um."""
    totals = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X") or "fet" not in line:
            continue
        words = line.split()
        values = fields(line)
        for net, area, perimeter in ((words[1], "ad", "pd"), (words[3], "as", "ps")):
            old = totals.get(net, (0.0, 0.0))
            totals[net] = (old[0] + values[area], old[1] + values[perimeter])
    return totals


@pytest.mark.parametrize("cell, net, line", [
    ("input_pair", "OUTN", "XM1 outn"),
    ("input_pair", "OUTP", "XM2 outp"),
    ("stage_loads", "OUTP1", "XM3 outp"),
    ("stage_loads", "OUTN2", "XM4 outn"),
])
def test_schematic_diffusion_agrees_with_magic(magic, netlist, cell, net, line):
    found = next(fields(text) for text in netlist.splitlines() if text.startswith(line))
    area, perimeter = drain_totals(magic(cell))[net]
    assert found["m"] * found["ad"] == pytest.approx(area, rel=0.05)
    assert found["m"] * found["pd"] == pytest.approx(perimeter, rel=0.05)


def test_a_width_that_is_no_number_is_refused():
    template = ROW.replace("w={tail.w}", "w={{2*{tail.w}}}")
    with pytest.raises(schematic.SchematicError, match="line 1: a transistor without a w and l in um"):
        schematic.expand(template, {"device": {"tail": {"w": 1, "l": 1, "fingers": 4}}})
