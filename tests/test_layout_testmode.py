import pytest

from layout_copy import draw_copy

TU = 'TU_ORDER = "-122p112- r"'
OUT = 'OUT_ORDER = "-23-"'


def draw(tmp_path, old=None, new=None):
    return draw_copy(tmp_path, "slabdcm_testmode", *([(old, new)] if old is not None else []))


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
