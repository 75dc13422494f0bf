import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def magic(script, folder):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_eight_buffers_abut_without_drc_errors(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    log = magic(ROOT / "layout/pll_buf.tcl", tmp_path)
    assert (tmp_path / "pll_buf.gds").is_file(), log[-2000:]
    assert "drc errors: 0" in log, log[-2000:]

    log = magic(ROOT / "layout/checks/pll_buf_row.tcl", tmp_path)
    found = re.search(r"row drc errors: (\d+)", log)
    assert found, log[-2000:]
    assert int(found.group(1)) == 0, log[-2000:]
