import re

import klayout.db as db
import pytest

from wurlay import lef
from wurlay.tech import LAYERS

PORTS = [("A", "INPUT", "SIGNAL")]

PIN_BOX = (1000, -2000, 1500, 0)
OBSTRUCTION = (-500, -3000, 3000, -2500)
LI_BOX = (0, 0, 400, 400)


def draw(path, labels=(("A", "met2", 1250, -1000),), dbu=0.001, extra=()):
    """A met2 pin, a met1 obstruction, an li1 shape and the given labels, in nm, as a GDS."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("block")
    scale = 0.001 / dbu

    def box(layer, corners):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(*(round(value * scale) for value in corners)))

    box("met2", PIN_BOX)
    box("met1", OBSTRUCTION)
    box("li", LI_BOX)
    for layer, corners in extra:
        box(layer, corners)
    for text, layer, x, y in labels:
        layer = "li.label" if layer == "li" else f"{layer}.label"
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(round(x * scale), round(y * scale))))
    layout.write(str(path))
    return path


def parse(text):
    """SIZE, ORIGIN, each PIN's direction, use and shapes by layer, and the OBS shapes by layer, in nm."""
    words = text.replace(";", " ; ").split()
    macro = {"pins": {}, "obs": {}}
    at, pin, shapes, layer = words.index("MACRO") + 2, None, None, None
    while words[at] != "END" or shapes is not None or pin is not None:
        word = words[at]
        end = words.index(";", at) if word not in ("PIN", "PORT", "OBS", "END") else at
        rest = words[at + 1:end]
        if word == "PIN":
            pin = macro["pins"].setdefault(words[at + 1], {"shapes": {}})
            at += 2
            continue
        if word in ("PORT", "OBS"):
            shapes = pin["shapes"] if word == "PORT" else macro["obs"]
            at += 1
            continue
        if word == "END":
            if shapes is not None:
                shapes, at = None, at + 1
            else:
                pin, at = None, at + 2
            continue
        if word == "LAYER":
            layer = rest[0]
        elif word == "RECT":
            shapes.setdefault(layer, []).append(db.Polygon(db.Box(*(round(float(v) * 1000) for v in rest))))
        elif word == "POLYGON":
            numbers = [round(float(v) * 1000) for v in rest]
            shapes.setdefault(layer, []).append(db.Polygon([db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]))
        elif word == "SIZE":
            macro["size"] = (float(rest[0]), float(rest[2]))
        elif word == "ORIGIN":
            macro["origin"] = (float(rest[0]), float(rest[1]))
        elif word in ("DIRECTION", "USE"):
            pin[word.lower()] = rest[0]
        elif word == "CLASS":
            macro["class"] = rest[0]
        at = end + 1
    return macro


def same(polygons, drawn):
    return (db.Region(polygons) ^ drawn).is_empty()


def written(tmp_path, gds, ports=PORTS, **options):
    out = tmp_path / "block.lef"
    lef.write(gds, out, lef.port_table(ports), **options)
    return parse(out.read_text())


def refused(tmp_path, gds, capsys, ports=PORTS, extra=()):
    """Runs the command line, which must fail without writing the LEF; returns its message."""
    out = tmp_path / "refused.lef"
    argv = [str(gds), "--out", str(out), *extra]
    for name, direction, use in ports:
        argv += ["--pin", name, direction, use]
    assert lef.main(argv) != 0
    assert not out.exists()
    return capsys.readouterr().err


def test_a_cell_gives_its_pin_its_obstructions_and_its_outline(tmp_path):
    macro = written(tmp_path, draw(tmp_path / "block.gds"))
    assert macro["class"] == "BLOCK"
    assert macro["size"] == (3.5, 3.4)
    # the lower left corner at (-0.5, -3) um goes to the placement point
    assert macro["origin"] == (0.5, 3.0)
    assert list(macro["pins"]) == ["A"]
    pin = macro["pins"]["A"]
    assert (pin["direction"], pin["use"]) == ("INPUT", "SIGNAL")
    assert list(pin["shapes"]) == ["met2"]
    assert same(pin["shapes"]["met2"], db.Region(db.Box(*PIN_BOX)))
    assert sorted(macro["obs"]) == ["li1", "met1"]
    assert same(macro["obs"]["met1"], db.Region(db.Box(*OBSTRUCTION)))
    assert same(macro["obs"]["li1"], db.Region(db.Box(*LI_BOX)))


