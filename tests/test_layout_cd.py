import pytest

from layout_copy import draw_copy

# The top dummy row and the first row of units
DRAWN = '"------",\n    "-PNPN-",'


def draw(tmp_path, old=None, new=None):
    return draw_copy(tmp_path, "slabdcm_cd", *([(old, new)] if old is not None else []))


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
