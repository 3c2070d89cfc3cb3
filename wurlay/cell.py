import json
import os
import tempfile
from pathlib import Path

import klayout.db as db

from wurlay import array, mim
from wurlay.mos import device_pins, draw_cell
from wurlay.netlist import ports, subcircuit
from wurlay.spec import mos_spec, read_table
from wurlay.tech import DBU_UM


def read_any(path):
    """A MiM array spec where the table has capacitors, an array spec where it has a pattern, else a device spec."""
    path = Path(path)
    table = read_table(path)
    if isinstance(table, dict) and "capacitors" in table:
        return mim.mim_spec(table, path.stem)
    if isinstance(table, dict) and "pattern" in table:
        return array.array_spec(table, path.stem)
    return mos_spec(table, path.stem)


def build_array(spec):
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell, rows, rings, pins = array.draw_array(layout, spec)
    return layout, array.subcircuit(spec), array.record(spec, rows, cell, rings, pins)


def build(spec):
    if isinstance(spec, mim.MimSpec):
        return mim.build(spec)
    if isinstance(spec, array.ArraySpec):
        return build_array(spec)
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell, row, rings = draw_cell(layout, spec)
    box = cell.bbox()
    record = {
        "cell": spec.name,
        "device": spec.device,
        "w_um": spec.w / 1000,
        "l_um": spec.l / 1000,
        "fingers": spec.fingers,
        "ports": list(ports(spec)),
        "bbox_nm": [box.left, box.bottom, box.right, box.top],
        "strips": [{"index": s.index, "net": s.net, "x_nm": [s.licon.x0, s.licon.x1]} for s in row.strips],
        "gates": [{"finger": n, "x_nm": [g.x0, g.x1]} for n, g in enumerate(row.gates)],
        "rings": [ring.record() for ring in rings],
    }
    pins = device_pins(spec, row, rings)
    if pins:
        record["pins"] = [{"net": net, "side": side, "layer": "met2", "box_nm": [box.x0, box.y0, box.x1, box.y1]}
                          for net, side, box in pins]
    return layout, subcircuit(spec), record


def new_file_mode():
    """The mode that the umask gives a new file; os.umask can only be read by setting it."""
    mask = os.umask(0o022)
    os.umask(mask)
    return 0o666 & ~mask


def write_gds(layout, path):
    """GDS without time stamps, so that equal geometry gives equal bytes."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def replace(path, write):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.", suffix=path.suffix)
    os.close(handle)
    try:
        write(temporary)
        # mkstemp makes the file 0600
        os.chmod(temporary, new_file_mode())
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def write_views(name, layout, netlist, record, build_dir="build"):
    """The cell's GDS, netlist and record under build_dir, each replaced whole; a netlist of None is not
    written."""
    build_dir = Path(build_dir)
    paths = {kind: build_dir / kind / f"{name}.{suffix}"
             for kind, suffix in (("gds", "gds"), ("spice", "spice"), ("cells", "json"))}
    if netlist is None:
        del paths["spice"]
    replace(paths["gds"], lambda path: write_gds(layout, path))
    if netlist is not None:
        replace(paths["spice"], lambda path: Path(path).write_text(netlist))
    replace(paths["cells"], lambda path: Path(path).write_text(json.dumps(record, indent=1) + "\n"))
    return paths


def write_cell(spec_path, build_dir="build"):
    """Read a spec and write its GDS, netlist and record; nothing is written for a bad spec."""
    spec = read_any(spec_path)
    layout, netlist, record = build(spec)
    return write_views(spec.name, layout, netlist, record, build_dir)