def test_other_metal_of_the_pins_layer_and_a_shape_with_a_hole_are_obstructions(tmp_path):
    frame = [("met1", (3500, -3000, 5000, -2800)), ("met1", (3500, -1200, 5000, -1000)),
             ("met1", (3500, -2800, 3700, -1200)), ("met1", (4800, -2800, 5000, -1200)),
             ("met2", (2000, -2000, 2500, 0))]
    macro = written(tmp_path, draw(tmp_path / "block.gds", extra=frame))
    assert same(macro["pins"]["A"]["shapes"]["met2"], db.Region(db.Box(*PIN_BOX)))
    assert same(macro["obs"]["met2"], db.Region(db.Box(2000, -2000, 2500, 0)))
    drawn = db.Region([db.Box(*OBSTRUCTION)] + [db.Box(*box) for layer, box in frame if layer == "met1"]).merged()
    assert drawn.count() == 2 and any(polygon.holes() for polygon in drawn.each())
    assert same(macro["obs"]["met1"], drawn)
    assert macro["size"] == (5.5, 3.4)


def test_a_label_on_the_shapes_edge_passes_and_one_5_nm_off_fails(tmp_path, capsys):
    macro = written(tmp_path, draw(tmp_path / "edge.gds", labels=[("A", "met2", 1500, -1000)]))
    assert "A" in macro["pins"]
    message = refused(tmp_path, draw(tmp_path / "off.gds", labels=[("A", "met2", 1505, -1000)]), capsys)
    assert "the label A at (1.505, -1) um lies on no met2 shape" in message


def test_a_label_moved_off_its_shape_fails(tmp_path, capsys):
    message = refused(tmp_path, draw(tmp_path / "block.gds", labels=[("A", "met2", 2250, -1000)]), capsys)
    assert "lies on no met2 shape" in message


def test_a_label_on_another_layer_than_its_metal_fails(tmp_path, capsys):
    message = refused(tmp_path, draw(tmp_path / "block.gds", labels=[("A", "met1", 1250, -1000)]), capsys)
    assert "lies on no met1 shape" in message


def test_a_port_of_the_table_without_a_label_fails(tmp_path, capsys):
    ports = PORTS + [("B", "OUTPUT", "SIGNAL")]
    message = refused(tmp_path, draw(tmp_path / "block.gds"), capsys, ports=ports)
    assert "block has no label for B" in message


def test_a_label_without_an_entry_in_the_table_fails(tmp_path, capsys):
    labels = [("A", "met2", 1250, -1000), ("Z", "met1", 0, -2750)]
    message = refused(tmp_path, draw(tmp_path / "block.gds", labels=labels), capsys)
    assert "the label Z at (0, -2.75) um has no entry in the table of ports" in message


def test_two_ports_labelled_on_one_shape_fail(tmp_path, capsys):
    labels = [("A", "met2", 1250, -1000), ("B", "met2", 1250, -500)]
    message = refused(tmp_path, draw(tmp_path / "block.gds", labels=labels), capsys,
                      ports=PORTS + [("B", "INPUT", "SIGNAL")])
    assert "A and B are labelled on one met2 shape" in message


def test_an_empty_gds_fails(tmp_path, capsys):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    assert "the file is empty" in refused(tmp_path, empty, capsys)


def test_a_gds_without_a_cell_fails(tmp_path, capsys):
    path = tmp_path / "bare.gds"
    db.Layout().write(str(path))
    assert "holds no cell" in refused(tmp_path, path, capsys)


def test_a_cell_without_shapes_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("block")
    path = tmp_path / "hollow.gds"
    layout.write(str(path))
    assert "block holds no shape" in refused(tmp_path, path, capsys)


