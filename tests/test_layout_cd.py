import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable

# The top dummy row and the first row of units
DRAWN = '"------",\n    "-PNPN-",'


def draw(tmp_path, old=None, new=None):
    """Run a copy of the script, with old replaced by new, into a GDS in tmp_path."""
    for name in ("slabdcm_cd.py", "units.py"):
        shutil.copy(ROOT / "layout" / name, tmp_path / name)
    script = tmp_path / "slabdcm_cd.py"
    if old is not None:
        text = script.read_text()
        assert text.count(old) == 1
        script.write_text(text.replace(old, new))
    return subprocess.run([PYTHON, str(script), str(tmp_path / "slabdcm_cd.gds")], capture_output=True, text=True,
                          timeout=120)


def test_drawn_order_passes(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "centroids are 0.000 um apart" in result.stdout
    assert (tmp_path / "slabdcm_cd.gds").stat().st_size > 0


def test_swapped_unit_fails(tmp_path):
    result = draw(tmp_path, DRAWN, '"------",\n    "-NPPN-",')
    assert result.returncode != 0
    assert "the centroids of the OUTP and OUTN top plates are" in result.stderr


def test_exchanged_plates_fail(tmp_path):
    result = draw(tmp_path, DRAWN, '"------",\n    "-NNPN-",')
    assert result.returncode != 0
    assert "units by top plate" in result.stderr


@pytest.mark.parametrize("rows", ['"------",\n    "-PNP-",', '"------",\n    "-PNXN-",', '"-PNPN-",\n    "-PNPN-",'])
def test_garbled_order_fails(tmp_path, rows):
    assert draw(tmp_path, DRAWN, rows).returncode != 0
