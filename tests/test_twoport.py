from pathlib import Path

import numpy as np
import pytest

from haavi.rawfile import Plot, read_raw
from haavi.twoport import band_worst, db20, rollett, sparams_from_raw

CASES = Path(__file__).parent / "cases"

# by hand, with S11 = 0.3+0.4j, S12 = 0.1j, S21 = 2, S22 = 0.6:
#   delta = (0.3+0.4j)(0.6) - (0.1j)(2) = 0.18+0.04j
#   |delta|^2 = 0.0324 + 0.0016 = 0.034
#   K = (1 - 0.25 - 0.36 + 0.034) / (2 * 0.1 * 2) = 0.424 / 0.4 = 1.06
HAND_S = np.array([[[0.3 + 0.4j, 0.1j], [2.0, 0.6]]])
HAND_K = 1.06
HAND_DELTA = np.sqrt(0.034)


def test_rollett_matches_hand_computation():
    k, delta = rollett(HAND_S)
    assert k == pytest.approx([HAND_K], rel=1e-12)
    assert delta == pytest.approx([HAND_DELTA], rel=1e-12)


def test_rollett_rejects_wrong_shape():
    with pytest.raises(ValueError):
        rollett(HAND_S[0])


def test_swapped_ports_change_s21_not_k():
    swapped = HAND_S[:, ::-1, ::-1]
    assert swapped[0, 1, 0] == 0.1j

    k, delta = rollett(swapped)
    assert k == pytest.approx([HAND_K], rel=1e-12)
    assert delta == pytest.approx([HAND_DELTA], rel=1e-12)


def load(name):
    return sparams_from_raw(read_raw(CASES / name)[0])


def test_sparams_from_ngspice():
    freq, s = load("amplifier.raw")
    assert s.shape == (freq.size, 2, 2) and freq[0] == pytest.approx(1e6)

    # at 1 MHz the 20 fF feedback is open: S21 = -gm (200 || 50) = -4, S22 = 150 / 250
    assert s[0, 0, 0] == pytest.approx(0, abs=1e-4)
    assert s[0, 1, 0] == pytest.approx(-4, abs=1e-3)
    assert s[0, 1, 1] == pytest.approx(0.6, abs=1e-3)
    assert abs(s[0, 0, 1]) < 1e-4


def test_ngspice_port_swap_changes_s21_not_k():
    freq, forward = load("amplifier.raw")
    freq_reversed, reversed_ = load("amplifier_reversed.raw")
    assert np.array_equal(freq, freq_reversed)

    assert np.allclose(reversed_, forward[:, ::-1, ::-1], rtol=1e-9, atol=1e-15)
    assert np.all(db20(forward[:, 1, 0]) - db20(reversed_[:, 1, 0]) > 10)

    k_forward, delta_forward = rollett(forward)
    k_reversed, delta_reversed = rollett(reversed_)
    assert np.allclose(k_reversed, k_forward, rtol=1e-9)
    assert np.allclose(delta_reversed, delta_forward, rtol=1e-9)


FREQ = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e9
VALUES = np.array([0.0, 3.0, 4.0, 6.0, 9.0])


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["up", "down"])
def test_band_worst_includes_edges(order):
    freq, values = FREQ[order], VALUES[order]
    assert band_worst(freq, values, 2e9, 4e9, "min") == 3.0
    assert band_worst(freq, values, 2e9, 4e9, "max") == 6.0
    assert band_worst(freq, values, 2.5e9, 3.5e9, "min") == 4.0


def test_band_worst_keeps_rounded_edge_point():
    freq = np.array([1e9, 2e9 * (1 + 1e-12), 3e9])
    assert band_worst(freq, [5.0, 1.0, 7.0], 1.5e9, 2e9, "max") == 1.0


def test_band_worst_rejects_empty_or_reversed_band():
    with pytest.raises(ValueError):
        band_worst(FREQ, VALUES, 2.1e9, 2.9e9, "min")
    with pytest.raises(ValueError):
        band_worst(FREQ, VALUES, 4e9, 2e9, "min")
    with pytest.raises(ValueError):
        band_worst(FREQ, VALUES, 2e9, 4e9, "mean")


def test_db20():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(-0.5j) == pytest.approx(-6.0206, abs=1e-4)


def test_two_ports_of_a_four_port_plot():
    freq = np.array([1e9, 2e9])
    data = {"frequency": freq.astype(complex)}
    for i in range(1, 5):
        for j in range(1, 5):
            data[f"s_{i}_{j}"] = np.full(2, 10 * i + j, dtype=complex)
    plot = Plot("t", "sp", True, list(data), data)
    _, s = sparams_from_raw(plot, (3, 4))
    assert s[0].real.tolist() == [[33, 34], [43, 44]]
