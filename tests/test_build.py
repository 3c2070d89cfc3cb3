import os
import time
from pathlib import Path

import pytest

from wurlay.cell import write_cell

ROOT = Path(__file__).resolve().parent.parent
REBUILT = [ROOT / "cells" / "input_pair.toml", ROOT / "cells" / "mim_demo.toml"]


@pytest.fixture
def umask():
    """Runs the test under a umask that differs from both 0600 and the usual 022, then restores it."""
    old = os.umask(0o002)
    yield 0o002
    os.umask(old)


@pytest.mark.parametrize("spec", REBUILT + [ROOT / "cells" / "nfet_min.toml"], ids=lambda path: path.stem)
def test_every_output_has_the_mode_of_the_umask(tmp_path, umask, spec):
    for path in write_cell(spec, tmp_path).values():
        assert oct(path.stat().st_mode & 0o777) == oct(0o666 & ~umask), path


def test_a_rebuild_gives_the_same_bytes(tmp_path):
    first = [write_cell(spec, tmp_path / "first") for spec in REBUILT]
    # GDS dates are in whole seconds, so the second build must fall in another second
    time.sleep(1.1)
    second = [write_cell(spec, tmp_path / "second") for spec in REBUILT]
    for spec, old, new in zip(REBUILT, first, second):
        assert old.keys() == new.keys() == {"gds", "spice", "cells"}
        for kind in old:
            assert old[kind].read_bytes() == new[kind].read_bytes(), (spec.stem, kind)


@pytest.mark.parametrize("spec", REBUILT, ids=lambda path: path.stem)
def test_the_gds_carries_no_time_stamps(tmp_path, spec):
    data = write_cell(spec, tmp_path)["gds"].read_bytes()
    # HEADER is 6 bytes, then BGNLIB (record type 0x0102) with its two dates of six 2-byte words
    assert data[6:10] == bytes.fromhex("001c0102")
    assert data[10:34] == bytes(24)
    library = data.index(bytes.fromhex("001c0502"))
    assert data[library + 4:library + 28] == bytes(24)
