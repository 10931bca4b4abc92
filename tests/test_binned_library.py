import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/sky130.lib.spice"


def test_top_netlist_runs_under_the_binned_library(tmp_path):
    # Most users load this library; a finger width between its bins stops the run at once.
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert LIBRARY.is_file(), f"no binned library at {LIBRARY}"
    deck = (ROOT / "tests/cases/binned_top.sp").read_text()
    deck = deck.replace("LIBRARY", str(LIBRARY)).replace("SPICE", str(ROOT / "spice"))
    (tmp_path / "binned_top.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "binned_top.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert not re.search(r"fatal|error|not positive", log, re.I), log[-2000:]
    assert re.search(r"supply_current\s*=\s*-?\d", log), log[-2000:]