def test_a_missing_gds_fails(tmp_path, capsys):
    assert "no such file" in refused(tmp_path, tmp_path / "missing.gds", capsys)


def test_a_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 10)
    assert "not a readable layout" in refused(tmp_path, path, capsys)


def test_a_cell_that_the_gds_does_not_hold_fails(tmp_path, capsys):
    message = refused(tmp_path, draw(tmp_path / "block.gds"), capsys, extra=["--cell", "other"])
    assert "no cell other" in message


def test_the_named_cell_is_written_and_two_top_cells_need_a_name(tmp_path, capsys):
    path = draw(tmp_path / "block.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare").shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    assert "name one with --cell" in refused(tmp_path, path, capsys)
    assert lef.main([str(path), "--out", str(tmp_path / "block.lef"), "--cell", "block",
                     "--pin", "A", "INPUT", "SIGNAL"]) == 0
    assert "MACRO block" in (tmp_path / "block.lef").read_text()


def test_a_database_unit_off_the_nm_grid_fails(tmp_path, capsys):
    macro = written(tmp_path, draw(tmp_path / "coarse.gds", dbu=0.005))
    assert macro["size"] == (3.5, 3.4)
    message = refused(tmp_path, draw(tmp_path / "fine.gds", dbu=0.0005), capsys)
    assert "the database unit is 0.0005 um" in message


def test_a_bad_direction_or_use_fails(tmp_path, capsys):
    gds = draw(tmp_path / "block.gds")
    assert "direction SIDEWAYS" in refused(tmp_path, gds, capsys, ports=[("A", "SIDEWAYS", "SIGNAL")])
    assert "use BIAS" in refused(tmp_path, gds, capsys, ports=[("A", "INPUT", "BIAS")])
    assert "A is given twice" in refused(tmp_path, gds, capsys, ports=PORTS * 2)


NETLIST = """ports = ["A"]
[nets]
A = ["x/P", "y/P"]
N = ["x/Q", "y/Q"]
"""


def test_a_routed_inner_net_is_left_to_the_obstructions(tmp_path, capsys):
    nets = tmp_path / "nets.toml"
    nets.write_text(NETLIST)
    labels = [("A", "met2", 1250, -1000), ("N", "met1", 0, -2750)]
    gds = draw(tmp_path / "block.gds", labels=labels)
    macro = written(tmp_path, gds, nets=nets)
    assert list(macro["pins"]) == ["A"]
    assert same(macro["obs"]["met1"], db.Region(db.Box(*OBSTRUCTION)))

    nets.write_text(NETLIST.replace('ports = ["A"]', 'ports = ["A", "N"]'))
    message = refused(tmp_path, gds, capsys, extra=["--nets", str(nets)])
    assert "ports N have no entry in the table" in message

    nets.write_text(NETLIST)
    message = refused(tmp_path, gds, capsys, ports=PORTS + [("N", "INPUT", "SIGNAL"), ("B", "INPUT", "SIGNAL")],
                      extra=["--nets", str(nets)])
    assert "B, N of the table are no ports of it" in message


def test_a_net_list_that_cannot_be_read_fails(tmp_path, capsys):
    nets = tmp_path / "nets.toml"
    nets.write_text("ports = [\n")
    assert refused(tmp_path, draw(tmp_path / "block.gds"), capsys, extra=["--nets", str(nets)])
    missing = refused(tmp_path, draw(tmp_path / "block.gds"), capsys, extra=["--nets", str(tmp_path / "none.toml")])
    assert "none.toml" in missing


def test_the_shapes_keep_the_layouts_coordinates_and_origin_moves_them(tmp_path):
    macro = written(tmp_path, draw(tmp_path / "block.gds"))
    text = (tmp_path / "block.lef").read_text()
    assert re.search(r"(?m)^  FOREIGN block 0 0 ;$", text)
    assert re.search(r"(?m)^  ORIGIN 0\.500 3\.000 ;$", text)
    assert text.rstrip().endswith("END block\n\nEND LIBRARY")
    assert macro["pins"]["A"]["shapes"]
