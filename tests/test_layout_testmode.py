import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable

TU = 'TU_ORDER = "-122p112- r"'
OUT = 'OUT_ORDER = "-23-"'


def draw(tmp_path, old=None, new=None):
    """Run a copy of the script, with old replaced by new, into a GDS in tmp_path."""
    for name in ("slabdcm_testmode.py", "units.py"):
        shutil.copy(ROOT / "layout" / name, tmp_path / name)
    script = tmp_path / "slabdcm_testmode.py"
    if old is not None:
        text = script.read_text()
        assert text.count(old) == 1
        script.write_text(text.replace(old, new))
    return subprocess.run([PYTHON, str(script), str(tmp_path / "slabdcm_testmode.gds")], capture_output=True,
                          text=True, timeout=120)


def test_drawn_orders_pass(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "mirrored within 0.000 um" in result.stdout


def test_swapped_tail_unit_fails(tmp_path):
    result = draw(tmp_path, TU, 'TU_ORDER = "-212p112- r"')
    assert result.returncode != 0
    assert "the centroid of the F1 units is" in result.stderr


def test_follower_on_the_wrong_output_fails(tmp_path):
    old = '"3": {"source": "F2", "drain": "VSS", "gate": "OUTN", "well": "F2"}'
    result = draw(tmp_path, old, old.replace("OUTN", "OUTP"))
    assert result.returncode != 0
    assert "no unit has its gate on OUTN" in result.stderr


def test_followers_apart_fail(tmp_path):
    result = draw(tmp_path, OUT, 'OUT_ORDER = "-2-3"')
    assert result.returncode != 0
    assert "the OUTP and OUTN followers" in result.stderr


@pytest.mark.parametrize("old, new", [(TU, 'TU_ORDER = "-122p12- r"'), (TU, 'TU_ORDER = "-122x112- r"'), (OUT, 'OUT_ORDER = ""')])
def test_garbled_order_fails(tmp_path, old, new):
    assert draw(tmp_path, old, new).returncode != 0
