import math

import pytest

from haavi.strap import bar_inductance, strap


def test_grover_bar_by_hand():
    # l 1000 um, w 10 um, t 3 um: 2e-7 * 1e-3 * (ln(2000 / 13) + 0.5 + 0.2235 * 0.013) = 1.1078 nH
    assert bar_inductance(1000, 10, 3) == pytest.approx(1.1078e-9, rel=1e-4)


def test_wider_strap_has_less_inductance():
    assert bar_inductance(50, 10, 1) < bar_inductance(50, 2, 1)


def test_inductance_grows_faster_than_length():
    assert bar_inductance(100, 5, 1) > 2 * bar_inductance(50, 5, 1)


def test_stacked_metals_conduct_in_parallel():
    # 40 um by 8 um: 5 squares, 0.44 ohm on Metal3 alone, half of that on Metal3 and Metal4
    _, single = strap(40, 8, ["Metal3"])
    _, double = strap(40, 8, ["Metal3", "Metal4"])
    assert single == pytest.approx(0.44, rel=1e-6)
    assert double == pytest.approx(0.22, rel=1e-6)


def test_top_metal_is_the_low_resistance_layer():
    _, top = strap(40, 8, ["TopMetal2"])
    assert top == pytest.approx(0.011 * 5, rel=1e-6)


@pytest.mark.parametrize("length, width", [(0, 5), (10, 0), (-1, 5)])
def test_degenerate_strap_fails(length, width):
    with pytest.raises(ValueError):
        strap(length, width, ["Metal3"])


def test_strap_without_metal_fails():
    with pytest.raises(ValueError):
        strap(10, 5, [])
