import json
import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from tests.conftest import MIMS
from tests.loading import script
from wurlay import mim, router
from wurlay.cell import build, write_cell, write_gds
from wurlay.checks import extract, mim_centroid, mim_neighbours, pair_caps
from wurlay.checks.gates import CheckError, read_top
from wurlay.spec import SpecError
from wurlay.tech import LAYERS, ROUTE_PITCH as P

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mim"
# the planted cases edit a built cell; the other files here are specs
PLANTED = sorted(path for path in CASES.glob("*.toml") if "cell" in tomllib.loads(path.read_text()))
MIM_SWEEP = sorted((ROOT / "tests" / "cases" / "mim_sweep").glob("*.toml"))
PINNED = [path for path in MIM_SWEEP if tomllib.loads(path.read_text()).get("met2_pins")]
PAIR = {"A": {"name": "CA", "top": "TA"}, "B": {"name": "CB", "top": "TB"}}


def table(pattern, capacitors=PAIR, **extra):
    fields = {"device": "cap_mim_m3_1", "w": 2, "l": 2, "pattern": pattern, "dummy_ring": True,
              "capacitors": capacitors}
    return {**fields, **extra}


def refused(pattern, capacitors=PAIR, **extra):
    with pytest.raises(SpecError) as error:
        mim.mim_spec(table(pattern, capacitors, **extra))
    return str(error.value)


def write_spec(folder, text):
    path = folder / "spec.toml"
    path.write_text(text)
    return path


# specs and patterns

@pytest.mark.parametrize("pattern", ["", "AB-BA", "abba", "AB//BA", "/ABBA", "ABBA/", "AB BA", 42])
def test_garbled_pattern_is_refused(pattern):
    assert "not rows of capital letters" in refused(pattern)


def test_rows_of_unequal_length_are_refused():
    assert "rows of unequal length (4, 5 units)" in refused("ABBA/BAABD")


def test_unequal_unit_counts_need_a_ratio():
    assert "unequal unit counts (A 2, B 3) and no ratio declared" in refused("ABBBA")
    spec = mim.mim_spec(table("ABBBA", ratio={"A": 2, "B": 3}))
    assert spec.counts == {"A": 2, "B": 3}
    assert "do not follow the declared ratio" in refused("ABBBA", ratio={"A": 1, "B": 1})
    assert "ratio: a table of capacitor letters" in refused("ABBBA", ratio=3)


def test_letters_must_match_the_capacitors():
    assert "letter C is not in capacitors" in refused("ABCCBA")
    assert "capacitor B has no unit" in refused("AA")
    assert "one capital other than D" in refused("DD", {"D": PAIR["A"]})


def test_an_edge_unit_needs_a_ring_or_a_dummy():
    assert "row 1, column 1 has no neighbour on its top side" in refused("ABBA", dummy_ring=False)
    assert "row 2, column 6 has no neighbour on its right side" in refused("DDDDDD/DABBAB/DDDDDD",
                                                                            ratio={"A": 2, "B": 3},
                                                                            dummy_ring=False)
    spec = mim.mim_spec(table("DDDDDD/DABBAD/DDDDDD", dummy_ring=False))
    assert spec.rows == ("DDDDDD", "DABBAD", "DDDDDD")


def test_the_ring_surrounds_the_pattern():
    spec = mim.mim_spec(table("ABBA"))
    assert spec.rows == ("DDDDDD", "DABBAD", "DDDDDD")


@pytest.mark.parametrize("w, message", [(2.0025, "not on the 5 nm grid"), (0.995, "below 1 um (capm.1)"),
                                        (1.245, "no room beside the strip"), (30.005, "above 30 um")])
def test_unit_width_is_refused(w, message):
    assert message in refused("ABBA", w=w)


@pytest.mark.parametrize("w", [1.25, 30])
def test_unit_width_at_the_limits_is_drawn(w):
    assert mim.mim_spec(table("ABBA", w=w)).w == round(w * 1000)


def test_unit_length_under_the_kit_minimum_is_refused():
    assert "l: 0.995 um is below 1 um (capm.1)" in refused("ABBA", l=0.995)


def test_a_device_that_the_kit_lacks_is_refused():
    assert "'cap_mim_nokit' is not one of cap_mim_m3_1" in refused("ABBA", device="cap_mim_nokit")


def test_a_top_plate_on_the_bottom_net_is_refused():
    capacitors = {"A": {"name": "CA", "top": "VSS"}, "B": PAIR["B"]}
    assert "top plate and bottom plate are both VSS" in refused("ABBA", capacitors)


def test_two_capacitors_on_one_net_are_refused():
    capacitors = {"A": PAIR["A"], "B": {"name": "CB", "top": "TA"}}
    assert "top TA is given twice" in refused("ABBA", capacitors)


def test_a_column_of_three_capacitors_is_refused():
    capacitors = {**PAIR, "C": {"name": "CC", "top": "TC"}}
    assert "column 1 (ABC) holds A B C" in refused("ABC/BCA/CAB", capacitors)


