"""Kit DRC deck on a planted LVTN fault"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "column_lvtn_spans_equaliser.patch"


def test_planted_lvtn_over_the_equaliser_is_caught(tmp_path):
    # draw a patched copy; without the routed controller it skips the macro
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts" / "layout.py", tmp_path / "scripts")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "scripts/layout.py", "gds"], cwd=tmp_path, check=True,
                   capture_output=True)

    # check the column alone
    print("kit_drc on bhars_column with column_lvtn_spans_equaliser.patch")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_drc.py"), "gds", "reports", "bhars_column"],
                         cwd=tmp_path, capture_output=True, text=True)
    print(run.stdout, run.stderr)
    assert run.returncode == 1
    assert "bhars_column: 3 errors" in run.stdout
    assert "lvtn.3a: 1," in run.stdout
    assert "lvtn.3b: 2," in run.stdout
    assert "errors in bhars_column" in run.stderr
