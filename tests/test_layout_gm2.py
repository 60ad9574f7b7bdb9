import pytest

from layout_copy import draw_copy

# One SP tail unit exchanged with its SN neighbour, and one half of xop with one half of xon
TAIL_SWAP = ('TAIL_ORDERS = ["-PNNPPNNPPNNP-"', 'TAIL_ORDERS = ["-NPNPPNNPPNNP-"')
PAIR_SWAP = ('PAIR_ORDERS = ["- P pn N -"', 'PAIR_ORDERS = ["- N pn P -"')
REFERENCE_SWAP = ('PAIR_ORDERS = ["- P pn N -"', 'PAIR_ORDERS = ["- P np N -"')


def draw(tmp_path, *edits):
    return draw_copy(tmp_path, "slabdcm_gm2", *edits)


def test_drawn_order_passes(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "slabdcm_gm2.gds").exists()


def test_swapped_tail_unit_fails(tmp_path):
    result = draw(tmp_path, TAIL_SWAP)
    assert result.returncode != 0
    assert "the centroids of the tail units with their drain on SP and on SN are" in result.stderr


def test_swapped_output_half_fails(tmp_path):
    result = draw(tmp_path, PAIR_SWAP)
    assert result.returncode != 0
    assert "the centroids of the pair units with their source on SP and on SN are" in result.stderr


def test_swapped_reference_half_fails(tmp_path):
    result = draw(tmp_path, REFERENCE_SWAP)
    assert result.returncode != 0
    assert "the centroids of the pair units with their source on SP and on SN are" in result.stderr


@pytest.mark.parametrize("order", ["- P pn -", "", "- P pn N - N np P -"])
def test_garbled_order_fails(tmp_path, order):
    result = draw(tmp_path, ('PAIR_ORDERS = ["- P pn N -"', f'PAIR_ORDERS = ["{order}"'))
    assert result.returncode != 0
