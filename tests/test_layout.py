import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "slabdcm_core.py"
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable
ORDER = 'PAIR_ORDER = "- C A B D D B A C A B D C f a b f C D B | A C A B D D B A C -"'

# One INP unit exchanged with one INN unit of the input pair, in the first A B of the row
INPUT_SWAP = (ORDER, ORDER.replace("- C A B D", "- C B A D", 1))
# The extractor units one slot apart, with a feedback unit between them
EXTRACTOR_APART = (ORDER, ORDER.replace("f a b f", "f a f b"))
# The extractor unit xa with its n-well on INN, which only LVS caught before
WELL_SLIP = ('"a": {"source": "VE", "drain": "VSS", "well": "INP"}', '"a": {"source": "VE", "drain": "VSS", "well": "INN"}')


def draw(tmp_path, *edits):
    """Run a copy of the script with each (old, new) text edit applied once."""
    text = SCRIPT.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (tmp_path / "layout").mkdir()
    (tmp_path / "netlist").symlink_to(ROOT / "netlist")
    script = tmp_path / "layout" / SCRIPT.name
    script.write_text(text)
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "layout")}
    return subprocess.run([PYTHON, str(script), str(tmp_path / "slabdcm_core.gds")], capture_output=True,
                          text=True, timeout=120, env=environment)


def test_drawn_order_passes(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "slabdcm_core.gds").exists()


def test_swapped_input_unit_fails(tmp_path):
    result = draw(tmp_path, INPUT_SWAP)
    assert result.returncode != 0
    assert "the centroids of the units on {'well': 'INP'} and {'well': 'INN'} are" in result.stderr


def test_extractor_apart_fails(tmp_path):
    result = draw(tmp_path, EXTRACTOR_APART)
    assert result.returncode != 0
    assert "the centroids of the units on" in result.stderr


def test_well_slip_fails(tmp_path):
    result = draw(tmp_path, WELL_SLIP)
    assert result.returncode != 0
    assert "the rows differ from slabdcm_core.spice" in result.stderr
    assert "'VE', 'INN')] , in it but not drawn" not in result.stderr
    assert "'VSS', 'VG1', 'VE', 'INP')]" in result.stderr


@pytest.mark.parametrize("order", ["- C A B -", "", "- C A B D D B A C A B D C f a b f C D B | | A C A B D D B A C -"])
def test_garbled_order_fails(tmp_path, order):
    assert draw(tmp_path, (ORDER, f'PAIR_ORDER = "{order}"')).returncode != 0
