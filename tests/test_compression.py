import math

import pytest

from haavi.compression import input_compression_point

POWERS = [-40, -30, -20, -10]


def test_interpolates_between_the_points_around_the_fall():
    # drops of 0, 0, 0.5 and 1.5 dB: 1 dB lies halfway from -20 to -10 dBm
    assert input_compression_point(POWERS, [20.0, 20.0, 19.5, 18.5]) == pytest.approx(-15.0)
    assert input_compression_point(POWERS, [20.0, 20.0, 19.5, 17.5]) == pytest.approx(-17.5)


def test_drop_is_taken_from_the_first_point():
    # expansion ahead of compression, where the peak gain as reference would give -17.78 dBm
    assert input_compression_point(POWERS, [20.0, 20.4, 19.8, 18.0]) == pytest.approx(-15.5556, abs=1e-3)


def test_first_fall_counts():
    assert input_compression_point(POWERS, [20.0, 18.0, 20.0, 17.0]) == pytest.approx(-35.0)


def test_other_drop():
    assert input_compression_point(POWERS, [20.0, 19.0, 18.0, 16.0], drop_db=3.0) == pytest.approx(-15.0)


@pytest.mark.parametrize("powers, gains, drop", [
    (POWERS, [20.0, 20.0, 19.5, 19.2], 1.0),
    (POWERS, [20.0, 20.0, 19.5, 18.5], 2.0),
    (POWERS, [20.0, 19.0, 18.0], 1.0),
    ([-40, -20, -30, -10], [20.0, 20.0, 19.5, 18.5], 1.0),
    (POWERS, [20.0, math.nan, 19.5, 18.5], 1.0),
    ([-40], [20.0], 1.0),
    (POWERS, [20.0, 20.0, 19.5, 18.5], 0.0),
])
def test_rejects(powers, gains, drop):
    with pytest.raises(ValueError):
        input_compression_point(powers, gains, drop)
