import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE") or sys.executable

# The pair row as drawn, and two orders that place the replica apart from the pair it replicates
DRAWN = "- C A B D B A C D C D B A f a D b f B A C D B A C C A B D -"
ENDS = "- a f C A B D D B A C C A B D D B A C C A B D D B A C f b -"
SPREAD = "- C A B D B A C D b D B A f a D C f B A C D B A C C A B D -"


def draw(order):
    script = (
        "import sys, klayout.db as db\n"
        f"sys.path.insert(0, {str(ROOT / 'layout')!r})\n"
        "import slabdcm_core as core\n"
        f"core.PAIR_ORDER = {order!r}\n"
        "layout = db.Layout(); layout.dbu = 0.001\n"
        "core.core(layout, 'slabdcm_core')\n"
    )
    return subprocess.run([PYTHON, "-c", script], capture_output=True, text=True, timeout=120)


def test_drawn_order_passes():
    result = draw(DRAWN)
    assert result.returncode == 0, result.stderr


def test_extractor_at_row_ends_fails():
    result = draw(ENDS)
    assert result.returncode != 0
    assert "the centroids of Aa and Bb are 31.629 um apart" in result.stderr


def test_replica_placed_apart_fails():
    result = draw(SPREAD)
    assert result.returncode != 0
    assert "the centroids of" in result.stderr


@pytest.mark.parametrize("order", ["- C A B -", ""])
def test_garbled_order_fails(order):
    assert draw(order).returncode != 0