def test_interleaved_columns_on_both_sides_are_refused():
    assert "from the bottom in another (column 2 (BA))" in refused("AB/BA")
    capacitors = {**PAIR, "C": {"name": "CC", "top": "TC"}}
    assert "interleave" in refused("ABCABC", capacitors)


def test_interleaved_columns_take_opposite_sides():
    strips, _ = mim.plan_strips(mim.mim_spec(table("ABAB")))
    sides = {strip.letter: strip.side for strip in strips}
    assert sides == {"A": "top", "B": "bottom"}


def test_nested_capacitors_stack_their_bars():
    _, levels = mim.plan_strips(mim.mim_spec(table("ABBA")))
    assert levels["top"] == {"A": 1, "B": 0}


def test_sizing_gives_the_unit_and_its_counts(tmp_path):
    sizing = write_spec(tmp_path, "[device.cd]\nw = 4.85\nl = 4.85\nunits = 2\nout_units = 1\n")
    capacitors = {"A": {**PAIR["A"], "count": "units"}, "B": {**PAIR["B"], "count": "units"}}
    fields = table("ABBA", capacitors, sizing=str(sizing), size="cd")
    del fields["w"], fields["l"]
    spec = mim.mim_spec(fields)
    assert (spec.w, spec.l) == (4850, 4850)
    capacitors["B"]["count"] = "out_units"
    with pytest.raises(SpecError, match="CB has 2 units, the sizing gives cd.out_units = 1"):
        mim.mim_spec(fields)
    capacitors["B"]["count"] = "w"
    with pytest.raises(SpecError, match="'w' is not a unit count"):
        mim.mim_spec(fields)
    with pytest.raises(SpecError, match="give one or the other"):
        mim.mim_spec({**fields, "w": 2})
    sizing.write_text("device = 4\n")
    with pytest.raises(SpecError, match="'cd' is not a device of"):
        mim.mim_spec(fields)


@pytest.mark.parametrize("text", ['device = "cap_mim_m3_1"\nw = 2\nl = 2\npattern = ""\n[capacitors]\n'
                                  'A = { name = "CA", top = "TA" }\n',
                                  'device = "cap_mim_m3_1"\nw = 2\nl = 2\npattern = "ABBA/AB"\ndummy_ring = true\n'
                                  '[capacitors]\nA = { name = "CA", top = "TA" }\nB = { name = "CB", top = "TB" }\n',
                                  'device = "cap_mim_nokit"\nw = 2\nl = 2\npattern = "AA"\ndummy_ring = true\n'
                                  '[capacitors]\nA = { name = "CA", top = "TA" }\n',
                                  'device = "cap_mim_m3_1"\npattern = "AA\n'])
def test_a_refused_spec_writes_nothing(tmp_path, text):
    spec = write_spec(tmp_path, text)
    with pytest.raises(SpecError):
        write_cell(spec, tmp_path / "build")
    assert not (tmp_path / "build").exists()


# drawn cells

@pytest.mark.parametrize("path", MIMS, ids=lambda path: path.stem)
def test_netlist_lists_each_active_unit(built, path):
    record = json.loads(built[path.stem]["cells"].read_text())
    lines = [line for line in built[path.stem]["spice"].read_text().splitlines() if line.startswith("X")]
    counts = {entry["top"]: entry["units"] for entry in record["capacitors"].values()}
    assert len(lines) == sum(counts.values())
    for top, count in counts.items():
        assert sum(line.split()[1:3] == [top, record["bottom"]] for line in lines) == count


@pytest.mark.parametrize("path", MIMS, ids=lambda path: path.stem)
def test_each_capacitor_has_one_pin(built, path):
    layout = db.Layout()
    layout.read(str(built[path.stem]["gds"]))
    top = layout.top_cell()
    labels = [shape.text.string for name in ("met3.label", "met4.label")
              for shape in top.shapes(layout.layer(*LAYERS[name])).each() if shape.is_text()]
    record = json.loads(built[path.stem]["cells"].read_text())
    assert sorted(labels) == sorted(record["ports"])


def test_cd_array_follows_the_sizing(built):
    record = json.loads(built["cd_array"]["cells"].read_text())
    units = {entry["name"]: entry["units"] for entry in record["capacitors"].values()}
    assert units == {"C1P": 14, "C1N": 14, "C2P": 14, "C2N": 14, "C3P": 12, "C3N": 12}
    assert record["w_um"] == record["l_um"] == 4.85


# met2 pins

def plates(gds):
    """The cell's nets from li1 to met4 and the top plates, each metal joined to the next through its cuts.

    The cell is flattened first, so that two instances of one child do not probe as one child's net.
    """
    layout, top = read_top(gds)
    top.flatten(True)
    l2n, layer = extract.network(layout, top)
    layers = {name: layer(name) for name in ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
                                             "capm")}
    via3_top, via3_bottom = layers["via3"] & layers["capm"], layers["via3"] - layers["capm"]
    l2n.register(via3_top, "via3_top")
    l2n.register(via3_bottom, "via3_bottom")
    chain = [layers[name] for name in ("li", "mcon", "met1", "via", "met2", "via2", "met3")]
    chain += [via3_bottom, layers["met4"], via3_top, layers["capm"]]
    for region in chain:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    def net(name, x, y):
        found = l2n.probe_net(layers[name], db.DPoint(x / 1000, y / 1000))
        assert found is not None, (name, x, y)
        return found.cluster_id

    return layout, top, net


