import os
import re
import shutil
import subprocess
from pathlib import Path

DECK = Path(__file__).parent / "cases" / "transient_noise.sp"


def test_transient_run_has_no_device_noise(tmp_path):
    # the premise of the jitter bench's design: MOS noise appears in .noise but
    # not in a transient run, which therefore needs trnoise sources of its own
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace("{pdk_root}", os.environ["PDK_ROOT"]))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(tran_span|onoise_total) = (\S+)", run.stdout, re.M))
    assert set(values) == {"tran_span", "onoise_total"}, run.stdout[-2000:]
    assert float(values["tran_span"]) == 0.0
    assert float(values["onoise_total"]) > 1e-4
