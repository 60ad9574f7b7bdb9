import pytest

from layout_copy import draw_copy

ORDER = 'PAIR_ORDER = "- C A B D D B A C A B D C f a b f C D B | A C A B D D B A C -"'

# One INP unit exchanged with one INN unit of the input pair, in the first A B of the row
INPUT_SWAP = (ORDER, ORDER.replace("- C A B D", "- C B A D", 1))
# The extractor units one slot apart, with a feedback unit between them
EXTRACTOR_APART = (ORDER, ORDER.replace("f a b f", "f a f b"))
# The extractor unit xa with its n-well on INN, which only LVS caught before
WELL_SLIP = ('"a": {"source": "VE", "drain": "VSS", "well": "INP"}', '"a": {"source": "VE", "drain": "VSS", "well": "INN"}')


def draw(tmp_path, *edits):
    return draw_copy(tmp_path, "slabdcm_core", *edits)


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
