from pathlib import Path

import pytest

from layout_copy import draw_copy

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "slabdcm_bias.py"


def draw(tmp_path, old=None, new=None):
    return draw_copy(tmp_path, "slabdcm_bias", *([(old, new)] if old is not None else []))


def test_drawn_orders_pass(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "slabdcm_bias.gds").stat().st_size > 0


def test_input_finger_swapped_fails(tmp_path):
    result = draw(tmp_path, 'PAIR_ORDER = "-vpnv', 'PAIR_ORDER = "-vnpv')
    assert result.returncode != 0
    assert "the centroids of the INP and INN fingers are" in result.stderr


def test_unequal_drain_fingers_fail(tmp_path):
    result = draw(tmp_path, '"p": {"source": "ST", "drain": "PA"', '"p": {"source": "ST", "drain": "PB"')
    assert result.returncode != 0
    assert "PA has 2 fingers and PB 6" in result.stderr


def test_mirror_unit_swapped_fails(tmp_path):
    result = draw(tmp_path, 'NU_ORDER = "-ICWPWIW-', 'NU_ORDER = "-WCIPWIW-')
    assert result.returncode != 0
    assert "from the IREF units'" in result.stderr


def test_tu_unit_swapped_fails(tmp_path):
    result = draw(tmp_path, 'TU_ORDER = "-QcRQ', 'TU_ORDER = "-cQRQ')
    assert result.returncode != 0
    assert "the centroid of the VCQ units is" in result.stderr


def test_load_ends_exchanged_fails(tmp_path):
    result = draw(tmp_path, '"b": {"drain": "PB", "source": "VDD", "gate": "PB"', '"b": {"drain": "VDD", "source": "PB", "gate": "PB"')
    assert result.returncode != 0
    assert "the PA and PB sides of the load1 row are not mirror images" in result.stderr


@pytest.mark.parametrize("order", ["-vnp-", ""])
def test_garbled_order_fails(tmp_path, order):
    text = SCRIPT.read_text()
    drawn = text[text.index('PAIR_ORDER = "'):].split("\n", 1)[0]
    assert draw(tmp_path, drawn, f'PAIR_ORDER = "{order}"').returncode != 0
