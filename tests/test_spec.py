import pytest

from wurlay.__main__ import main
from wurlay.spec import SpecError, mos_spec

GOOD = {"device": "nfet_g5v0d10v5", "w": 0.42, "l": 0.5, "fingers": 1}


def spec_with(**changes):
    table = {**GOOD, **changes}
    return mos_spec({key: value for key, value in table.items() if value is not None})


def test_smallest_device_is_taken():
    spec = spec_with()
    assert (spec.w, spec.l, spec.fingers) == (420, 500, 1)


@pytest.mark.parametrize("changes, words", [
    ({"l": 0.495}, "poly.13"),
    ({"w": 0.415}, "difftap.2"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 65}, "fingers"),
    ({"fingers": 2.0}, "fingers"),
    ({"device": "nfet_nokit"}, "device"),
    ({"w": 0.4201}, "grid"),
    ({"w": "two"}, "w"),
    ({"l": 20.005}, "model.lmax"),
    ({"w": 25.005}, "drawer.wmax"),
    ({"l": None}, "l: missing"),
    ({"colour": "red"}, "colour: unknown key"),
    ({"body_tap": "yes"}, "body_tap"),
    ({"name": "2nd"}, "name"),
])
def test_bad_spec_is_refused(changes, words):
    with pytest.raises(SpecError, match=words):
        spec_with(**changes)


def test_limits_themselves_are_taken():
    assert spec_with(l=20, w=25, fingers=64).fingers == 64


def refused(tmp_path, text):
    spec = tmp_path / "bad.toml"
    spec.write_text(text)
    build = tmp_path / "build"
    return main(["cell", str(spec), "--build", str(build)]), build


@pytest.mark.parametrize("text", [
    'device = "nfet_g5v0d10v5"\nw = 0.42\nl = 0.495\nfingers = 1\n',
    'device = "nfet_g5v0d10v5"\nw = 0.415\nl = 0.5\nfingers = 1\n',
    'device = "nfet_g5v0d10v5"\nw = 0.42\nl = 0.5\nfingers = 0\n',
    'device = "nfet_nokit"\nw = 0.42\nl = 0.5\nfingers = 1\n',
    'device = "nfet_g5v0d10v5"\nw = 0.42\nl = [0.5\n',
    "\x00\x01garbage",
])
def test_command_writes_nothing_for_a_bad_spec(tmp_path, capsys, text):
    status, build = refused(tmp_path, text)
    assert status == 2
    assert not build.exists()
    assert "bad.toml" in capsys.readouterr().err


def test_command_fails_on_a_missing_spec(tmp_path, capsys):
    assert main(["cell", str(tmp_path / "none.toml"), "--build", str(tmp_path / "build")]) == 2
    assert "no such file" in capsys.readouterr().err
