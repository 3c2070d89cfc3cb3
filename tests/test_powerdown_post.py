import os
import subprocess
import sys
from pathlib import Path

import pytest

import powerdown_post
import rails

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "powerdown_post.py"

RUN_LOG = """
Note: Compatibility modes selected: hs a


Circuit: * run at tt, 3.3 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
idd_off_na = 1.0770241365e+00
{line}
Note: Simulation executed from .control section
"""


def write_log(folder, *lines):
    path = Path(folder) / "run.log"
    path.write_text(RUN_LOG.format(line="\n".join(lines)))
    return path


def run_script(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT.relative_to(ROOT))], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# run.log

def test_rails_from_the_log(tmp_path):
    path = write_log(tmp_path, "powerdown: ibias=1.62859E-155 vdd=3.3")
    assert powerdown_post.read_rails(path) == (1.62859e-155, 3.3)


def test_missing_log_fails(tmp_path):
    with pytest.raises(powerdown_post.BenchError, match="no such log"):
        powerdown_post.read_rails(tmp_path / "run.log")


@pytest.mark.parametrize("lines, says", [
    ((), "0 powerdown lines"),
    (("powerdown: ibias=0 vdd=3.3", "powerdown: ibias=0 vdd=3.3"), "2 powerdown lines"),
    (("powerdown: ibias=abc vdd=3.3",), "unreadable line"),
    (("powerdown: ibias=0 vdd=",), "unreadable line"),
    (("powerdown: ibias=0",), "unreadable line"),
    (("powerdown: vdd=3.3 ibias=0",), "unreadable line"),
    (("powerdown: ibias=nan vdd=3.3",), "unreadable line"),
    (("powerdown: ibias=0 vdd=0",), "unreadable line"),
    (("powerdown: ibias=0 vdd=-3.3",), "unreadable line"),
    (("powerdown: ibias=5 vdd=inf",), "unreadable line"),
])
def test_bad_log_fails(tmp_path, lines, says):
    path = write_log(tmp_path, *lines)
    with pytest.raises(powerdown_post.BenchError, match=says):
        powerdown_post.read_rails(path)


# the rails

@pytest.mark.parametrize("vdd", [2.8, 3.3, 3.6])
@pytest.mark.parametrize("offset, inside", [
    (-0.0101, False), (-0.0099, True), (0.0, True),
])
def test_lower_rail_edge(vdd, offset, inside):
    assert (rails.rail_fault(offset, vdd) == "") is inside


@pytest.mark.parametrize("vdd", [2.8, 3.3, 3.6])
@pytest.mark.parametrize("offset, inside", [
    (0.0, True), (0.0099, True), (0.0101, False),
])
def test_upper_rail_edge(vdd, offset, inside):
    assert (rails.rail_fault(vdd + offset, vdd) == "") is inside


@pytest.mark.parametrize("ibias", [-0.02, 3.32])
def test_rail_fault_names_the_pin(ibias):
    fault = rails.rail_fault(ibias, 3.3)
    assert fault.startswith("V(IBIAS) is") and "outside 0 to 3.3 V" in fault


# the script

@pytest.mark.parametrize("line", ["powerdown: ibias=1.62859E-155 vdd=3.3", "powerdown: ibias=3.305 vdd=3.3",
                                  "powerdown: ibias=-0.005 vdd=2.8"])
def test_script_passes_on_a_good_log(tmp_path, line):
    write_log(tmp_path, line)
    run = run_script(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == ""


@pytest.mark.parametrize("lines, says", [
    (None, "no such log"),
    ((), "0 powerdown lines"),
    (("powerdown: ibias=0 vdd=3.3", "powerdown: ibias=0 vdd=3.3"), "2 powerdown lines"),
    (("powerdown: ibias=abc vdd=3.3",), "unreadable line"),
    (("powerdown: ibias=-0.02 vdd=3.3",), "V(IBIAS) is -0.02 V"),
    (("powerdown: ibias=3.32 vdd=3.3",), "V(IBIAS) is 3.32 V"),
])
def test_script_fails_on_a_bad_log(tmp_path, lines, says):
    if lines is not None:
        write_log(tmp_path, *lines)
    run = run_script(tmp_path)
    assert run.returncode == 1
    printed = run.stdout.splitlines()
    assert len(printed) == 1 and printed[0].startswith("powerdown bench fails:") and says in printed[0], run.stdout


def test_script_without_its_folder_fails():
    run = run_script(None)
    assert run.returncode == 1
    assert run.stdout.strip() == "powerdown bench fails: SIGNOFF_DIR is not set"