def met2_labels(layout, top):
    return {shape.text.string: (shape.text.x, shape.text.y)
            for shape in top.shapes(layout.layer(*LAYERS["met2.label"])).each() if shape.is_text()}


@pytest.mark.parametrize("path", PINNED, ids=lambda path: path.stem)
def test_every_net_reaches_its_met2_label(tmp_path, path):
    paths = write_cell(path, tmp_path)
    record = json.loads(paths["cells"].read_text())
    layout, top, net = plates(paths["gds"])
    labels = met2_labels(layout, top)
    assert sorted(labels) == sorted(record["ports"])
    letters = {entry["top"]: letter for letter, entry in record["capacitors"].items()}
    for name, (x, y) in labels.items():
        pin = net("met2", x, y)
        for unit in record["units"]:
            x0, y0, x1, y1 = unit["capm_nm"]
            middle = ((x0 + x1) // 2, (y0 + y1) // 2)
            if name == record["bottom"]:
                assert pin == net("met3", *middle), (name, unit)
            else:
                assert (pin == net("capm", *middle)) == (unit["letter"] == letters[name]), (name, unit)


@pytest.mark.parametrize("path", PINNED, ids=lambda path: path.stem)
def test_met2_pads_sit_on_router_nodes(tmp_path, path):
    paths = write_cell(path, tmp_path)
    record = json.loads(paths["cells"].read_text())
    layout, top = read_top(paths["gds"])
    labels = sorted((shape.text.string, shape.text.x, shape.text.y)
                    for shape in top.shapes(layout.layer(*LAYERS["met2.label"])).each() if shape.is_text())
    least = router.landing((router.MET2, 0, 0))
    assert {pin["net"] for pin in record["pins"]} == set(record["ports"])
    centres = []
    for pin in record["pins"]:
        x0, y0, x1, y1 = pin["box_nm"]
        assert pin["layer"] == "met2"
        assert (x0 + x1) % (2 * P) == 0 and (y0 + y1) % (2 * P) == 0, pin
        assert x1 - x0 >= least.width() and y1 - y0 >= least.height(), pin
        centres.append((pin["net"], (x0 + x1) // 2, (y0 + y1) // 2))
    assert labels == sorted(centres)


def pin_row(record):
    """The pins' nets from the left, their rows and their left edges."""
    pins = sorted(record["pins"], key=lambda pin: pin["box_nm"][0])
    return [pin["net"] for pin in pins], {pin["box_nm"][1] for pin in pins}, [pin["box_nm"][0] for pin in pins]


def test_cd_array_pins_are_one_row_of_pairs_between_shields(built):
    record = json.loads(built["cd_array"]["cells"].read_text())
    nets, rows, lefts = pin_row(record)
    assert nets == ["VSS", "n1p", "n1n", "VSS", "n2p", "n2n", "VSS", "OUTP", "OUTN", "VSS"]
    assert len(rows) == 1
    assert [b - a for a, b in zip(lefts, lefts[1:])] == [P] * 9
    levels = {entry["top"]: entry["bar_level"] for entry in record["capacitors"].values()}
    assert levels == {"n1p": 0, "n1n": 1, "n2p": 2, "n2n": 3, "OUTP": 4, "OUTN": 5}
    assert {entry["side"] for entry in record["capacitors"].values()} == {"top"}
    assert record["pairs"] == [["n1p", "n1n"], ["n2p", "n2n"], ["OUTP", "OUTN"]]


def test_unpaired_capacitors_take_their_levels_by_letter():
    capacitors = {**PAIR, "C": {"name": "CC", "top": "TC"}}
    spec = mim.mim_spec(table("ABCCBA", capacitors, met2_pins=True, pairs=[["TC", "TA"]]))
    assert spec.levels == {"C": 0, "A": 1, "B": 2}
    assert mim.pin_order(spec) == ["VSS", "TC", "TA", "VSS", "TB", "VSS"]


def met4_boxes(gds):
    layout, top = read_top(gds)
    return [shape.bbox() for shape in top.shapes(layout.layer(*LAYERS["met4"])).each()]


def test_a_stage_3_column_of_cd_array_has_two_strips_alike(built):
    record = json.loads(built["cd_array"]["cells"].read_text())
    unit = next(entry for entry in record["units"] if (entry["row"], entry["column"]) == (2, 7))
    x0, _, x1, _ = unit["capm_nm"]
    strips = sorted((box for box in met4_boxes(built["cd_array"]["gds"])
                     if x0 <= box.left and box.right <= x1 and box.width() == mim.STRIP), key=lambda box: box.left)
    assert len(strips) == 2
    assert strips[1].left - strips[0].left == mim.track_pitch(4850, 2)
    # both start at the bottom of the last pattern row and end on OUTN's bar, one level beyond OUTP's
    last = next(entry for entry in record["units"] if (entry["row"], entry["column"]) == (7, 7))
    assert strips[0].bottom == strips[1].bottom == last["capm_nm"][1]
    assert strips[1].top == strips[0].top


def test_every_strip_runs_the_pattern_height(tmp_path):
    for path in PINNED:
        paths = write_cell(path, tmp_path / path.stem)
        record = json.loads(paths["cells"].read_text())
        rows = max(entry["row"] for entry in record["units"])
        bottom = next(entry for entry in record["units"] if entry["row"] == rows - 1)["capm_nm"][1]
        strips = [box for box in met4_boxes(paths["gds"]) if box.width() == mim.STRIP]
        assert strips and {box.bottom for box in strips} == {bottom}, path.stem


def test_met2_pins_false_draws_as_without(tmp_path):
    demo = tomllib.loads((ROOT / "cells" / "mim_demo.toml").read_text())
    del demo["met2_pins"]
    for name, fields in (("row", table("ABBA")), ("demo", demo)):
        written = []
        for extra in ({}, {"met2_pins": False}):
            layout, _, record = mim.build(mim.mim_spec({**fields, **extra}))
            assert "pins" not in record
            written.append(tmp_path / f"{name}_{len(extra)}.gds")
            write_gds(layout, written[-1])
        assert written[0].read_bytes() == written[1].read_bytes(), name


def test_met2_pins_join_every_capacitor_from_the_top():
    strips = mim.plan_tracks(mim.mim_spec(table("ABBA", met2_pins=True)))
    assert [(strip.column, strip.letter, strip.side, strip.track) for strip in strips] == [
        (1, "A", "top", 0), (2, "B", "top", 0), (3, "B", "top", 0), (4, "A", "top", 0)]


def test_nested_columns_with_met2_pins_are_drawn():
    capacitors = {**PAIR, "C": {"name": "CC", "top": "TC"}}
    assert mim.plan_strips(mim.mim_spec(table("ABCCBA", capacitors)))[1]["top"]["A"] == 2
    spec = mim.mim_spec(table("ABCCBA", capacitors, met2_pins=True))
    assert spec.levels == {"A": 0, "B": 1, "C": 2}


@pytest.mark.parametrize("w, drawn", [(2.05, True), (2.045, False)])
def test_a_column_of_two_capacitors_needs_room_for_two_tracks(w, drawn):
    if drawn:
        strips = mim.plan_tracks(mim.mim_spec(table("AB/BA", met2_pins=True, w=w)))
        assert sorted((strip.column, strip.track, strip.letter) for strip in strips) == [
            (1, 0, "A"), (1, 1, "B"), (2, 0, "A"), (2, 1, "B")]
    else:
        assert ("column 1 (AB) holds A B, and a 2.045 um unit has room for 1 strip"
                in refused("AB/BA", met2_pins=True, w=w))


def two_pairs():
    path = CASES / "two_pairs.toml"
    return mim.mim_spec(tomllib.loads(path.read_text()), path.stem)


def test_each_column_nests_its_pairs_about_its_centre():
    columns = {}
    for strip in mim.plan_tracks(two_pairs()):
        columns.setdefault(strip.column, []).append((strip.track, strip.letter))
    assert len(columns) == 6
    assert {"".join(letter for _, letter in sorted(strips)) for strips in columns.values()} == {"ACEB"}


def test_a_capacitor_without_its_partner_in_the_column_takes_the_middle():
    capacitors = {**PAIR, "C": {"name": "CC", "top": "TC"}, "E": {"name": "CE", "top": "TE"}}
    spec = mim.mim_spec(table("ABCECEAB", capacitors, met2_pins=True, w=4.85, pairs=[["TA", "TB"], ["TC", "TE"]]))
    assert mim.nested(spec, {"A", "B", "C"}) == ["A", "C", "B"]
    assert mim.nested(spec, {"E", "C", "A"}) == ["C", "A", "E"]
    assert mim.nested(spec, {"E", "B"}) == ["B", "E"]


def strips_by_column(paths):
    record = json.loads(paths["cells"].read_text())
    found = {}
    for box in met4_boxes(paths["gds"]):
        if box.width() != mim.STRIP:
            continue
        unit = next(unit for unit in record["units"] if unit["row"] == 0
                    and unit["capm_nm"][0] <= box.left and box.right <= unit["capm_nm"][2])
        found.setdefault(unit["column"], []).append(box)
    return record, {column: sorted(boxes, key=lambda box: box.left) for column, boxes in found.items()}


def test_a_pair_in_one_column_ends_on_its_farther_bar(tmp_path):
    paths = write_cell(CASES / "two_pairs.toml", tmp_path)
    _, columns = strips_by_column(paths)
    for strips in columns.values():
        first, second, third, fourth = strips
        assert first.top == fourth.top
        assert second.top == third.top == first.top + 2 * mim.LEVEL_PITCH


def test_the_strips_of_a_column_are_centred_between_its_ties(tmp_path):
    paths = write_cell(CASES / "two_pairs.toml", tmp_path)
    record, columns = strips_by_column(paths)
    ties = [box for box in met4_boxes(paths["gds"]) if box.width() != mim.STRIP]
    # the first column's left neighbour is the ring's column, whose dummies tie on their far side
    measured = 0
    for column, strips in columns.items():
        x0, y0, x1, _ = next(unit["capm_nm"] for unit in record["units"]
                             if (unit["row"], unit["column"]) == (0, column))
        row = [box for box in ties if box.bottom >= y0]
        left = [box.right for box in row if x0 - mim.GAP < box.right <= x0]
        right = min(box.left for box in row if x0 < box.left < x1)
        if left:
            assert strips[0].left - left[0] == right - strips[-1].right >= mim.R["met4.2"], column
            measured += 1
    assert measured == len(columns) - 1


@pytest.mark.parametrize("w, count, pitch", [
    (4.85, 2, 2845),    # the even spread over the column's pitch of 5.69 um
    (4.85, 4, 1200),    # as wide as the unit has room for
    (4.85, 5, 900),
    (2.05, 2, 800),     # the least pitch, where the unit has room for no more
])
def test_strips_spread_over_the_room_of_their_column(w, count, pitch):
    assert mim.track_pitch(round(w * 1000), count) == pitch


@pytest.mark.parametrize("w, pitch", [(4.85, 2845), (2.05, 800)])
def test_a_column_of_a_pair_takes_the_spread(w, pitch):
    strips = mim.plan_tracks(mim.mim_spec(table("AB/BA", met2_pins=True, w=w)))
    assert {strip.pitch for strip in strips} == {pitch}


def test_a_lone_strip_keeps_its_inset():
    spec = mim.mim_spec(table("ABBA", met2_pins=True))
    assert {strip.left for strip in mim.plan_tracks(spec)} == {mim.STRIP_INSET}


def extracted_caps(spec_path, folder):
    """Magic's netlist of a built case, extracted by signoff as the tests' magic fixture does."""
    built = write_cell(spec_path, folder)
    cell = spec_path.stem
    config = folder / f"{cell}_extract.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "vco.limits.toml"}"\nname = "{cell}"\n[library]\n'
                      f'cells = ["{cell}"]\nlayout = "{built["gds"].parent}/{{cell}}.gds"\n'
                      f'schematic = "{built["spice"].parent}/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "extract", config.name, cell], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "build" / "extracted" / f"{cell}.spice"


def test_two_pairs_in_every_column_are_equal_after_extraction(tmp_path, capsys):
    path = CASES / "two_pairs.toml"
    netlist = extracted_caps(path, tmp_path)
    assert pair_caps.main([f"{path}:{netlist}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["two_pairs P1 N1", "two_pairs P2 N2"]
    assert all(line.endswith("OK") for line in lines)


def test_strips_in_bar_order_fail_the_pair_check(tmp_path, capsys, monkeypatch):
    # deliberate test bug: each column's strips in bar order from the left, as the drawer had them
    monkeypatch.setattr(mim, "nested", lambda spec, letters: sorted(letters, key=spec.levels.get))
    path = CASES / "two_pairs.toml"
    assert pair_caps.main([f"{path}:{extracted_caps(path, tmp_path)}"]) == 1
    assert capsys.readouterr().out.count("FAIL") == 2


@pytest.mark.parametrize("pairs, message", [
    ([["TA", "TX"]], "pairs: TX is not a capacitor's top net"),
    ([["TA", "TA"]], "pairs: TA is paired with itself"),
    ([["TA", "TB"], ["TB", "TC"]], "pairs: TB is in two pairs"),
    ([["TA", "TB"], ["TC", "TA"]], "pairs: TA is in two pairs"),
    ("TA TB", "is not a list of [P, N] pairs"),
    ([["TA", "TB", "TC"]], "is not a list of [P, N] pairs"),
    ([["TA"]], "is not a list of [P, N] pairs"),
    ([["TA", 1]], "is not a list of [P, N] pairs"),
    (["TA", "TB"], "is not a list of [P, N] pairs"),
])
def test_garbled_pairs_are_refused(pairs, message):
    capacitors = {**PAIR, "C": {"name": "CC", "top": "TC"}}
    assert message in refused("ABCCBA", capacitors, met2_pins=True, pairs=pairs)


@pytest.mark.parametrize("value", ["yes", 1, "true"])
def test_garbled_met2_pins_is_refused(value):
    assert f"met2_pins: {value!r} is not true or false" in refused("ABBA", met2_pins=value)


def test_two_pinned_cells_are_routed(tmp_path):
    cell = "mim_w1p25_l1_pins"
    folder = tmp_path / "build"
    write_cell(ROOT / "tests" / "cases" / "mim_sweep" / f"{cell}.toml", folder)
    nets = tmp_path / "pair.toml"
    nets.write_text('ports = ["T", "VSS"]\n\n[nets]\nT = ["left/TA", "right/TA"]\nVSS = ["left/VSS", "right/VSS"]\n')
    shift = 20 * P
    placements = [router.Placement("left", cell, 0, 0), router.Placement("right", cell, shift, 0)]
    paths = router.build("mim_pair", placements, nets, folder)
    assert sorted(json.loads(paths["cells"].read_text())["routes"]) == ["T", "VSS"]

    record = json.loads((folder / "cells" / f"{cell}.json").read_text())
    _, _, net = plates(paths["gds"])
    for letter, layer in (("A", "capm"), ("D", "met3")):
        x0, y0, x1, y1 = next(unit["capm_nm"] for unit in record["units"] if unit["letter"] == letter)
        middle = ((x0 + x1) // 2, (y0 + y1) // 2)
        assert net(layer, *middle) == net(layer, middle[0] + shift, middle[1]), letter


# the centroid check

def case_gds(name, folder):
    return write_cell(CASES / f"{name}.toml", folder)["gds"]


def test_centred_case_passes(tmp_path):
    passed, summary, lines = mim_centroid.check(case_gds("centred", tmp_path))
    assert passed, summary
    # eight columns and three rows of 2 um units at a 2.84 um pitch, from (0, 0)
    centre = ((8 * 2000 + 7 * 840) / 2, (3 * 2000 + 2 * 840) / 2)
    assert f"array centre ({centre[0]:.1f}, {centre[1]:.1f}) nm" in lines[0]
    for top in ("TA", "TB"):
        assert any(f"{top}   2 units" in line and f"centroid ({centre[0]:.1f}, {centre[1]:.1f}) nm" in line
                   for line in lines)


@pytest.mark.parametrize("name, off", [("a_off", "TA"), ("b_off", "TB")])
def test_one_capacitor_off_centre_fails(tmp_path, name, off):
    passed, summary, lines = mim_centroid.check(case_gds(name, tmp_path))
    assert not passed
    assert f"worst offset 2840.00 nm on {off}" in summary
    assert sum("FAIL" in line for line in lines) == 1


def edit_unit(gds, box, change):
    """The GDS with change(shapes, shape) made to the one capm rectangle at box, written over itself."""
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["capm"]))
    found = [shape for shape in shapes.each() if [shape.bbox().left, shape.bbox().bottom, shape.bbox().right,
                                                   shape.bbox().top] == box]
    assert len(found) == 1, box
    change(shapes, found[0])
    layout.write(str(gds))
    return gds


def moved_unit(gds, box, dx):
    """The GDS with one capm rectangle moved by dx, its vias left in place."""
    return edit_unit(gds, box, lambda shapes, shape: shape.transform(db.Trans(dx, 0)))


def test_one_grid_step_off_centre_fails(tmp_path):
    gds = case_gds("centred", tmp_path)
    record = json.loads((tmp_path / "cells" / "centred.json").read_text())
    unit = next(entry for entry in record["units"] if entry["letter"] == "A")
    passed, summary, _ = mim_centroid.check(moved_unit(gds, unit["capm_nm"], 10))
    assert not passed and "worst offset 5.00 nm on TA" in summary


def test_missing_or_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    for check in (mim_centroid, mim_neighbours):
        assert check.main([str(tmp_path / "missing.gds"), str(garbled)]) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL mim_centroid") == 2 and out.count("FAIL mim_neighbours") == 2


def test_a_layout_without_capm_fails(built):
    for check in (mim_centroid, mim_neighbours):
        with pytest.raises(CheckError, match="no capm"):
            check.check(built["nfet_min"]["gds"])


def test_an_unlabelled_top_plate_fails(tmp_path):
    gds = case_gds("centred", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*LAYERS["met4.label"])).clear()
    layout.write(str(gds))
    with pytest.raises(CheckError, match="plate on no labelled net"):
        mim_centroid.check(gds)


# the spec beside the GDS

def edited_record(tmp_path, edit):
    gds = case_gds("centred", tmp_path)
    path = tmp_path / "cells" / "centred.json"
    record = json.loads(path.read_text())
    edit(record)
    path.write_text(json.dumps(record))
    return mim_centroid.check(gds)


def test_the_built_case_matches_its_spec(tmp_path):
    passed, summary, lines = mim_centroid.check(case_gds("centred", tmp_path))
    assert passed and "0 differences from the spec" in summary
    assert not any("not as the spec" in line for line in lines)


def test_a_capacitor_renamed_in_the_spec_fails_both_ways(tmp_path):
    def rename(record):
        record["capacitors"]["A"]["top"] = "TX"
    passed, summary, lines = edited_record(tmp_path, rename)
    assert not passed and "2 differences from the spec" in summary
    assert "    not as the spec: TX: 2 units in the spec, none found" in lines
    assert "    not as the spec: TA: 2 units found on a net that the spec does not name" in lines


@pytest.mark.parametrize("units", [1, 3])
def test_one_unit_more_or_fewer_in_the_spec_fails(tmp_path, units):
    def count(record):
        record["capacitors"]["B"]["units"] = units
    passed, _, lines = edited_record(tmp_path, count)
    assert not passed
    assert f"    not as the spec: TB: {units} units in the spec, 2 found" in lines


def test_a_dummy_more_in_the_spec_fails(tmp_path):
    def dummy(record):
        record["units"].append({"row": 9, "column": 9, "letter": "D", "capm_nm": [0, 0, 0, 0]})
    passed, _, lines = edited_record(tmp_path, dummy)
    assert not passed and "    not as the spec: dummies: 21 in the spec, 20 found" in lines


def test_another_bottom_net_in_the_spec_fails(tmp_path):
    def bottom(record):
        record["bottom"] = "VGND"
    passed, _, lines = edited_record(tmp_path, bottom)
    assert not passed and "    not as the spec: bottom plate: VGND in the spec, VSS found" in lines


def test_a_missing_record_fails(tmp_path):
    gds = case_gds("centred", tmp_path)
    (tmp_path / "cells" / "centred.json").unlink()
    with pytest.raises(CheckError, match="no record of the cell's spec"):
        mim_centroid.check(gds)


@pytest.mark.parametrize("text", ["{", "[]", '{"capacitors": {}, "units": [], "bottom": "VSS"}',
                                  '{"capacitors": {"A": {"top": "TA", "units": "2"}}, "units": [], "bottom": "VSS"}',
                                  '{"capacitors": {"A": {"top": "TA", "units": 2}}, "bottom": "VSS"}',
                                  '{"capacitors": {"A": {"top": "TA", "units": 2}}, "units": [], "bottom": "VSS", '
                                  '"met2_pins": "yes"}'])
def test_a_garbled_record_fails(tmp_path, text):
    gds = case_gds("centred", tmp_path)
    (tmp_path / "cells" / "centred.json").write_text(text)
    with pytest.raises(CheckError, match="not a MiM cell record"):
        mim_centroid.check(gds)


# the neighbour rule

def test_the_centred_case_has_every_neighbour(tmp_path):
    passed, summary, lines = mim_neighbours.check(case_gds("centred", tmp_path))
    # eight columns and three rows of 2 um units, 0.84 um apart
    assert passed and summary == "4 active units of 24, pitch 2.84 um by 2.84 um, 0 sides without a unit of its size"
    assert lines == []


@pytest.mark.parametrize("dx, missing", [(-5, ["TA unit at (2840, 2840) nm has no unit on its left"]),
                                         (5, None)])
def test_a_dummy_one_grid_step_off_its_place_fails(tmp_path, dx, missing):
    gds = case_gds("centred", tmp_path)
    record = json.loads((tmp_path / "cells" / "centred.json").read_text())
    beside = next(entry for entry in record["units"] if entry["row"] == 1 and entry["column"] == 0)
    assert beside["letter"] == "D"
    passed, summary, lines = mim_neighbours.check(moved_unit(gds, beside["capm_nm"], dx))
    assert not passed
    if missing:
        assert [line.strip() for line in lines] == missing
    else:
        # a step closer sets a pitch of 2.835 um, which only the moved dummy keeps
        assert "pitch 2.835 um by 2.84 um" in summary and len(lines) == 7


def test_a_neighbour_one_grid_step_narrower_fails(tmp_path):
    gds = case_gds("centred", tmp_path)
    record = json.loads((tmp_path / "cells" / "centred.json").read_text())
    beside = next(entry for entry in record["units"] if entry["row"] == 1 and entry["column"] == 0)
    x0, y0, x1, y1 = beside["capm_nm"]

    def narrow(shapes, shape):
        shape.box = db.Box(x0, y0, x1 - 5, y1)
    passed, _, lines = mim_neighbours.check(edit_unit(gds, beside["capm_nm"], narrow))
    assert not passed
    assert [line.strip() for line in lines] == ["TA unit at (2840, 2840) nm has a unit of another size on its left "
                                                "(1995 by 2000 nm)"]


def test_the_pitch_is_the_least_step_along_each_axis():
    units = [mim_centroid.Unit(x, y, x + 10, y + 10, "D", "D", True) for x, y in ((0, 0), (30, 0), (50, 0),
                                                                                     (0, 70), (0, 30))]
    assert mim_neighbours.pitch(units, "x") == 20
    assert mim_neighbours.pitch(list(reversed(units)), "x") == 20
    assert mim_neighbours.pitch(units, "y") == 30
    assert mim_neighbours.pitch(units[:1], "x") is None


def test_a_lone_active_unit_misses_every_side():
    lone = mim_centroid.Unit(0, 0, 10, 10, "TA", "VSS", False)
    lines, pitches = mim_neighbours.misses([lone])
    assert pitches == (None, None) and len(lines) == 4


# planted cases, each a built cell with its GDS edited

def drop_via2(gds, record, net):
    """The GDS with the via2 under every met2 pin of net deleted, written over itself."""
    columns = {(pin["box_nm"][0] + pin["box_nm"][2]) // 2 for pin in record["pins"] if pin["net"] == net}
    layout = db.Layout()
    layout.read(str(gds))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["via2"]))
    found = [shape for shape in shapes.each() if shape.bbox().center().x in columns]
    assert len(found) == len(columns), net
    for shape in found:
        shapes.erase(shape)
    layout.write(str(gds))


def plant(table, folder):
    """The case's cell built under folder, with the edits made to its GDS alone."""
    paths = write_cell(ROOT / table["cell"], folder / "build")
    record = json.loads(paths["cells"].read_text())
    for edit in table.get("edit", []):
        if "remove" in edit:
            where = (edit["remove"]["row"], edit["remove"]["column"])
            unit = next(entry for entry in record["units"] if (entry["row"], entry["column"]) == where)
            edit_unit(paths["gds"], unit["capm_nm"], lambda shapes, shape: shapes.erase(shape))
        elif "drop_via2" in edit:
            drop_via2(paths["gds"], record, edit["drop_via2"])
        elif "drawn" in edit:
            spec = mim.mim_spec({**tomllib.loads((ROOT / table["cell"]).read_text()), **edit["drawn"]},
                                paths["gds"].stem)
            write_gds(build(spec)[0], paths["gds"])
        else:
            raise ValueError(f"unknown edit {edit}")
    return paths["gds"]


@pytest.mark.parametrize("case", PLANTED, ids=lambda path: path.stem)
def test_planted_mim_case(case, tmp_path, capsys):
    table = tomllib.loads(case.read_text())
    gds = plant(table, tmp_path)
    for check in (mim_centroid, mim_neighbours):
        name = check.__name__.rsplit(".", 1)[1]
        code = check.main([str(gds)])
        out = capsys.readouterr().out
        if table["expect"][name] == "pass":
            assert code == 0, out
        else:
            assert code == 1 and table["expect"][name] in out, out


def test_every_planted_fault_fails_some_check():
    for case in PLANTED:
        expect = tomllib.loads(case.read_text())["expect"]
        assert case.stem == "as_drawn" or set(expect.values()) != {"pass"}, case


@pytest.mark.parametrize("path", MIMS + MIM_SWEEP, ids=lambda path: path.stem)
def test_every_mim_cell_passes_both_checks(tmp_path, path, capsys):
    gds = write_cell(path, tmp_path)["gds"]
    for check in (mim_centroid, mim_neighbours):
        assert check.main([str(gds)]) == 0, capsys.readouterr().out


# each capacitor's value, by hand from the drawn plates and by ngspice from the cell's netlist

sizing = script("vco/sizing.py")


def hand_values(gds):
    """C = ca (w + dw) (l + dw) for each unit, as the kit's cap_mim_m3_1 model takes it at the nominal corner."""
    text = (sizing.kit_folder() / "continuous" / "parameters_cap_nom.spice").read_text()
    area = sizing.kit_parameter(text, "sw_cap_mim_ca")
    grow = sizing.kit_parameter(text, "sw_cap_mim_dw") * 1e6
    values = {}
    for unit in mim_centroid.units(gds):
        if not unit.shorted:
            w, l = (unit.x1 - unit.x0) / 1000, (unit.y1 - unit.y0) / 1000
            values[unit.top] = values.get(unit.top, 0.0) + area * (w + grow) * (l + grow)
    return values


def simulated_value(folder, netlist, record, driven):
    """The capacitance seen at one top-plate pin with every other pin at ground, from a 1 MHz AC run."""
    tt = next(corner for corner in sizing.read_corners() if corner.name == "tt")
    ports = record["ports"]
    sources = "\n".join(f"V{n} {port} 0 dc 0{' ac 1' if port == driven else ''}" for n, port in enumerate(ports))
    deck = (f"* {record['cell']} capacitance at {driven}\n{sizing.header(tt)}.include {netlist}\n"
            f"X1 {' '.join(ports)} {record['cell']}\n{sources}\n"
            f".control\nac lin 1 1e6 1e6\n"
            f"let c = -imag(i(V{ports.index(driven)}))/(2*pi*1e6)\nprint c\n.endc\n.end\n")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = [line for line in run.stdout.splitlines() if line.strip().startswith("c =")]
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found[-1].split("=")[1])


@pytest.mark.parametrize("path", MIMS, ids=lambda path: path.stem)
def test_values_agree_by_hand_and_by_ngspice(built, tmp_path, path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    record = json.loads(built[path.stem]["cells"].read_text())
    by_hand = hand_values(built[path.stem]["gds"])
    assert sorted(by_hand) == sorted(entry["top"] for entry in record["capacitors"].values())
    for entry in record["capacitors"].values():
        simulated = simulated_value(tmp_path, built[path.stem]["spice"], record, entry["top"])
        assert math.isclose(simulated, by_hand[entry["top"]], rel_tol=0.02), (entry["top"], simulated,
                                                                             by_hand[entry["top"]])


def test_demo_capacitor_is_two_50_fF_units(built):
    assert hand_values(built["mim_demo"]["gds"]) == pytest.approx({"TA": 100e-15, "TB": 100e-15}, rel=1e-9)
