import pytest

from hilint.draw import contact_count, grid_nm


def test_grid_edges():
    assert grid_nm(0.485) == 485
    with pytest.raises(ValueError, match="0.483 um is off the 5 nm grid"):
        grid_nm(0.483)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        grid_nm(0.4805)


def test_contact_count_edges():
    # one contact needs 0.16 um, each more 0.34 um (Cnt.a, Cnt.b)
    assert contact_count(0.155) == 0
    assert contact_count(0.16) == 1
    assert contact_count(0.495) == 1
    assert contact_count(0.50) == 2
